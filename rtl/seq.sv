`timescale 1ns/1ps
// Logara start-up and mode sequencer. The STATUS register shows its state.
// Coarse codes change only with the ring stopped (dco_en and oe low), and oe rises only in
// LOCKED, in OPEN, and in HOLD or ACQ while a lock reached with the present band and ratio
// holds; an F1 step ends that lock. A cold start (RUN raised without START) runs band search,
// then acquisition with F1 live, while START loads the stored codes and tracks at once. An
// integral held at a rail that F1 cannot relieve restarts band search, and fails at a later
// rail stop without a lock between only when the search kept the band it left, or the end
// band on that side, or after RAIL_TRIES searches. An F1 step is taken only where it lands clear of the other
// rail zone; while K1 is not measured it kicks the gear to GEAR_F1. At a FRAC whose pattern is
// longer than 16 cycles the LMS gain is learnt on a nearby pattern of at most 16 cycles, then
// carried to the ratio's period before the loop acquires the ratio itself.

module seq #(
  parameter int GEAR_W      = 3,
  parameter int SETTLE      = 3,      // decisions skipped after the divider starts
  parameter int GEAR_REACQ  = 3,      // least gear through a long run
  parameter int GEAR_ESC    = 6,      // highest gear a very long run in ACQ raises
  parameter int ESC_STEP    = 16,     // decisions of such a run a gear step
  parameter int GEAR_COLD   = 7,      // gear at the start of acquisition after band search or
                                      // a ratio commit in a closed state
  parameter int GEAR_RAIL   = 4,      // gear kick near a rail, after a slip in ACQ
  parameter int GEAR_HOLD   = 4,      // gear of the acquisition after a hold
  parameter int GEAR_F1     = 6,      // gear kick at an F1 step while K1 is not measured
  parameter int GEAR_CAL    = 3,      // gear kick at the hand-over from the calibration pattern
  parameter int ACQ_QUIET   = 32,     // decisions at gear 0 with no F1 step that end ACQ
  parameter int F1_GAP      = 8,      // decisions between two F1 steps
  parameter int RAIL_WAIT   = 64,     // decisions at a rail F1 cannot relieve: band search
  parameter int RAIL_TRIES  = 4       // band searches after rail stops without a lock between
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              ring_hold,     // first edge of a reset: the ring keeps running
  input  logic [1:0]        mode,
  input  logic              run,
  input  logic              lms_en,
  input  logic              cmd_start,
  input  logic              cmd_measure,
  input  logic              band_written,
  input  logic              pair_changed,
  input  logic [GEAR_W-1:0] gear_stored,   // gear at a start from stored codes (register GEAR)
  input  logic              locked,
  input  logic              late,
  input  logic              long_run,
  input  logic              run_over,      // the present run is longer than LOCK_R
  input  logic              run_far,       // the present run is longer than 2 x LOCK_R
  input  logic              lost,
  input  logic              losing,        // lock is lost at this edge
  input  logic [GEAR_W-1:0] gear,
  input  logic              near_top,      // integral within 1/8 of the top of the F2:F3 range
  input  logic              near_bot,
  input  logic [2:0]        f1c,           // F1 cells on
  input  logic [5:0]        band,          // coarse band in use
  input  logic              rail_end,      // integral at a rail, F1 at its end on that side
  input  logic              top_ok,        // an F1 step up lands clear of the bottom zone and
                                           // does not undo a step being measured
  input  logic              bot_ok,
  input  logic              k1_measured,   // the F1 step K1 has been measured
  input  logic              ref_lost,      // reference monitor, synchronised
  input  logic              lms_clamp,     // DTC gain at a rail while the LMS runs
  input  logic              lms_coarse,    // the LMS gear is above its lock bound
  input  logic              frac_long,     // FRAC's pattern is longer than 16 cycles
  input  logic              lms_settled,   // the LMS gear is 0
  input  logic              cal_busy,      // the gain is being carried to the ratio's period
  input  logic              cal_done,      // pulse: the carried gain is loaded
  input  logic              slip,          // counted slip (reference monitor)
  input  logic              bs_done,
  input  logic              bs_fail,
  output logic [3:0]        state,
  output logic              cal,          // the accumulator runs the calibration pattern
  output logic              cal_go,       // pulse: carry the gain to the ratio's period
  output logic              dco_en,
  output logic              oe,
  output logic              mmd_rst,
  output logic              load_codes,   // LOAD: codes into the loop
  output logic              load_coarse,  // edge into LOAD or OL_LOAD: band, F1 to dco_map
  output logic              cold,         // LOAD takes the search's band and mid fine codes
  output logic              bsearch,      // band search owns the ring (BSEARCH, OL_MEAS)
  output logic              bs_start,
  output logic              bs_measure,
  output logic              bs_abort,
  output logic              open_loop,    // OL states: W forced from INTEG, F1 live
  output logic              div_run,      // divider and accumulator running
  output logic              loop_upd,     // a decision is taken this cycle
  output logic              f1_up,
  output logic              f1_dn,
  output logic              acq,          // ACQ, decisions valid: slips move the integral
  output logic              hold,
  output logic              lms_upd,
  output logic              lock_clear,
  output logic              lock_en,
  output logic              lock_acq,
  output logic              run_loss,     // a run of 4 x LOCK_R loses lock
  output logic              gear_load,
  output logic [GEAR_W-1:0] gear_start,
  output logic              sat_watch,    // tracking: the integral must not sit on a rail
  output logic              mon_en,       // reference monitor on
  output logic              cal_fail,     // pulse: calibration failed, cause below
  output logic [2:0]        cal_cause,
  output logic              step_measurable, // an F1 step now starts from a settled integral
  output logic              acq_done,     // ACQ ends into TRACK or LOCKED
  output logic              upd_next,     // the next cycle decides (a decision now is settled)
  output logic              force_r,      // the filter's word forced (LOAD, open loop, search)
  output logic              upd_r,        // loop_upd, registered from the next state
  output logic              use_mid_r,    // the forced word is mid-range (BSEARCH, LOAD cold)
  output logic              force_nx,     // force_r and use_mid_r at the next edge
  output logic              use_mid_nx,
  output logic              hold_r        // HOLD, registered from the next state
);

  typedef enum logic [3:0] {
    S_OFF      = 4'd0,    // ring stopped, divider in reset
    S_BSEARCH  = 4'd1,    // band search owns the ring
    S_LOAD     = 4'd2,    // codes in, ring stopped
    S_START    = 4'd3,    // ring running, divider in reset
    S_TRACK    = 4'd4,    // loop closed, F1 frozen, oe low
    S_LOCKED   = 4'd5,    // loop closed, oe high
    S_HOLD     = 4'd6,    // codes frozen, never relocks
    S_STOP     = 4'd7,    // one cycle, oe low, ring running
    S_OL_LOAD  = 4'd8,    // open loop: codes in, ring stopped
    S_OL_START = 4'd9,    // open loop: ring running
    S_OPEN     = 4'd10,   // open loop: oe high
    S_ACQ      = 4'd11,   // loop closed, F1 live, gears
    S_FAIL     = 4'd12,   // calibration cannot succeed: ring stopped, oe low
    S_OL_MEAS  = 4'd13    // open loop: one counter trial at the present codes
  } state_t;

  localparam logic [1:0] M_FRAC = 2'd1, M_HOLD = 2'd2, M_OPEN = 2'd3;  // 0: integer

  // causes of err_cal raised here; band search raises 1 and 2
  localparam logic [2:0] CAUSE_LMS  = 3'd3,    // LMS gain at a rail
                         CAUSE_RAIL = 3'd4;    // fine range cannot reach the target

  state_t st, nx, nx_o, nx_c;   // next state; from an open (not closed) state; from a closed one
  logic start_pending, cold_pending, meas_pending, lock_valid, first_acq, hold_stopped;
  logic ref_hold, resync;    // hold through a lost reference; divider restarted on leaving
  logic hold_commit;         // a ratio or mode committed in hold
  logic run_q, hs_nx;
  logic [3:0] settle;
  logic [5:0] quiet, step_gap;
  logic [3:0] esc_count;     // decisions of a very long run in ACQ since the last gear step
  logic       esc_kick;
  logic [6:0] rail_hits;
  logic settled, closed, can_top, can_bot, rail, acq_end, leave_hold, hold_exit;
  logic f1_step, end_zone, rail_stuck, rail_hopeless;
  logic [5:0] rail_band;     // the band left at the last rail stop
  logic [2:0] rail_tries;    // rail stops since the last lock
  logic from_lock;     // ACQ entered from lock at a rail, no F1 step or slip since

  assign state   = st;
  assign settled = (settle >= 4'(SETTLE));
  assign closed  = (st == S_TRACK || st == S_LOCKED || st == S_ACQ);
  assign can_top = near_top && f1c < 3'd4 && top_ok;
  assign can_bot = near_bot && f1c > 3'd0 && bot_ok;
  assign rail    = settled && (can_top || can_bot);
  assign acq_end = (gear == '0) && (quiet >= 6'(ACQ_QUIET));
  assign leave_hold = (mode != M_HOLD) && !ref_lost;
  assign hold_exit = (st == S_HOLD) && (nx == S_ACQ);
  assign f1_step = f1_up || f1_dn;
  assign end_zone = (near_top && f1c == 3'd4) || (near_bot && f1c == 3'd0);
  assign rail_stuck = closed && loop_upd && rail_end && (rail_hits == 7'(RAIL_WAIT - 1));
  // a repeated search that kept the band it left, or the end band on the side the integral
  // presses (47 the slowest), cannot help
  assign rail_hopeless = (rail_tries != 3'd0 &&
                          (band == rail_band || band == (near_top ? 6'd47 : 6'd0))) ||
                         (rail_tries >= 3'(RAIL_TRIES));

  // next state: the closed states apart, so the controls of the forced states do not wait
  // for the loop's decisions
  always_comb begin
    nx_c = st;
    if (!run || cmd_start || mode == M_OPEN)        nx_c = S_STOP;
    else if (lms_clamp)                             nx_c = S_FAIL;
    else if (mode == M_HOLD || ref_lost)            nx_c = S_HOLD;
    else if (rail_stuck && rail_hopeless)           nx_c = S_FAIL;
    else if (rail_stuck)                            nx_c = S_STOP;     // band search again
    else if (st == S_ACQ && acq_end && locked && lock_valid) nx_c = S_LOCKED;
    else if (st == S_ACQ && acq_end)                nx_c = S_TRACK;
    else if (st != S_ACQ && (rail || pair_changed || cal_done)) nx_c = S_ACQ;   // re-acquisition
    else if (st == S_TRACK && slip && settled)      nx_c = S_ACQ;
    else if (st == S_LOCKED && lost)                nx_c = S_TRACK;    // loss of lock: oe low
    else if (st == S_TRACK && locked)               nx_c = S_LOCKED;
  end
  always_comb begin
    if (closed) nx = nx_c;
    else        nx = nx_o;
  end

  always_comb begin
    nx_o = st;
    case (st)
      S_OFF:      if (run && mode == M_OPEN)                         nx_o = S_OL_LOAD;
                  else if (run && start_pending)                     nx_o = S_LOAD;
                  else if (run && cold_pending && mode != M_HOLD)    nx_o = S_BSEARCH;
      S_BSEARCH:  if (!run || cmd_start || mode == M_OPEN)           nx_o = S_OFF;
                  else if (mode == M_HOLD)                           nx_o = S_HOLD;
                  else if (bs_fail)                                  nx_o = S_FAIL;
                  else if (bs_done)                                  nx_o = S_LOAD;
      S_LOAD:     nx_o = S_START;
      S_START:    if (cold || resync) nx_o = S_ACQ;
                  else                nx_o = S_TRACK;
      S_HOLD: begin
        if ((!run || cmd_start || mode == M_OPEN || (leave_hold && first_acq)) && hold_stopped)
                                                        nx_o = S_OFF;
        else if (!run || cmd_start || mode == M_OPEN || (leave_hold && first_acq))
                                                        nx_o = S_STOP;
        else if (leave_hold && ref_hold)                nx_o = S_START;    // divider realigned
        else if (leave_hold)                            nx_o = S_ACQ;      // drifted: oe low
      end
      S_STOP:     if (meas_pending) nx_o = S_OL_MEAS;
                  else              nx_o = S_OFF;
      S_OL_LOAD:  nx_o = S_OL_START;
      S_OL_START: if (run && mode == M_OPEN) nx_o = S_OPEN;
                  else                         nx_o = S_STOP;
      S_OPEN:     if (!run || mode != M_OPEN || band_written || cmd_start) nx_o = S_STOP;
                  else if (cmd_measure)                                    nx_o = S_STOP;
      S_OL_MEAS:  if (!run || mode != M_OPEN || cmd_start) nx_o = S_OFF;
                  else if (bs_done || bs_fail)               nx_o = S_OL_START;
      S_FAIL:     if (!run || cmd_start)                     nx_o = S_OFF;
      default:    nx_o = S_OFF;
    endcase
  end

  // hold entered from band search keeps the ring stopped
  always_comb begin
    if (nx != S_HOLD)                        hs_nx = 1'b0;
    else if (st == S_BSEARCH)                hs_nx = 1'b1;
    else                                     hs_nx = hold_stopped;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st <= S_OFF;
      start_pending <= 1'b0; cold_pending <= 1'b0; meas_pending <= 1'b0;
      lock_valid <= 1'b0; first_acq <= 1'b0; hold_stopped <= 1'b0; cold <= 1'b0; cal <= 1'b0;
      ref_hold <= 1'b0; resync <= 1'b0; hold_commit <= 1'b0;
      run_q <= 1'b0; settle <= 4'd0; quiet <= 6'd0; step_gap <= 6'd0; esc_count <= 4'd0;
      rail_hits <= 7'd0; rail_tries <= 3'd0; rail_band <= 6'd0; from_lock <= 1'b0;
      oe <= 1'b0; mmd_rst <= 1'b1; mon_en <= 1'b0;
    end else begin
      st <= nx;
      run_q <= run;
      hold_stopped <= hs_nx;
      if (nx != S_HOLD)                     ref_hold <= 1'b0;
      else if (ref_lost && !hs_nx)          ref_hold <= 1'b1;
      if (st != S_HOLD)                     hold_commit <= 1'b0;
      else if (pair_changed)                hold_commit <= 1'b1;
      if (st == S_HOLD && nx == S_START)    resync <= 1'b1;
      else if (st == S_START)               resync <= 1'b0;

      if (cmd_start)         start_pending <= 1'b1;
      else if (nx == S_LOAD && st == S_OFF) start_pending <= 1'b0;

      // cold start: RUN raised without START, another mode written in open loop, or leaving
      // a hold of the first acquisition
      if (!run || cmd_start || nx == S_BSEARCH)       cold_pending <= 1'b0;
      else if (run && !run_q && mode != M_OPEN)       cold_pending <= 1'b1;
      else if (open_loop && mode != M_OPEN)           cold_pending <= 1'b1;
      else if (st == S_HOLD && first_acq && leave_hold && mode != M_OPEN)
                                                       cold_pending <= 1'b1;
      else if (rail_stuck)                             cold_pending <= 1'b1;

      if (st == S_OPEN && cmd_measure && nx == S_STOP && run && mode == M_OPEN &&
          !band_written && !cmd_start)                 meas_pending <= 1'b1;
      else if (st == S_STOP)                           meas_pending <= 1'b0;

      if (nx == S_BSEARCH)                             cold <= 1'b1;
      else if (nx == S_LOAD && st == S_OFF)            cold <= 1'b0;

      // calibration pattern: from a cold start or a commit at a long pattern to the hand-over
      if ((!closed && st != S_START) || mode != M_FRAC || !lms_en || cal_done) cal <= 1'b0;
      else if ((st == S_START && cold) || (closed && pair_changed))           cal <= frac_long;

      if (nx == S_BSEARCH)                             first_acq <= 1'b1;
      else if (nx == S_LOCKED || (nx == S_LOAD && st == S_OFF) || nx == S_OFF)
                                                       first_acq <= 1'b0;

      if (nx == S_LOCKED)                                  lock_valid <= 1'b1;
      if (nx == S_STOP || nx == S_OFF || pair_changed || lost || ref_lost || f1_step ||
          nx == S_LOAD || nx == S_OL_LOAD || nx == S_BSEARCH || hold_exit) lock_valid <= 1'b0;

      // rail watchdog: decisions at a rail that F1 cannot relieve while the integral stays
      // within 1/8 of it; the integral leaves the rail for a while each time the phase wraps
      if (!closed || !end_zone || pair_changed || rail_stuck) rail_hits <= 7'd0;
      else if (loop_upd && rail_end)                   rail_hits <= rail_hits + 7'd1;
      if (!run || cmd_start || pair_changed || nx == S_LOCKED) rail_tries <= 3'd0;
      else if (rail_stuck && rail_tries != 3'd7)       rail_tries <= rail_tries + 3'd1;
      if (rail_stuck)                                  rail_band <= band;

      // F1 step measurement: only from a settled integral
      if (nx != S_ACQ || f1_step || slip || pair_changed) from_lock <= 1'b0;
      else if (closed && st != S_ACQ && locked && rail)   from_lock <= 1'b1;

      // decisions count from the divider's start; kept across the closed states and HOLD
      if (nx == S_TRACK || nx == S_LOCKED || nx == S_HOLD || nx == S_ACQ) begin
        if (!settled) settle <= settle + 4'd1;
      end else begin
        settle <= 4'd0;
      end

      // decisions in ACQ since it was entered or F1 last stepped; a long run keeps ACQ on
      if (st != S_ACQ || f1_step || slip || run_over)  quiet <= 6'd0;
      else if (loop_upd && quiet != 6'd63)             quiet <= quiet + 6'd1;
      if (st != S_ACQ || !run_far)                     esc_count <= 4'd0;
      else if (loop_upd)                               esc_count <= esc_count + 4'd1;
      // the gap between F1 steps: restarts where a long run begins. Slips come every few
      // cycles when the ratio is far beyond the fine range, and F1 must still reach its end
      if (st != S_ACQ || f1_step || long_run)          step_gap <= 6'd0;
      else if (loop_upd && step_gap != 6'd63)          step_gap <= step_gap + 6'd1;

      // registered outputs from the next state (glitch-free)
      mmd_rst <= !(nx == S_TRACK || nx == S_LOCKED || nx == S_ACQ || nx == S_OPEN ||
                   (nx == S_HOLD && !hs_nx));
      // oe falls at the edge where locked falls
      oe      <= ((nx == S_LOCKED) && !losing) || (nx == S_OPEN) ||
                 ((nx == S_HOLD || nx == S_ACQ) && lock_valid && !pair_changed && !lost &&
                  !losing && !ref_lost && !f1_step && !hs_nx && !hold_exit);
      mon_en  <= (nx == S_TRACK || nx == S_LOCKED || nx == S_ACQ || (nx == S_HOLD && !hs_nx));
    end
  end

  // the ring's enable has no reset of its own: it runs on at the first edge of a reset and
  // stops at the second (unknown at power-up until then). FAIL from a closed state keeps the
  // ring a cycle more, so oe has fallen before it stops (the buffer closes on ring edges)
  always_ff @(posedge clk) begin
    dco_en <= !(nx == S_OFF || nx == S_LOAD || nx == S_OL_LOAD || nx == S_BSEARCH ||
                nx == S_FAIL || nx == S_OL_MEAS || hs_nx) || (dco_en && ring_hold) ||
              (nx == S_FAIL && closed);
  end

  // datapath controls from the present state
  assign load_codes  = (st == S_LOAD);
  // the band and F1 change at the edge OFF -> LOAD (or OL_LOAD): dco_en has been low for
  // the whole OFF cycle and stays low through LOAD, so no coarse code changes within a
  // cycle of the ring stopping or starting; after band search the ring has stopped a cycle ago
  // (the transitions of the next-state table, written out: they feed wide enables)
  assign load_coarse = ((st == S_OFF) && run && (mode == M_OPEN || start_pending)) ||
                       ((st == S_BSEARCH) && run && !cmd_start && mode != M_OPEN &&
                        mode != M_HOLD && !bs_fail && bs_done);
  assign bsearch     = (st == S_BSEARCH || st == S_OL_MEAS);
  assign bs_start    = (st == S_OFF) && run && mode != M_OPEN && !start_pending &&
                       cold_pending && mode != M_HOLD;
  assign bs_measure  = (st == S_STOP) && (nx == S_OL_MEAS);
  assign bs_abort    = bsearch && (nx != st);
  assign open_loop   = (st == S_OL_LOAD || st == S_OL_START || st == S_OPEN || st == S_OL_MEAS);
  assign div_run     = (st == S_TRACK || st == S_LOCKED || st == S_ACQ || st == S_OPEN ||
                        (st == S_HOLD && !hold_stopped));
  assign loop_upd    = closed && settled;
  assign f1_up       = (st == S_ACQ) && settled && can_top && step_gap >= 6'(F1_GAP) &&
                       nx == S_ACQ;
  assign f1_dn       = (st == S_ACQ) && settled && can_bot && step_gap >= 6'(F1_GAP) &&
                       nx == S_ACQ;
  assign acq         = (st == S_ACQ) && settled;
  assign hold        = (st == S_HOLD);
  // in ACQ from the gear of a long run down, but at a long pattern, which shows the gain only at
  // a wrap, off the calibration pattern (acquisition's runs look like the gain's error there)
  assign lms_upd     = (st == S_TRACK || st == S_LOCKED ||
                        (st == S_ACQ && gear <= GEAR_W'(GEAR_REACQ) && (cal || !frac_long))) &&
                       settled && lms_en && mode == M_FRAC && !cal_busy;
  // an F1 step's true size is not known: lock restarts from the next window
  assign lock_clear  = (st == S_LOAD || st == S_START || st == S_OFF || st == S_STOP ||
                        st == S_BSEARCH || st == S_FAIL || pair_changed || ref_lost || f1_step ||
                        hold_exit || cal_done);
  assign lock_en     = (closed || (st == S_HOLD && !hold_stopped)) && settled;
  // no lock while the LMS gain is still coarse or learnt on the calibration pattern
  assign lock_acq    = (st == S_TRACK || st == S_LOCKED) &&
                       !(lms_coarse && lms_en && mode == M_FRAC) && !cal;
  // the hand-over once the LMS gear is 0 on the calibration pattern
  assign cal_go      = cal && st == S_TRACK && settled && lms_settled && !cal_busy && !cal_done;
  assign run_loss    = closed;
  assign sat_watch   = (st == S_TRACK || st == S_LOCKED) && settled;
  assign cal_fail    = closed && nx == S_FAIL;
  assign cal_cause   = lms_clamp ? CAUSE_LMS : CAUSE_RAIL;
  assign step_measurable = (st == S_ACQ) && from_lock;
  assign acq_done    = (st == S_ACQ) && (nx == S_TRACK || nx == S_LOCKED);
  assign upd_next    = (nx == S_TRACK || nx == S_LOCKED || nx == S_ACQ);

  // the filter's controls as flops: the same values as the decodes of the state. A closed
  // state never goes to a forced one
  assign force_nx   = !closed && (nx_o == S_LOAD || nx_o == S_BSEARCH || nx_o == S_OL_LOAD ||
                                  nx_o == S_OL_START || nx_o == S_OPEN || nx_o == S_OL_MEAS);
  assign use_mid_nx = !closed && (nx_o == S_BSEARCH || (nx_o == S_LOAD && cold && st != S_OFF));
  logic [3:0] settle_nx;
  always_comb begin
    if (nx == S_TRACK || nx == S_LOCKED || nx == S_HOLD || nx == S_ACQ)
      settle_nx = settled ? settle : settle + 4'd1;
    else
      settle_nx = 4'd0;
  end
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      force_r <= 1'b0;
      upd_r   <= 1'b0;
      hold_r  <= 1'b0;
      use_mid_r <= 1'b0;
    end else begin
      use_mid_r <= use_mid_nx;
      force_r <= force_nx;
      hold_r  <= (nx == S_HOLD);
      upd_r   <= upd_next && settle_nx >= 4'(SETTLE);
    end
  end

  // gear: GEAR_COLD after band search and on a ratio commit in a closed state, the register
  // GEAR at a start from stored codes, GEAR_RAIL near a rail and after a slip in ACQ,
  // GEAR_HOLD on leaving hold (GEAR_COLD after a commit in it), GEAR_F1 at an F1 step with K1
  // not measured, GEAR_CAL at the hand-over from the calibration pattern, GEAR_REACQ on every
  // decision of a long run, so the gear does not shift down
  // while the phase runs away (a kick never lowers the gear), and in ACQ one gear more every
  // ESC_STEP decisions of a run beyond 2 x LOCK_R, up to GEAR_ESC
  assign esc_kick = (st == S_ACQ) && run_far && loop_upd && esc_count == 4'(ESC_STEP - 1) &&
                    gear < GEAR_W'(GEAR_ESC);
  always_comb begin
    gear_load  = 1'b0;
    gear_start = gear_stored;
    if (st == S_START) begin
      gear_load  = 1'b1;
      gear_start = cold ? GEAR_W'(GEAR_COLD) : (resync ? GEAR_W'(GEAR_RAIL) : gear_stored);
    end else if (cal_done) begin
      gear_load  = (gear < GEAR_W'(GEAR_CAL));
      gear_start = GEAR_W'(GEAR_CAL);
    end else if (st != S_ACQ && closed && nx == S_ACQ && pair_changed) begin
      gear_load  = (gear < GEAR_W'(GEAR_COLD));
      gear_start = GEAR_W'(GEAR_COLD);
    end else if (st != S_ACQ && closed && nx == S_ACQ) begin
      gear_load  = (gear < GEAR_W'(GEAR_RAIL));
      gear_start = GEAR_W'(GEAR_RAIL);
    end else if (st == S_ACQ && slip) begin
      gear_load  = (gear < GEAR_W'(GEAR_RAIL));
      gear_start = GEAR_W'(GEAR_RAIL);
    end else if (f1_step && !k1_measured) begin
      gear_load  = (gear < GEAR_W'(GEAR_F1));
      gear_start = GEAR_W'(GEAR_F1);
    end else if (hold_exit && (pair_changed || hold_commit)) begin
      gear_load  = (gear < GEAR_W'(GEAR_COLD));
      gear_start = GEAR_W'(GEAR_COLD);
    end else if (hold_exit) begin
      gear_load  = (gear < GEAR_W'(GEAR_HOLD));
      gear_start = GEAR_W'(GEAR_HOLD);
    end else if (esc_kick) begin
      gear_load  = 1'b1;
      gear_start = gear + 1'b1;
    end else if (closed && run_over) begin
      gear_load  = (gear < GEAR_W'(GEAR_REACQ));
      gear_start = GEAR_W'(GEAR_REACQ);
    end
  end

endmodule
