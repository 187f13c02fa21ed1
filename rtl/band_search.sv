`timescale 1ns/1ps
// Logara band search: a binary search over the 48 bands, band 0 the fastest. Each trial stops
// the ring, loads the band with the fine codes at mid, runs the ring for exactly M reference
// cycles while a counter on clk2 counts, and reads the count after the ring has stopped. The
// band kept is the trial band whose count is nearest M * N / 2. A count below CNT_MIN, or a
// nearest band more than 1/16 off the target, fails with its cause. Each trial's error is
// compared with the best a cycle later, so a full search ends a cycle after its last trial.

module band_search #(
  parameter int M       = 24,
  parameter int CNT_W   = 10,
  parameter int CNT_MIN = 16
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             ring_hold,    // first edge of a reset: the ring keeps running
  input  logic             clk2,
  input  logic             start,        // pulse: full search
  input  logic             measure,      // pulse: one trial at band_fix
  input  logic             abort,        // back to idle, ring stopped
  input  logic [3:0]       n_int,
  input  logic [15:0]      frac,         // 0 in integer mode
  input  logic [5:0]       band_fix,
  output logic             busy,
  output logic             done,         // pulse
  output logic             fail,         // pulse, cause below
  output logic [1:0]       cause,        // 1 target outside the bands, 2 no count
  output logic [5:0]       band_try,
  output logic             load,         // band_try into the coarse codes (ring stopped)
  output logic             dco_en,
  output logic             mmd_rst,
  output logic [5:0]       best,
  output logic [CNT_W-1:0] count
);

  typedef enum logic [2:0] {
    B_IDLE = 3'd0, B_STOP = 3'd1, B_REL = 3'd2, B_RUN = 3'd3, B_READ = 3'd4, B_EVAL = 3'd5,
    B_DONE = 3'd6
  } bstate_t;

  bstate_t st, nx;
  logic [4:0] run_n;
  logic [5:0] lo, hi;
  logic       single, tried47, first;
  logic       cnt_clr;

  // ---- clk2 counter: its own clock domain, timed at the fastest band / 2 of each corner
  // (about 750 MHz at ff). Cleared while the ring is stopped, read on clk_ref only after the
  // ring has stopped, so the count needs no synchroniser.
  // Two halves: the upper one steps at the edge after the lower one reaches all ones, from a
  // registered flag, so no carry runs through all bits within a clk2 period.
  localparam int LO_W = CNT_W / 2;
  logic [LO_W-1:0]       cnt2_lo;
  logic [CNT_W-LO_W-1:0] cnt2_hi;
  logic [CNT_W-1:0]      cnt2;
  logic                  lo_full;     // cnt2_lo is all ones
  always_ff @(posedge clk2 or posedge cnt_clr) begin
    if (cnt_clr) begin
      cnt2_lo <= '0;
      cnt2_hi <= '0;
      lo_full <= 1'b0;
    end else begin
      cnt2_lo <= cnt2_lo + 1'b1;
      lo_full <= (cnt2_lo == LO_W'((1 << LO_W) - 2));
      if (lo_full) cnt2_hi <= cnt2_hi + 1'b1;
    end
  end
  assign cnt2 = {cnt2_hi, cnt2_lo};

  // ---- target 12 * N in 1/65536 counts (M = 24), registered: n_int and frac are static
  localparam int TGT_W = 20 + $clog2(M / 2 + 1);
  localparam int ERR_W = (CNT_W + 16 > TGT_W) ? CNT_W + 16 : TGT_W;
  logic [TGT_W-1:0] target_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) target_q <= '0;
    else        target_q <= TGT_W'(M / 2) * TGT_W'({n_int, frac});

  // ---- trial error |count - target|, registered with its band
  logic [ERR_W-1:0] cnt_s, target_e, err_d, err_q, best_err, thr;
  logic [5:0] band_q;
  logic [5:0] lo_nx, hi_nx;
  logic       too_fast, stuck, better, too_far, err_new;
  assign cnt_s    = ERR_W'({count, 16'd0});
  assign target_e = ERR_W'(target_q);
  assign too_fast = ERR_W'(count) > ERR_W'(target_q >> 16);  // above the target: slower band
  assign err_d    = too_fast ? cnt_s - target_e : target_e - cnt_s;
  assign stuck    = count < CNT_W'(CNT_MIN);
  assign lo_nx    = too_fast ? band_try + 6'd1 : lo;
  assign hi_nx    = too_fast ? hi : band_try;

  // ---- best so far, a cycle after each trial
  assign thr     = target_e >> 4;
  assign better  = (err_q < best_err) || first;
  assign too_far = (err_q > thr) && (first || (best_err > thr));

  always_comb begin
    nx = st;
    case (st)
      B_IDLE:  if (start || measure) nx = B_STOP;
      B_STOP:  nx = B_REL;
      B_REL:   nx = B_RUN;
      B_RUN:   if (run_n == 5'(M - 1)) nx = B_READ;
      B_READ:  nx = B_EVAL;
      B_EVAL:  begin
        if (single || stuck)                          nx = B_IDLE;
        else if (lo_nx < hi_nx)                       nx = B_STOP;
        else if (lo_nx == 6'd47 && !tried47)          nx = B_STOP;
        else                                          nx = B_DONE;
      end
      B_DONE:  nx = B_IDLE;
      default: nx = B_IDLE;
    endcase
    if (abort) nx = B_IDLE;
  end

  assign busy = (st != B_IDLE);
  assign load = (st == B_STOP);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st <= B_IDLE; run_n <= 5'd0; lo <= 6'd0; hi <= 6'd47; band_try <= 6'd23;
      single <= 1'b0; tried47 <= 1'b0; first <= 1'b1; best <= 6'd23; best_err <= '1;
      count <= '0; done <= 1'b0; fail <= 1'b0; cause <= 2'd0;
      err_q <= '0; band_q <= 6'd0; err_new <= 1'b0;
      mmd_rst <= 1'b1; cnt_clr <= 1'b1;
    end else begin
      st   <= nx;
      done <= 1'b0;
      fail <= 1'b0;
      run_n <= (st == B_RUN) ? run_n + 5'd1 : 5'd0;
      err_q  <= err_d;
      band_q <= band_try;
      err_new <= (st == B_EVAL) && !abort && !single;

      // the last trial's error against the best
      if (err_new) begin
        first <= 1'b0;
        if (better) begin
          best <= band_q; best_err <= err_q;
        end
      end
      if (st == B_DONE && !abort) begin
        if (too_far) begin
          fail <= 1'b1; cause <= 2'd1;
        end else begin
          done <= 1'b1;
        end
      end

      if (st == B_IDLE && (start || measure) && !abort) begin
        single <= measure && !start;
        lo <= 6'd0; hi <= 6'd47; tried47 <= 1'b0; first <= 1'b1; best_err <= '1;
        band_try <= (measure && !start) ? band_fix : 6'd23;
      end
      if (st == B_STOP && band_try == 6'd47) tried47 <= 1'b1;
      if (st == B_READ) count <= cnt2;        // ring stopped a cycle ago: the count is frozen

      if (st == B_EVAL && !abort) begin
        lo <= lo_nx; hi <= hi_nx;
        band_try <= (lo_nx < hi_nx) ? 6'((7'(lo_nx) + 7'(hi_nx)) >> 1) : 6'd47;
        if (stuck && !single) begin
          fail <= 1'b1; cause <= 2'd2;
        end else if (single) begin
          done <= 1'b1;
        end
      end

      // registered ring controls from the next state
      mmd_rst <= !(nx == B_REL || nx == B_RUN || nx == B_READ);
      cnt_clr <= (nx == B_IDLE || nx == B_STOP || nx == B_DONE);
    end
  end

  // the ring's enable runs on at the first edge of a reset (no reset of its own)
  always_ff @(posedge clk) dco_en <= (nx == B_RUN) || (dco_en && ring_hold);

endmodule
