`timescale 1ns/1ps
// Logara control logic, top level: registers, sequencer, band search, PI filter, DCO code map
// with sigma-delta, fractional accumulator, DTC code map, LMS gain trim, lock detector,
// reference monitor and F1 step measurement. The logic runs on clk_ref (50 MHz, rising edge,
// the DTC controls on the falling edge) with the asynchronous active-low reset rst_n. The
// band-search counter runs on clk2 and the reference monitor on fdiv, from the divider leaf.
// A reset clears oe at once; the ring runs on for two reference cycles and its coarse codes
// clear a cycle after it stops.

module logara_ctrl
  import logara_arith::*;
#(
  parameter int          GEAR_W      = 3,
  parameter int          GEAR_DWELL  = 32,
  parameter int          GEAR_REACQ  = 3,       // a 0.1 ns step's run stays under 4 x LOCK_R
  parameter int          SETTLE      = 3,
  parameter int          GEAR_COLD   = 7,
  parameter int          GEAR_RAIL   = 4,
  parameter int          GEAR_HOLD   = 4,
  parameter int          GEAR_F1     = 6,       // an unmeasured step's error pulled in fast
  parameter int          K12         = 18,      // nominal F1 step in F2 steps (18.0 to 18.7)
  parameter int          CAL_B       = 12,      // calibration FRAC a multiple of 2^CAL_B
  parameter logic [23:0] DRIFT_MAX   = 24'd512
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        late,
  input  logic        clk2,       // ring / 2, from the divider
  input  logic        fdiv,       // divider output
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        dco_en,
  output logic        oe,
  output logic        mmd_rst,
  output logic [2:0]  p,
  output logic [46:0] cdis,
  output logic [7:0]  s1,
  output logic [5:0]  s2,
  output logic [3:0]  f1,
  output logic [31:0] f2,
  output logic [15:0] f3,
  output logic [8:0]  dsel1,
  output logic [7:0]  dsel2,
  output logic [4:0]  dcap,
  output logic        locked,
  // debug
  output logic [3:0]  state,
  output logic        int_sat,
  output logic [11:0] dtc_code,
  output logic [23:0] w_word,
  output logic [15:0] g_gain,
  output logic [15:0] acc_res
);

  // settings
  logic [1:0]  mode;
  logic        run, lms_en, cmd_start, cmd_measure, pair_changed, band_written;
  logic [3:0]  n_int;
  logic [15:0] frac, integ_reg, gain_reg, kp, ki;
  logic [5:0]  band_reg;
  logic [2:0]  f1n;
  logic [7:0]  lock_w, lock_r, mu;
  logic [4:0]  k23;         // written K23
  logic [4:0]  k23_applied;  // applied at a load
  logic [9:0]  k1, k1_nx;   // F1 step in F3 LSBs, measured; its value after this edge

  // sequencer controls
  logic load_codes, load_coarse, open_loop, div_run, loop_upd, hold, lms_upd;
  logic lock_clear, lock_en, lock_acq, run_loss, gear_load, sat_watch;
  logic cold, bsearch, bs_start, bs_measure, bs_abort, f1_up, f1_dn, mon_en, cal_fail_seq;
  logic step_measurable, acq_done, top_ok, bot_ok, k1_measured, k1_measuring, k1_step_up;
  logic [2:0] cal_cause_seq;
  logic acq;
  logic seq_dco_en, seq_oe, seq_mmd_rst, locked_q;
  logic [GEAR_W-1:0] gear, gear_start;
  logic [2:0]        gear_stored;   // register GEAR: the gear at a start from stored codes
  logic [15:0]       dtc_offset;    // register DTC_OFFSET: phase-step offset, DTC LSBs

  // datapath (some nets are kept for debugging and the bench only)
  /* verilator lint_off UNUSEDSIGNAL */
  logic [23:0] w_up, w_dn, w, integ, w_max, p_op;
  logic [11:0] xs_up, xc_up, xs_dn, xc_dn;
  logic        hi_up, lo_up, hi_dn, lo_dn, hi_p, decide, shift_ok, force_r, upd_r, use_mid_r;
  logic        force_nx, use_mid_nx, hold_r;
  logic [15:0] wf_nx, wf_q;          // the forced word, registered
  logic [15:0] acc, acc_next, acc_ahead, acc_j, g;
  logic        carry, long_run, run_over, run_far, lost, losing;
  logic [5:0]  band, f2_count;
  logic [4:0]  f3_count;
  logic [9:0]  run_len;
  logic [2:0]  f1c;
  logic [5:0]  bs_band, bs_best;
  logic [1:0]  bs_cause;
  logic [9:0]  bs_count;
  logic        bs_busy, bs_done, bs_fail, bs_load, bs_dco_en, bs_mmd_rst;
  logic        ref_lost, ref_lost_s, slip, slip_fast, slip_slow, lms_clamp;
  logic        lms_fine;      // LMS in quarter steps
  logic        lms_coarse;    // LMS gear above its lock bound (FRAC 0: no residue to learn from)
  logic        lms_settled;   // LMS gear 0
  /* verilator lint_on UNUSEDSIGNAL */
  logic        frac_mode;

  // calibration pattern: FRAC to the nearest multiple of 2^CAL_B (1 to 2^(16 - CAL_B) - 1 of
  // them), used while the LMS learns the gain at a FRAC that is no such multiple (a pattern
  // longer than 2^(16 - CAL_B) cycles). Registered: cal rises at least a cycle after a commit
  localparam int CAL_N = 16 - CAL_B;
  logic             cal, cal_go, cal_busy, cal_done, frac_long;
  logic [CAL_N:0]   cal_q;
  logic [CAL_N-1:0] cal_m;
  logic [15:0]      frac_cal, frac_use, g_carried;
  logic signed [11:0] w_carried;  // the integral's shift to the ratio's period
  logic [12:0]      cal_diff;      // FRAC less the calibration FRAC, below 2^CAL_B
  assign cal_q     = {1'b0, frac[15:CAL_B]} + {{CAL_N{1'b0}}, frac[CAL_B-1]};
  assign cal_m     = (cal_q == '0) ? CAL_N'(1)
                   : (cal_q[CAL_N] ? {CAL_N{1'b1}} : cal_q[CAL_N-1:0]);
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) frac_cal <= 16'd0;
    else        frac_cal <= {cal_m, {CAL_B{1'b0}}};
  end
  assign cal_diff  = frac[12:0] - frac_cal[12:0];
  assign frac_long = (frac[CAL_B-1:0] != '0);
  assign frac_use  = cal ? frac_cal : frac;

  // reset order: oe and the rest of the logic at once, the ring's enable at the second edge of
  // the reset, the coarse codes at the third. Plain flops sample the reset, so at power-up the
  // enable is unknown until the second edge and the coarse codes until the third
  logic       reset_seen_n;    // low from rst_n's fall to the first edge with rst_n high
  logic [1:0] reset_delay;
  logic       ring_hold, coarse_clear;
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) reset_seen_n <= 1'b0;
    else        reset_seen_n <= 1'b1;
  end
  always_ff @(posedge clk_ref) reset_delay <= {reset_delay[0], reset_seen_n};
  assign ring_hold    = !reset_seen_n && reset_delay[0];
  assign coarse_clear = !reset_delay[0] && !reset_delay[1];

  regs u_regs (
    .clk(clk_ref), .rst_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .mode, .frac_mode, .run, .lms_en, .cmd_start, .cmd_measure, .pair_changed, .n_int, .frac,
    .band(band_reg), .band_written, .f1n, .integ(integ_reg), .gain(gain_reg),
    .kp, .ki, .lock_w, .lock_r, .k23, .mu, .gear_stored, .dtc_offset,
    .locked, .state, .oe, .dco_en, .int_sat, .lock_lost(lost),
    .sat_tracking(sat_watch && int_sat), .dtc_code,
    .ref_lost(ref_lost_s), .slip, .cal_fail(bs_fail || cal_fail_seq),
    .cal_cause(bs_fail ? {1'b0, bs_cause} : cal_cause_seq),
    .band_cur(band), .f1_cur(f1c), .integ_cur(integ[23:8]), .g_cur(g), .count_cur(bs_count),
    .k1_cur(k1)
  );

  // near a rail of the F2:F3 range: within 1/8 of it. The bounds are registered (K23 and K1
  // change at least a cycle before they are used), and each compare is one parallel add
  logic [15:0] wtop_i, rail_i, top_zone;
  logic [17:0] up_floor, dn_ceil;   // landing bounds of an F1 step, signed
  logic        near_top, near_bot, rail_end;
  assign wtop_i   = w_max[23:8];
  assign rail_i   = wtop_i >> 3;
  always_ff @(posedge clk_ref) begin
    top_zone <= wtop_i - rail_i;
    up_floor <= {2'd0, rail_i} + {8'd0, k1_nx};    // a step up lands at or above rail_i
    dn_ceil  <= {2'd0, top_zone} - {8'd0, k1_nx};  // a step down lands at or below top_zone
  end
  // a >= b on 18 bits, signed
  function automatic logic ge18(input logic [17:0] a, input logic [17:0] b);
    logic [27:0] d;
    d = add28({{10{a[17]}}, a}, ~{{10{b[17]}}, b}, 1'b1);
    ge18 = !d[27];
  endfunction
  logic [17:0] integ_s;
  assign integ_s  = {2'd0, integ[23:8]};
  assign near_top = !ge18({2'd0, top_zone}, integ_s);
  assign near_bot = !ge18(integ_s, {2'd0, rail_i});
  // an F1 step must land clear of the other zone, and must not undo a step being measured
  assign top_ok  = ge18(integ_s, up_floor) && !(k1_measuring && !k1_step_up);
  assign bot_ok  = ge18(dn_ceil, integ_s) && !(k1_measuring && k1_step_up);
  // at a rail with F1 at its end on that side: the fine range cannot reach the target
  assign rail_end = (int_sat && integ != 24'd0 && f1c == 3'd4) || (integ == 24'd0 && f1c == 3'd0);
  assign lms_clamp = lms_upd && (g == 16'd0 || g == 16'hFFFF);

  seq #(.GEAR_W(GEAR_W), .SETTLE(SETTLE), .GEAR_REACQ(GEAR_REACQ),
        .GEAR_COLD(GEAR_COLD), .GEAR_RAIL(GEAR_RAIL), .GEAR_HOLD(GEAR_HOLD),
        .GEAR_F1(GEAR_F1)) u_seq (
    .clk(clk_ref), .rst_n, .ring_hold, .mode, .run, .lms_en, .cmd_start, .cmd_measure,
    .band_written, .pair_changed, .gear_stored(GEAR_W'(gear_stored)),
    .locked(locked_q), .late, .long_run, .run_over, .run_far, .lost, .losing, .gear, .near_top,
    .near_bot, .f1c, .band, .rail_end, .top_ok, .bot_ok, .k1_measured,
    .ref_lost(ref_lost_s), .lms_clamp, .lms_coarse(lms_coarse && frac != 16'd0), .frac_long,
    .lms_settled, .cal_busy, .cal_done, .slip, .bs_done, .bs_fail,
    .state, .cal, .cal_go, .dco_en(seq_dco_en), .oe(seq_oe), .mmd_rst(seq_mmd_rst), .load_codes,
    .load_coarse, .cold, .bsearch, .bs_start, .bs_measure, .bs_abort, .open_loop, .div_run,
    .loop_upd, .f1_up, .f1_dn, .acq, .hold, .lms_upd, .lock_clear, .lock_en, .lock_acq,
    .run_loss, .gear_load, .gear_start, .sat_watch, .mon_en, .cal_fail(cal_fail_seq),
    .cal_cause(cal_cause_seq), .step_measurable, .acq_done, .upd_next(shift_ok), .force_r,
    .upd_r, .use_mid_r, .force_nx, .use_mid_nx, .hold_r
  );

  f1_cal #(.K12(K12)) u_f1cal (
    .clk(clk_ref), .rst_n, .k23(k23_applied), .range_top(wtop_i), .rail_zone(rail_i), .f1_up, .f1_dn,
    .measurable(step_measurable), .acq(state == 4'd11), .acq_done, .pair_changed,
    .loop_upd, .integ(integ[23:8]), .k1, .k1_nx, .measured(k1_measured), .measuring(k1_measuring),
    .step_was_up(k1_step_up)
  );

  band_search u_bs (
    .clk(clk_ref), .rst_n, .ring_hold, .clk2, .start(bs_start), .measure(bs_measure),
    .abort(bs_abort), .n_int, .frac(frac_mode ? frac : 16'd0), .band_fix(band_reg),
    .busy(bs_busy), .done(bs_done), .fail(bs_fail), .cause(bs_cause), .band_try(bs_band),
    .load(bs_load), .dco_en(bs_dco_en), .mmd_rst(bs_mmd_rst), .best(bs_best),
    .count(bs_count)
  );

  // the ring: band search owns it in BSEARCH and OL_MEAS, the sequencer otherwise; each
  // side holds its own flop idle (dco_en 0, mmd_rst 1) while the other owns it
  assign dco_en  = seq_dco_en | bs_dco_en;
  assign mmd_rst = seq_mmd_rst & bs_mmd_rst;

  // K23 written in a closed state would move the F2:F3 join under the running loop: it is
  // applied only in OFF, with the ring stopped, before a load or a band search; K1 is
  // remeasured after it
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)                k23_applied <= 5'd8;
    else if (state == 4'd0)    k23_applied <= k23;
  end

  // trial band during a search, the search's band after it, else the register
  logic [5:0]  band_in;
  logic [2:0]  f1_in;
  logic [15:0] w_mid;
  logic        use_mid;
  assign use_mid = (bsearch && state == 4'd1) || (load_codes && cold);
  assign band_in = bs_busy ? bs_band : ((state == 4'd1) ? bs_best : band_reg);
  assign f1_in   = use_mid ? 3'd2 : f1n;
  assign w_mid   = wtop_i >> 1;
  // a write of INTEG reaches a forced word a cycle later
  assign wf_nx   = use_mid_nx ? w_mid : integ_reg;
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) wf_q <= 16'd0;
    else        wf_q <= wf_nx;
  end

  // run midpoint: the integral at a run's first decision (or where a shift landed in it) and
  // half its move since, registered a decision late
  logic [15:0]        run_i0;
  logic signed [16:0] run_move;
  logic signed [11:0] half_back;
  logic               dec_q, over_q, run_new, run_mid, shift_evt;
  logic [1:0]         land_wait;    // cycles until an issued shift is in the integral
  assign shift_evt = f1_up || f1_dn || (acq && (slip_fast || slip_slow)) || run_mid;
  assign run_new   = dec_q && run_len == 10'd1;
  assign run_mid   = acq && run_new && over_q && land_wait == 2'd0 && !(slip_fast || slip_slow);
  assign run_move  = signed'({1'b0, run_i0}) - signed'({1'b0, integ[23:8]});
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      run_i0 <= 16'd0; half_back <= 12'sd0; dec_q <= 1'b0; over_q <= 1'b0; land_wait <= 2'd0;
    end else begin
      dec_q     <= lock_en;
      over_q    <= run_over;
      half_back <= run_move[12:1];
      if (shift_evt)              land_wait <= 2'd3;
      else if (land_wait != 2'd0) land_wait <= land_wait - 2'd1;
      if ((run_new && land_wait == 2'd0 && !shift_evt) || land_wait == 2'd1)
        run_i0 <= integ[23:8];
    end
  end

  // integral shifts in acquisition: an F1 step by K1, the measured F1 step in F3 LSBs, the
  // other way; a slip by two F2 steps << gear/2 towards the reference; the end of a run longer
  // than LOCK_R back to the run's midpoint; and at the hand-over from the calibration pattern
  // by the estimated move to the ratio's period
  // (the step sizes and their negatives registered: the gear's reaches a slip a cycle late)
  logic signed [11:0] k1_s, nk1_s, ks, nks, sh_f1, sh_slip, i_shift;
  always_ff @(posedge clk_ref) begin
    k1_s  <= signed'({2'd0, k1});
    nk1_s <= -signed'({2'd0, k1});
    ks    <= signed'({6'd0, k23_applied, 1'b0}) <<< (gear >> 1);
    nks   <= -(signed'({6'd0, k23_applied, 1'b0}) <<< (gear >> 1));
  end
  assign sh_f1   = f1_up ? nk1_s : (f1_dn ? k1_s : 12'sd0);
  assign sh_slip = (acq && slip_fast) ? ks : ((acq && slip_slow) ? nks : 12'sd0);
  assign i_shift = add12(sh_f1, run_mid ? half_back : (cal_done ? w_carried : sh_slip), 1'b0);

  pi_filter #(.GEAR_W(GEAR_W), .GEAR_DWELL(GEAR_DWELL)) u_pi (
    .clk(clk_ref), .rst_n,
    .force_en(force_r),
    .w_force({wf_q, 8'd0}), .force_nx, .w_force_nx({wf_nx, 8'd0}),
    .freeze(hold_r), .upd(upd_r), .p_only(1'b0), .i_shift, .shift_ok, .late, .kp, .ki, .w_max,
    .gear_load, .gear_start,
    .w_up, .w_dn, .w, .integ, .sat(int_sat), .gear,
    .xs_up, .xc_up, .xs_dn, .xc_dn, .p_op, .hi_up, .lo_up, .hi_dn, .lo_dn, .hi_p, .decide
  );

  // an F1 step acts with its integral shift, two cycles after the decision
  logic [1:0] f1_up_q, f1_dn_q;
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      f1_up_q <= 2'd0; f1_dn_q <= 2'd0;
    end else begin
      f1_up_q <= {f1_up_q[0], f1_up && shift_ok};
      f1_dn_q <= {f1_dn_q[0], f1_dn && shift_ok};
    end
  end

  dco_map u_dco (
    .clk(clk_ref), .rst_n, .xs_up, .xc_up, .xs_dn, .xc_dn, .p_op, .hi_up, .lo_up, .hi_dn, .lo_dn,
    .hi_p, .decide, .late,
    .w_frac(w[7:0]), .k23(k23_applied),
    .load_coarse((load_coarse || bs_load) && reset_seen_n), .coarse_clear,
    .f1_live(open_loop && !bsearch), .f1_up(f1_up_q[1]), .f1_dn(f1_dn_q[1]),
    .band_in, .f1n_in(f1_in),
    .w_max, .band, .cdis, .s1, .s2, .f1, .f1c, .f2, .f3, .f2_count, .f3_count
  );

  frac_acc u_acc (
    .clk(clk_ref), .rst_n, .run(div_run), .frac_mode, .n_int, .frac(frac_use),
    .acc, .acc_next, .acc_ahead, .carry, .p
  );

  dtc_map u_dtc (
    .clk(clk_ref), .rst_n, .en(frac_mode && div_run), .g, .acc_next(acc_ahead),
    .offset(dtc_offset), .code(dtc_code), .dsel1, .dsel2, .dcap
  );

  gain_scale u_scale (
    .clk(clk_ref), .rst_n, .start(cal_go), .g, .delta(signed'(cal_diff)), .n_int,
    .frac_hi(frac[15:14]), .busy(cal_busy), .done(cal_done), .g_out(g_carried), .w_out(w_carried)
  );

  lms #(.GEAR_W(GEAR_W)) u_lms (
    .clk(clk_ref), .rst_n, .load(load_codes || cal_done), .cold(cold && !cal_done),
    .g_load(cal_done ? g_carried : gain_reg), .shift(div_run),
    .upd(lms_upd), .late, .locked(locked_q), .quick(cal), .run_over, .pair_changed, .mode, .acc, .mu, .gear, .g,
    .acc_j, .fine(lms_fine), .coarse(lms_coarse), .settled(lms_settled)
  );

  lock_det #(.DRIFT_MAX(DRIFT_MAX)) u_lock (
    .clk(clk_ref), .rst_n, .clear(lock_clear), .en(lock_en), .acq_en(lock_acq), .run_loss,
    .late, .integ, .sat(int_sat), .slip, .win(lock_w), .rmax(lock_r),
    .locked(locked_q), .long_run, .run_over, .run_far, .lost, .losing, .run_len
  );

  ref_mon u_mon (
    .clk_ref, .rst_n, .fdiv, .en(mon_en), .ref_lost, .ref_lost_s, .slip, .slip_fast,
    .slip_slow
  );

  // a lost reference stops clk_ref: the fdiv-domain flag drops locked and oe at once
  assign locked = locked_q & ~ref_lost;
  assign oe     = seq_oe & ~ref_lost;

  assign w_word  = w;
  assign g_gain  = g;
  assign acc_res = acc;

endmodule
