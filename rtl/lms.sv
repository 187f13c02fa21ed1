`timescale 1ns/1ps
// Logara sign-sign LMS trim of the DTC gain: g <- g - step * s(late) * s(acc_j - 2^15), with
// step = mu << gear, saturating at 0 and 65535. acc_j is the residue that coded the edge the
// decision judged: the decision on the edge ending cycle k is used at R_(k+2), so acc_j is the
// accumulator delayed by one more register. Steps drop to mu / 4 (two fraction bits below g)
// once the gain's net move over a window of 256 updates in lock at gear 0 is within 2 mu, and
// return to full on a lock fall, a commit, a mode change or a load. Off in integer mode, with
// lms_en 0, while settling and in hold.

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
  input  logic              locked,
  input  logic              pair_changed,
  input  logic [1:0]        mode,
  input  logic [15:0]       acc,
  input  logic [7:0]        mu,
  input  logic [GEAR_W-1:0] gear,
  output logic [15:0]       g,
  output logic [15:0]       acc_j,     // the residue paired with this cycle's decision
  output logic              fine       // quarter steps
);

  // gain in quarter LSBs
  logic [17:0] g_q;
  logic [16:0] step_q;
  logic [18:0] g_inc, g_dec;          // bit 18: beyond 65535.75 or below zero
  logic        down;

  // convergence window: updates made, and their net count of steps up less steps down
  logic [7:0]       window_count;
  logic signed [9:0] net;
  logic [1:0]       mode_q;
  logic             restart, watching, near_up, near_down;

  assign g      = g_q[17:2];
  assign step_q = fine ? {9'd0, mu} : 17'(({9'd0, mu} << gear) << 2);
  assign down   = (late == acc_j[15]);       // s(late) * s(acc_j - 2^15) = +1
  assign g_inc  = {1'b0, g_q} + {2'b00, step_q};
  assign g_dec  = {1'b0, g_q} - {2'b00, step_q};

  // full steps again
  assign restart  = load || !locked || pair_changed || mode != mode_q;
  assign watching = !fine && gear == '0;
  // within 2 steps of the window's start after this update, up or down
  assign near_up   = net >= -10'sd3 && net <= 10'sd1;
  assign near_down = net >= -10'sd1 && net <= 10'sd3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      g_q          <= 18'd0;
      acc_j        <= 16'd0;
      fine         <= 1'b0;
      window_count <= 8'd0;
      net          <= 10'sd0;
      mode_q       <= 2'd0;
    end else begin
      mode_q <= mode;
      acc_j  <= shift ? acc : 16'd0;
      if (load)
        g_q <= {g_load, 2'b00};
      else if (upd) begin
        if (down) g_q <= g_dec[18] ? 18'd0 : g_dec[17:0];
        else      g_q <= g_inc[18] ? 18'h3FFFF : g_inc[17:0];
      end
      if (restart) begin
        fine         <= 1'b0;
        window_count <= 8'd0;
        net          <= 10'sd0;
      end else if (!watching) begin
        window_count <= 8'd0;
        net          <= 10'sd0;
      end else if (upd) begin
        window_count <= window_count + 8'd1;
        if (window_count == 8'd255) begin
          fine <= down ? near_down : near_up;
          net  <= 10'sd0;
        end else begin
          net <= down ? net - 10'sd1 : net + 10'sd1;
        end
      end
    end
  end

endmodule
