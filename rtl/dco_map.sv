`timescale 1ns/1ps
// Logara DCO code map: fine word W to the F2 and F3 thermometer codes, band to the coarse codes.
// F1 steps only in acquisition. In tracking F1 is frozen and F2:F3 are joined by K23
// (f2 = Wint div K23, f3 = the remainder plus a first-order sigma-delta bit carrying W's
// fraction), so the period never steps back by more than one F3 LSB for a true F2/F3 ratio
// within K23 +- 1. Both candidate words are mapped from registers and the retimed `late` only
// selects between the two maps.

module dco_map (
  input  logic        clk,
  input  logic        rst_n,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [23:0] w_up,         // fractions unused here: the modulator takes w_frac
  input  logic [23:0] w_dn,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic        late,
  input  logic [7:0]  w_frac,       // fraction of the applied word: the modulator's input
  input  logic [4:0]  k23,
  input  logic        load_coarse,
  input  logic        coarse_clear, // after a reset has stopped the ring
  input  logic        f1_live,
  input  logic        f1_up,        // acquisition: one F1 cell more (period longer)
  input  logic        f1_dn,
  input  logic [5:0]  band_in,
  input  logic [2:0]  f1n_in,
  output logic [23:0] w_max,
  output logic [5:0]  band,
  output logic [46:0] cdis,
  output logic [7:0]  s1,
  output logic [5:0]  s2,
  output logic [3:0]  f1,
  output logic [2:0]  f1c,          // F1 cells on
  output logic [31:0] f2,
  output logic [15:0] f3,
  output logic [5:0]  f2_count,
  output logic [4:0]  f3_count
);

  logic [4:0] k;          // K23 guarded to 1..16 (the register refuses other values)
  assign k = (k23 == 5'd0) ? 5'd1 : ((k23 > 5'd16) ? 5'd16 : k23);

  logic [9:0] wtop;       // 32 * K23 + 16, at most 528
  assign wtop  = {k, 5'd0} + 10'd16;
  assign w_max = {6'd0, wtop, 8'd0};

  // Quotient and remainder of one word; the quotient is clamped at 32.
  function automatic logic [10:0] split(input logic [15:0] wi, input logic [4:0] kk);
    logic [9:0]  rem, lim;
    logic [5:0]  q;
    lim = {kk, 5'd0};                       // 32 * K23
    if (wi >= {6'd0, lim}) begin
      q   = 6'd32;
      rem = (wi > {6'd0, lim} + 16'd16) ? 10'd16 : (wi[9:0] - lim);
    end else begin
      rem = wi[9:0];                        // wi < 32 * K23 <= 512
      q   = 6'd0;
      for (int b = 4; b >= 0; b--) begin    // restoring division, 5 quotient bits
        if (rem >= ({5'd0, kk} << b)) begin
          rem  = rem - ({5'd0, kk} << b);
          q[b] = 1'b1;
        end
      end
    end
    split = {q, rem[4:0]};
  endfunction

  logic [10:0] m_up, m_dn, m_sel;
  logic [7:0]  sd;
  logic [8:0]  sd_sum;
  logic        d;
  logic [5:0]  f3_sum;
  logic [4:0]  f3_next;

  always_comb begin
    m_up   = split(w_up[23:8], k);
    m_dn   = split(w_dn[23:8], k);
    m_sel  = late ? m_dn : m_up;
    sd_sum = {1'b0, sd} + {1'b0, w_frac};
    d      = sd_sum[8];
    f3_sum = {1'b0, m_sel[4:0]} + {5'd0, d};
    f3_next = (f3_sum > 6'd16) ? 5'd16 : f3_sum[4:0];
  end

  function automatic logic [31:0] therm32(input logic [5:0] c);
    for (int i = 0; i < 32; i++) therm32[i] = (i < c);
  endfunction
  function automatic logic [15:0] therm16(input logic [4:0] c);
    for (int i = 0; i < 16; i++) therm16[i] = (i < c);
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sd <= 8'd0;
      f2 <= 32'd0; f3 <= 16'd0; f2_count <= 6'd0; f3_count <= 5'd0;
    end else begin
      sd <= sd_sum[7:0];
      f2_count <= m_sel[10:5];
      f3_count <= f3_next;
      f2 <= therm32(m_sel[10:5]);
      f3 <= therm16(f3_next);
    end
  end

  logic [5:0] band_c;
  assign band_c = (band_in > 6'd47) ? 6'd47 : band_in;
  logic [2:0] f1n_c, f1c_nx;
  assign f1n_c = (f1n_in > 3'd4) ? 3'd4 : f1n_in;

  // F1: loaded with the band or live in open loop; one cell a step in acquisition
  always_comb begin
    f1c_nx = f1c;
    if (load_coarse || f1_live)          f1c_nx = f1n_c;
    else if (f1_up && f1c < 3'd4)        f1c_nx = f1c + 3'd1;
    else if (f1_dn && f1c > 3'd0)        f1c_nx = f1c - 3'd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      f1   <= 4'd0;
      f1c  <= 3'd0;
    end else begin
      f1c <= f1c_nx;
      for (int i = 0; i < 4; i++) f1[i] <= (3'(i) < f1c_nx);
    end
  end

  // coarse codes: not reset at once, since the ring runs on through a reset's first edge
  always_ff @(posedge clk) begin
    if (load_coarse) begin
      band <= band_c;
      for (int i = 0; i < 47; i++) cdis[i] <= (i >= band_c);
      s1 <= 8'd1 << band_c[2:0];
      s2 <= 6'd1 << band_c[5:3];
    end else if (coarse_clear) begin
      band <= 6'd0;
      cdis <= '1;
      s1   <= 8'd1;
      s2   <= 6'd1;
    end
  end

endmodule
