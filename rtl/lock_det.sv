`timescale 1ns/1ps
// Logara lock detector: lock at the end of the first window of `win` decisions with no run of
// equal decisions longer than `rmax` and an integral drift below DRIFT_MAX. Lock is lost on a
// saturated integral, a counted slip, or, while run_loss is high, a run of 4 x rmax equal
// decisions. With acq_en low (hold) it keeps its windows but never declares lock.

module lock_det
  import logara_arith::*;
#(
  parameter logic [23:0] DRIFT_MAX = 24'd512     // 2 F3 LSBs
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        en,          // a valid decision this cycle
  input  logic        acq_en,      // lock may be declared
  input  logic        run_loss,    // a run of 4 x rmax loses lock (loop closed)
  input  logic        late,
  input  logic [23:0] integ,
  input  logic        sat,
  input  logic        slip,        // counted cycle slip
  input  logic [7:0]  win,
  input  logic [7:0]  rmax,
  output logic        locked,
  output logic        long_run,    // pulse: a run just exceeded rmax
  output logic        run_over,    // the present run is longer than rmax
  output logic        run_far,     // the present run is longer than 2 x rmax
  output logic        lost,        // pulse: lock lost
  output logic        losing,      // lock is lost at this edge (for oe)
  output logic [9:0]  run_len
);

  logic [7:0]  cnt;
  logic [9:0]  run_new, rmax_w, loss_len, far_len;
  logic        last, bad, bad_new, win_end, first, run_out, run_full;
  logic [23:0] imin, imax, imin_new, imax_new;
  logic        below, above, drift_ok;

  // a - b - c < 0, words below 2^24
  function automatic logic short3(input logic [23:0] a, input logic [23:0] b,
                                  input logic [23:0] c);
    logic [27:0] d;
    d = sum3({4'd0, a}, ~{4'd0, b}, ~{4'd0, c}, 1'b1, 1'b1);
    short3 = d[27];
  endfunction

  // 10 bits: 4 x 255 fits
  assign rmax_w   = {2'd0, rmax};
  assign loss_len = {rmax, 2'b00};
  assign far_len  = {1'b0, rmax, 1'b0};
  assign run_over = (run_len > rmax_w);
  assign run_far  = (run_len > far_len);
  assign losing   = !clear && locked && (sat || slip || run_out);

  assign below = short3(integ, imin, 24'd0);
  assign above = short3(imax, integ, 24'd0);
  // the window's spread max(imax, I) - min(imin, I) below DRIFT_MAX, as three parallel
  // differences
  assign drift_ok = (cnt == 8'd0) || (short3(imax, imin, DRIFT_MAX) &&
                    short3(integ, imin, DRIFT_MAX) && short3(imax, integ, DRIFT_MAX));

  always_comb begin
    run_new  = (first || late != last) ? 10'd1
             : ((run_len == 10'h3FF) ? 10'h3FF : run_len + 10'd1);
    bad_new  = bad || (run_new > rmax_w);
    // a new run is 1 long, below 4 x rmax: late only selects
    run_full = (run_len == 10'h3FF) || (run_len + 10'd1 >= loss_len);
    run_out  = run_loss && en && !first && (late == last) && run_full;
    imin_new = (cnt == 8'd0 || below) ? integ : imin;
    imax_new = (cnt == 8'd0 || above) ? integ : imax;
    win_end  = (cnt + 8'd1 >= win);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cnt <= 8'd0; run_len <= 10'd0; last <= 1'b0; bad <= 1'b0; first <= 1'b1;
      imin <= 24'd0; imax <= 24'd0;
      locked <= 1'b0; long_run <= 1'b0; lost <= 1'b0;
    end else if (clear) begin
      cnt <= 8'd0; run_len <= 10'd0; last <= 1'b0; bad <= 1'b0; first <= 1'b1;
      imin <= 24'd0; imax <= 24'd0;
      locked <= 1'b0; long_run <= 1'b0; lost <= 1'b0;
    end else begin
      long_run <= 1'b0;
      lost     <= 1'b0;
      if (en) begin
        first    <= 1'b0;
        last     <= late;
        run_len  <= run_new;
        long_run <= (run_new == rmax_w + 10'd1) && (run_new != run_len);
        if (win_end) begin
          if (acq_en && !bad_new && drift_ok)
            locked <= 1'b1;
          cnt <= 8'd0;
          bad <= 1'b0;
        end else begin
          cnt  <= cnt + 8'd1;
          bad  <= bad_new;
          imin <= imin_new;
          imax <= imax_new;
        end
      end
      // loss of lock
      if (losing) begin
        locked <= 1'b0;
        lost   <= 1'b1;
      end
    end
  end

endmodule
