`timescale 1ns/1ps
// Logara sign-sign LMS trim of the DTC gain: g <- g - step * s(late) * s(acc_j - 2^15), with
// step = mu << gear, and mu / 4 (two fraction bits below g) once LOCK_DWELL updates have been
// made in lock, saturating at 0 and 65535. acc_j is the residue that coded the edge the
// decision judged: the decision on the edge ending cycle k is used at R_(k+2), so acc_j is the
// accumulator delayed by one more register. Off in integer mode, with lms_en 0, while settling
// and in hold.

module lms #(
  parameter int GEAR_W     = 3,
  parameter int LOCK_DWELL = 2048
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,
  input  logic [15:0]       g_load,
  input  logic              shift,
  input  logic              upd,
  input  logic              late,
  input  logic              locked,
  input  logic [15:0]       acc,
  input  logic [7:0]        mu,
  input  logic [GEAR_W-1:0] gear,
  output logic [15:0]       g,
  output logic [15:0]       acc_j      // the residue paired with this cycle's decision
);

  // gain in quarter LSBs
  logic [17:0] g_q;
  logic [11:0] dwell;         // updates made in lock
  logic        fine;
  logic [24:0] step_q;
  logic [25:0] g_inc;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [25:0] g_dec_s;       // bit 25: below zero; bits [17:0]: the result
  /* verilator lint_on UNUSEDSIGNAL */
  logic        down;

  assign g      = g_q[17:2];
  assign fine   = (dwell == 12'(LOCK_DWELL));
  assign step_q = fine ? {17'd0, mu} : ({17'd0, mu} << gear) << 2;
  assign down   = (late == acc_j[15]);       // s(late) * s(acc_j - 2^15) = +1
  assign g_inc  = {8'd0, g_q} + {1'b0, step_q};
  assign g_dec_s = {8'd0, g_q} - {1'b0, step_q};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      g_q   <= 18'd0;
      acc_j <= 16'd0;
      dwell <= 12'd0;
    end else begin
      if (!locked)                 dwell <= 12'd0;
      else if (upd && !fine)       dwell <= dwell + 12'd1;
      acc_j <= shift ? acc : 16'd0;
      if (load)
        g_q <= {g_load, 2'b00};
      else if (upd) begin
        if (down) g_q <= g_dec_s[25] ? 18'd0 : g_dec_s[17:0];
        else      g_q <= (g_inc > 26'h3FFFF) ? 18'h3FFFF : g_inc[17:0];
      end
    end
  end

endmodule
