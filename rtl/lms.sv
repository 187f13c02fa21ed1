`timescale 1ns/1ps
// Logara sign-sign LMS trim of the DTC gain: g <- g - (mu << gear) * s(late) * s(acc_j - 2^15),
// saturating at 0 and 65535. acc_j is the residue that coded the edge the decision judged:
// the decision on the edge ending cycle k is used at R_(k+2), so acc_j is the accumulator
// delayed by one more register. Off in integer mode, with lms_en 0, while settling and in hold.

module lms #(
  parameter int GEAR_W = 3
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,
  input  logic [15:0]       g_load,
  input  logic              shift,
  input  logic              upd,
  input  logic              late,
  input  logic [15:0]       acc,
  input  logic [7:0]        mu,
  input  logic [GEAR_W-1:0] gear,
  output logic [15:0]       g,
  output logic [15:0]       acc_j      // the residue paired with this cycle's decision
);

  logic [22:0] mu_e;
  logic [23:0] g_inc;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [23:0] g_dec_s;       // bit 23: below zero; bits [15:0]: the result
  /* verilator lint_on UNUSEDSIGNAL */
  logic        down;

  assign mu_e  = {15'd0, mu} << gear;
  assign down  = (late == acc_j[15]);       // s(late) * s(acc_j - 2^15) = +1
  assign g_inc = {8'd0, g} + {1'b0, mu_e};
  assign g_dec_s = {8'd0, g} - {1'b0, mu_e};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      g     <= 16'd0;
      acc_j <= 16'd0;
    end else begin
      acc_j <= shift ? acc : 16'd0;
      if (load)
        g <= g_load;
      else if (upd) begin
        if (down) g <= g_dec_s[23] ? 16'd0 : g_dec_s[15:0];
        else      g <= (g_inc > 24'd65535) ? 16'd65535 : g_inc[15:0];
      end
    end
  end

endmodule
