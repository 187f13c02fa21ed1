`timescale 1ns/1ps
// Logara DTC code map: code = clamp((g * acc >> 20) + offset, 0, 2303), decoded to tap row,
// tap column and 5-bit fine load. The code is computed a cycle ahead, registered at R_k and
// launched on the falling edge R_k + 10 ns, so no DTC control changes at a rising edge.
// With en = 0 (integer mode, divider held) the code is the offset alone.

module dtc_map (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic [15:0] g,
  input  logic [15:0] acc_next,
  input  logic [15:0] offset,     // signed, DTC LSBs
  output logic [11:0] code,       // launched code (falling-edge register)
  output logic [8:0]  dsel1,
  output logic [7:0]  dsel2,
  output logic [4:0]  dcap
);

  localparam logic [11:0] CODE_MAX = 12'd2303;

  /* verilator lint_off UNUSEDSIGNAL */
  logic [31:0] prod;          // only bits [31:20] are the code
  /* verilator lint_on UNUSEDSIGNAL */
  logic [11:0] raw, code_c, code_pre;
  logic signed [17:0] raw_s, off_s, sum;
  logic [6:0]  tap;

  assign prod = g * acc_next;
  assign raw  = en ? prod[31:20] : 12'd0;

  // offset before the clamp
  assign raw_s  = {6'd0, raw};
  assign off_s  = {{2{offset[15]}}, offset};
  assign sum    = raw_s + off_s;
  assign code_c = (sum < 18'sd0) ? 12'd0
                : (sum > 18'sd2303) ? CODE_MAX : sum[11:0];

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
