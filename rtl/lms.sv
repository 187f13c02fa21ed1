`timescale 1ns/1ps
// Logara sign-sign LMS trim of the DTC gain: g <- g - mu << max(gear, lgear) when the decision
// and its residue acc_j agree in sign about 2^15, else the other way; a zero residue moves nothing.
// The LMS gear lgear starts at LGEAR_COLD after band search or a commit and follows windows of
// 64 updates (32 when quick, on the calibration pattern): down when their net move is none or
// turns, up when it is large. At lgear 0 the steps drop to mu / 4 once the net move over 256
// updates in lock is within 2 mu.

module lms #(
  parameter int GEAR_W     = 3,
  parameter int LGEAR_COLD = 5,
  parameter int LGEAR_LOCK = 2
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,
  input  logic              cold,      // the load ends a band search
  input  logic [15:0]       g_load,
  input  logic              shift,
  input  logic              upd,
  input  logic              late,
  input  logic              locked,
  input  logic              quick,     // windows of 32 updates
  input  logic              run_over,  // a run of equal decisions longer than LOCK_R
  input  logic              pair_changed,
  input  logic [1:0]        mode,
  input  logic [15:0]       acc,
  input  logic [7:0]        mu,
  input  logic [GEAR_W-1:0] gear,
  output logic [15:0]       g,
  output logic [15:0]       acc_j,     // the residue paired with this cycle's decision
  output logic              fine,      // quarter steps
  output logic              coarse,    // lgear above LGEAR_LOCK
  output logic              settled    // lgear 0
);

  // gain in quarter LSBs
  logic [17:0] g_q;
  logic [16:0] step_q;
  logic [18:0] g_inc, g_dec;          // bit 18: beyond 65535.75 or below zero
  logic        down, take;

  // convergence window: updates made, and their net count of steps up less steps down
  logic [7:0]       window_count;
  logic signed [9:0] net;
  logic [1:0]       mode_q;
  logic             restart, watching, near_up, near_down;

  // LMS gear: a window of 64 updates and their net count
  logic [GEAR_W-1:0] lgear, step_gear;
  logic [5:0]        lwin;
  logic signed [7:0] lnet;
  logic              trend, steady, net_up, last_up;

  assign g      = g_q[17:2];
  // lgear's steps outside long runs
  assign step_gear = (lgear > gear && !run_over) ? lgear : gear;
  assign step_q = fine ? {9'd0, mu} : 17'(({9'd0, mu} << step_gear) << 2);
  assign coarse = (lgear > GEAR_W'(LGEAR_LOCK));
  assign settled = (lgear == '0);
  // the window's net steps with this update: 48 or more; none, or the other way than the last
  // window's. Both outcomes come from registers; late only selects
  assign trend  = quick ? (down ? (lnet <= -8'sd23 || lnet >= 8'sd25) : (lnet >= 8'sd23 || lnet <= -8'sd25))
                 : (down ? (lnet <= -8'sd47 || lnet >= 8'sd49) : (lnet >= 8'sd47 || lnet <= -8'sd49));
  assign net_up = down ? (lnet >= 8'sd2) : (lnet >= 8'sd0);
  assign steady = (down ? (lnet == 8'sd1) : (lnet == -8'sd1)) || (net_up != last_up);
  assign down   = (late == acc_j[15]);       // s(late) * s(acc_j - 2^15) = +1
  // a decision on a zero residue says nothing of g
  assign take   = upd && acc_j != 16'd0;
  assign g_inc  = {1'b0, g_q} + {2'b00, step_q};
  assign g_dec  = {1'b0, g_q} - {2'b00, step_q};

  // full steps again
  assign restart  = load || !locked || pair_changed || mode != mode_q;
  assign watching = !fine && gear == '0 && lgear == '0;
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
      lgear        <= '0;
      lwin         <= 6'd0;
      lnet         <= 8'sd0;
      last_up      <= 1'b0;
    end else begin
      mode_q <= mode;
      acc_j  <= shift ? acc : 16'd0;
      if (load)
        g_q <= {g_load, 2'b00};
      else if (take) begin
        if (down) g_q <= g_dec[18] ? 18'd0 : g_dec[17:0];
        else      g_q <= g_inc[18] ? 18'h3FFFF : g_inc[17:0];
      end
      if ((load && cold) || pair_changed) begin
        lgear <= GEAR_W'(LGEAR_COLD);
        lwin  <= 6'd0;
        lnet  <= 8'sd0;
      end else if (load) begin
        lgear <= '0;
        lwin  <= 6'd0;
        lnet  <= 8'sd0;
      end else if (take && !run_over && lgear != '0) begin
        lwin <= lwin + 6'd1;
        if (lwin == 6'd63 || (quick && lwin == 6'd31)) begin
          lwin <= 6'd0;
          last_up <= net_up;
          if (trend) begin
            if (lgear != GEAR_W'(LGEAR_COLD)) lgear <= lgear + 1'b1;
          end else if (steady) begin
            lgear <= lgear - 1'b1;
          end
          lnet <= 8'sd0;
        end else begin
          lnet <= down ? lnet - 8'sd1 : lnet + 8'sd1;
        end
      end
      if (restart) begin
        fine         <= 1'b0;
        window_count <= 8'd0;
        net          <= 10'sd0;
      end else if (!watching) begin
        window_count <= 8'd0;
        net          <= 10'sd0;
      end else if (take) begin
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
