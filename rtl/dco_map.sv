`timescale 1ns/1ps
// Logara DCO code map: the fine word W to the F2 and F3 thermometer codes, band to the coarse
// codes. F1 steps only in acquisition. In tracking F1 is frozen and F2:F3 are joined by K23
// (f2 = Wint div K23, f3 = the remainder plus a first-order sigma-delta bit carrying W's
// fraction), so the period never steps back by more than one F3 LSB for a true F2/F3 ratio
// within K23 +- 1. Each candidate word's integer part comes from the filter's registers as a
// sum and a carry vector, and is compared with every multiple of K23 at once: the compares
// are the F2 code, and the one multiple below W gives the remainder. The retimed `late` only
// selects between the two maps; without a decision the word P is mapped. An F1 step is taken
// only at a decision. Simulators divide instead of comparing (the same values, without the
// compare bank's cost); synthesis, which defines SYNTHESIS, builds the compares.

module dco_map (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [11:0] xs_up,        // candidates' integer parts, sum and carry vectors
  input  logic [11:0] xc_up,
  input  logic [11:0] xs_dn,
  input  logic [11:0] xc_dn,
  input  logic [23:0] p_op,         // the word without a decision
  input  logic        hi_up,        // a candidate beyond the top, or below 0
  input  logic        lo_up,
  input  logic        hi_dn,
  input  logic        lo_dn,
  input  logic        hi_p,
  input  logic        decide,       // the candidates this cycle, else P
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
  import logara_arith::*;

  // K23 guarded to 1..16 (the register refuses other values); its multiples and the top of
  // the range are registered, a cycle after K23 (which changes only with the ring stopped)
  logic [4:0] k;
  assign k = (k23 == 5'd0) ? 5'd1 : ((k23 > 5'd16) ? 5'd16 : k23);

  logic [32:1][9:0] mult;   // m * K23
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int m = 1; m <= 32; m++) mult[m] <= 10'(m * 8);
      w_max <= {6'd0, 10'd272, 8'd0};
    end else begin
      for (int m = 1; m <= 32; m++) mult[m] <= 10'(m) * {5'd0, k};
      w_max <= {6'd0, {k, 5'd0} + 10'd16, 8'd0};    // 32 * K23 + 16
    end
  end

  // One candidate A + S + B (+ cin): the compares with every multiple, then the remainder
  // over the multiple just below. The integer parts are taken modulo 4096, exact for a word
  // within 0 .. w_max (at most 528); the rail flags cover the rest.
  typedef struct packed {
    logic [32:1] ge;        // W >= m * K23
    logic [4:0]  rem;       // W - q * K23, 0..16
  } split_t;

  function automatic split_t split(input logic [11:0] x1, input logic [11:0] yy,
                                   input logic [32:1][9:0] mm);
`ifdef SYNTHESIS
    logic [11:0] x2, y2, ws, xm;
    logic [32:1][4:0] low;   // W - m * K23, low bits
    logic [32:1] ge;
    logic [32:0] oh;
    logic [4:0]  r;
    ws = add12(x1, yy, 1'b0);                 // W's integer part
    for (int m = 1; m <= 32; m++) begin
      logic [11:0] nm;
      nm = ~{2'd0, mm[m]};
      x2 = x1 ^ yy ^ nm;
      y2 = (x1 & yy) | (x1 & nm) | (yy & nm);
      xm = add12(x2, {y2[10:0], 1'b1}, 1'b0);
      ge[m] = !xm[11];
      low[m] = xm[4:0];
    end
    // the one multiple below W; the remainder is below 17, so 5 bits are exact
    oh[0] = !ge[1];
    for (int m = 1; m < 32; m++) oh[m] = ge[m] && !ge[m + 1];
    oh[32] = ge[32];
    r = oh[0] ? ws[4:0] : 5'd0;
    for (int m = 1; m <= 32; m++) r = r | (oh[m] ? low[m] : 5'd0);
    split.ge = ge;
    split.rem = r;
`else
    // simulators: the same quotient and remainder by division
    logic [11:0] w;
    logic [32:1] g;
    int q;
    w = x1 + yy;
    q = (w >= 12'(mm[32])) ? 32 : int'(w) / int'(mm[1]);
    for (int m = 1; m <= 32; m++) g[m] = (m <= q);
    split.ge = g;
    split.rem = 5'(int'(w) - q * int'(mm[1]));
`endif
  endfunction

  split_t sp_up, sp_dn, sp_p, sp;
  logic        hi, lo;
  logic [7:0]  sd;
  logic [8:0]  sd_sum;
  logic        d;
  logic [15:0] t3, f3_nx;
  logic [31:0] f2_nx;
  logic [32:1] gsel;
  logic [5:0]  f2c_nx;
  logic [5:0]  f3_sum;
  logic [4:0]  f3c_nx;

  assign sp_up = split(xs_up, xc_up, mult);
  assign sp_dn = split(xs_dn, xc_dn, mult);
  assign sp_p  = split(p_op[19:8], 12'd0, mult);

  always_comb begin
    sp     = !decide ? sp_p : (late ? sp_dn : sp_up);
    hi     = !decide ? hi_p : (late ? hi_dn : hi_up);
    lo     = decide && (late ? lo_dn : lo_up);
    sd_sum = {1'b0, sd} + {1'b0, w_frac};
    d      = sd_sum[8];
    for (int i = 0; i < 16; i++) t3[i] = (5'(i) < sp.rem);
    f3_nx  = d ? {t3[14:0], 1'b1} : t3;      // remainder + d, at most 16
    f2_nx  = sp.ge;
    f2c_nx = 6'd0;
    gsel   = sp.ge;
    for (int m = 1; m <= 32; m++) if (gsel[m]) f2c_nx = 6'(m);
    f3_sum = {1'b0, sp.rem} + {5'd0, d};
    f3c_nx = (f3_sum > 6'd16) ? 5'd16 : f3_sum[4:0];
    if (hi) begin
      f2_nx = '1; f3_nx = '1; f2c_nx = 6'd32; f3c_nx = 5'd16;
    end else if (lo) begin
      f2_nx = '0; f3_nx = {15'd0, d}; f2c_nx = 6'd0; f3c_nx = {4'd0, d};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sd <= 8'd0;
      f2 <= 32'd0; f3 <= 16'd0; f2_count <= 6'd0; f3_count <= 5'd0;
    end else begin
      sd <= sd_sum[7:0];
      f2_count <= f2c_nx;
      f3_count <= f3c_nx;
      f2 <= f2_nx;
      f3 <= f3_nx;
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
    else if (decide && f1_up && f1c < 3'd4) f1c_nx = f1c + 3'd1;
    else if (decide && f1_dn && f1c > 3'd0) f1c_nx = f1c - 3'd1;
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
