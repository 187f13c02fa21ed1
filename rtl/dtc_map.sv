`timescale 1ns/1ps
// Logara DTC code map: code = clamp((g * acc >> 20) + offset, 0, 2303), decoded to tap row,
// tap column and 5-bit fine load. The code is computed a cycle ahead from registers (the product
// as carry-save rows and one prefix add in synthesis, a plain product in simulation), registered
// at R_k and launched on the falling edge R_k + 10 ns, so no DTC control changes at a rising
// edge. With en = 0 (integer mode, divider held) the code is the offset alone; en comes late in
// the cycle and only selects.

module dtc_map (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic [15:0] g,
  input  logic [15:0] acc_next,   // residue of the next cycle, used when en
  input  logic [15:0] offset,     // signed, DTC LSBs
  output logic [11:0] code,       // launched code (falling-edge register)
  output logic [8:0]  dsel1,
  output logic [7:0]  dsel2,
  output logic [4:0]  dcap
);

  localparam logic [11:0] CODE_MAX = 12'd2303;
  localparam int W = 38;          // g * acc + offset * 2^20, signed

  // carry-save step
  function automatic logic [W-1:0] csa_sum(input logic [W-1:0] a, b, c);
    csa_sum = a ^ b ^ c;
  endfunction
  function automatic logic [W-1:0] csa_carry(input logic [W-1:0] a, b, c);
    csa_carry = ((a & b) | (a & c) | (b & c)) << 1;
  endfunction

  // Kogge-Stone add (the spans reaching bit 0 need no propagate)
  function automatic logic [W-1:0] ks_add(input logic [W-1:0] a, b);
    logic [W-1:0] gen, prop;
    gen  = a & b;
    prop = a | b;
    for (int d = 1; d < W; d = d * 2) begin
      gen  = gen | (prop & (gen << d));
      prop = prop & (prop << d);
    end
    ks_add = a ^ b ^ (gen << 1);
  endfunction

  logic [W-1:0] rows17 [17];
  logic [W-1:0] rows12 [12];
  logic [W-1:0] rows8 [8];
  logic [W-1:0] rows6 [6];
  logic [W-1:0] rows4 [4];
  logic [W-1:0] rows3 [3];
  /* verilator lint_off UNUSEDSIGNAL */
  logic [W-1:0] total;            // only bits [37:20] are the code
  /* verilator lint_on UNUSEDSIGNAL */
  logic [17:0]  sum;
  logic [11:0]  code_c, code_pre;
  logic [6:0]   tap;

`ifdef SYNTHESIS
  // product rows and the offset row
  always_comb begin
    for (int i = 0; i < 16; i++)
      rows17[i] = g[i] ? (W'(acc_next) << i) : '0;
    rows17[16] = W'(signed'(offset)) << 20;
  end

  // carry-save steps, 17 rows to 2
  always_comb begin
    for (int i = 0; i < 5; i++) begin
      rows12[2*i]     = csa_sum(rows17[3*i], rows17[3*i+1], rows17[3*i+2]);
      rows12[2*i + 1] = csa_carry(rows17[3*i], rows17[3*i+1], rows17[3*i+2]);
    end
    rows12[10] = rows17[15];
    rows12[11] = rows17[16];
    for (int i = 0; i < 4; i++) begin
      rows8[2*i]     = csa_sum(rows12[3*i], rows12[3*i+1], rows12[3*i+2]);
      rows8[2*i + 1] = csa_carry(rows12[3*i], rows12[3*i+1], rows12[3*i+2]);
    end
    for (int i = 0; i < 2; i++) begin
      rows6[2*i]     = csa_sum(rows8[3*i], rows8[3*i+1], rows8[3*i+2]);
      rows6[2*i + 1] = csa_carry(rows8[3*i], rows8[3*i+1], rows8[3*i+2]);
    end
    rows6[4] = rows8[6];
    rows6[5] = rows8[7];
    for (int i = 0; i < 2; i++) begin
      rows4[2*i]     = csa_sum(rows6[3*i], rows6[3*i+1], rows6[3*i+2]);
      rows4[2*i + 1] = csa_carry(rows6[3*i], rows6[3*i+1], rows6[3*i+2]);
    end
    rows3[0] = csa_sum(rows4[0], rows4[1], rows4[2]);
    rows3[1] = csa_carry(rows4[0], rows4[1], rows4[2]);
    rows3[2] = rows4[3];
  end

  assign total = ks_add(csa_sum(rows3[0], rows3[1], rows3[2]),
                        csa_carry(rows3[0], rows3[1], rows3[2]));
`else
  assign total = W'(g) * W'(acc_next) + (W'(signed'(offset)) << 20);
`endif
  assign sum   = en ? total[37:20] : {{2{offset[15]}}, offset};

  // clamp
  assign code_c = sum[17] ? 12'd0
                : (sum[16:12] != 5'd0 || sum[11:0] > CODE_MAX) ? CODE_MAX : sum[11:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) code_pre <= 12'd0;
    else        code_pre <= code_c;
  end

  assign tap = code_pre[11:5];

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code  <= 12'd0;
      dsel1 <= 9'd1;
      dsel2 <= 8'd1;
      dcap  <= 5'd0;
    end else begin
      code  <= code_pre;
      dsel1 <= 9'd1 << tap[6:3];
      dsel2 <= 8'd1 << tap[2:0];
      dcap  <= code_pre[4:0];
    end
  end

endmodule
