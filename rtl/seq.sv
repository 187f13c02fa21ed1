`timescale 1ns/1ps
// Logara start-up and mode sequencer; the STATUS register shows its state.
// Coarse codes change only with the ring stopped (dco_en and oe low), and oe rises only in
// LOCKED, in OPEN, and in HOLD after a lock reached with the present band and ratio.
// Not built: band search (no transition enters BSEARCH; it would fall back to OFF).

module seq #(
  parameter int GEAR_W      = 3,
  parameter int SETTLE      = 3,      // decisions skipped after the divider starts
  parameter int GEAR_REACQ  = 1       // gear kick on a long run or on leaving hold
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [1:0]        mode,
  input  logic              run,
  input  logic              lms_en,
  input  logic              cmd_start,
  input  logic              band_written,
  input  logic              pair_changed,
  input  logic [GEAR_W-1:0] gear_stored,   // gear at a start from stored codes (register GEAR)
  input  logic              locked,
  input  logic              long_run,
  input  logic              lost,
  input  logic [GEAR_W-1:0] gear,
  output logic [3:0]        state,
  output logic              dco_en,
  output logic              oe,
  output logic              mmd_rst,
  output logic              load_codes,   // LOAD: stored codes into the loop (and coarse)
  output logic              load_coarse,  // edge into LOAD or OL_LOAD: band, F1 to dco_map
  output logic              open_loop,    // OL states: W forced from INTEG, F1 live
  output logic              div_run,      // divider and accumulator running
  output logic              loop_upd,     // a decision is taken this cycle
  output logic              hold,
  output logic              lms_upd,
  output logic              lock_clear,
  output logic              lock_en,
  output logic              lock_acq,
  output logic              gear_load,
  output logic [GEAR_W-1:0] gear_start,
  output logic              sat_watch     // tracking: the integral must not sit on a rail
);

  typedef enum logic [3:0] {
    S_OFF      = 4'd0,    // ring stopped, divider in reset
    S_BSEARCH  = 4'd1,    // not built
    S_LOAD     = 4'd2,    // stored codes in, ring stopped
    S_START    = 4'd3,    // ring running, divider in reset
    S_TRACK    = 4'd4,    // loop closed, oe low
    S_LOCKED   = 4'd5,    // loop closed, oe high
    S_HOLD     = 4'd6,    // codes frozen, never relocks
    S_STOP     = 4'd7,    // one cycle, oe low, ring running
    S_OL_LOAD  = 4'd8,    // open loop: codes in, ring stopped
    S_OL_START = 4'd9,    // open loop: ring running
    S_OPEN     = 4'd10    // open loop: oe high
  } state_t;

  localparam logic [1:0] M_FRAC = 2'd1, M_HOLD = 2'd2, M_OPEN = 2'd3;  // 0: integer

  state_t st, nx;
  logic start_pending, lock_valid;
  logic [3:0] settle;
  logic settled;

  assign state   = st;
  assign settled = (settle >= 4'(SETTLE));

  // next state
  always_comb begin
    nx = st;
    case (st)
      S_OFF:      if (run && mode == M_OPEN)     nx = S_OL_LOAD;
                  else if (run && start_pending) nx = S_LOAD;
      S_BSEARCH:  nx = S_OFF;                    // not built: never entered
      S_LOAD:     nx = S_START;
      S_START:    nx = S_TRACK;
      S_TRACK, S_LOCKED, S_HOLD: begin
        if (!run || cmd_start || mode == M_OPEN) nx = S_STOP;
        else if (mode == M_HOLD)                 nx = S_HOLD;
        else if (st == S_HOLD && lock_valid)     nx = S_LOCKED;
        else if (st == S_HOLD)                   nx = S_TRACK;
        else if (st == S_LOCKED && lost)         nx = S_TRACK;  // loss of lock: oe low
        else if (st == S_LOCKED && pair_changed) nx = S_TRACK;  // lock was for the old ratio
        else if (st == S_TRACK && locked)        nx = S_LOCKED;
      end
      S_STOP:     nx = S_OFF;
      S_OL_LOAD:  nx = S_OL_START;
      S_OL_START: if (run && mode == M_OPEN) nx = S_OPEN;
                  else                         nx = S_STOP;
      S_OPEN:     if (!run || mode != M_OPEN || band_written || cmd_start) nx = S_STOP;
      default:    nx = S_OFF;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st <= S_OFF;
      start_pending <= 1'b0;
      lock_valid <= 1'b0;
      settle <= 4'd0;
      dco_en <= 1'b0; oe <= 1'b0; mmd_rst <= 1'b1;
    end else begin
      st <= nx;
      if (cmd_start)        start_pending <= 1'b1;
      else if (nx == S_LOAD) start_pending <= 1'b0;

      if (nx == S_LOCKED && st != S_HOLD)                  lock_valid <= 1'b1;
      if (nx == S_STOP || nx == S_OFF || pair_changed || lost ||
          nx == S_LOAD || nx == S_OL_LOAD)                 lock_valid <= 1'b0;

      // decisions count from the divider's start; kept across TRACK/LOCKED/HOLD
      if (nx == S_TRACK || nx == S_LOCKED || nx == S_HOLD) begin
        if (!settled) settle <= settle + 4'd1;
      end else begin
        settle <= 4'd0;
      end

      // registered outputs from the next state (glitch-free)
      dco_en  <= !(nx == S_OFF || nx == S_LOAD || nx == S_OL_LOAD || nx == S_BSEARCH);
      mmd_rst <= !(nx == S_TRACK || nx == S_LOCKED || nx == S_HOLD || nx == S_OPEN);
      oe      <= (nx == S_LOCKED) || (nx == S_OPEN) ||
                 (nx == S_HOLD && lock_valid && !pair_changed && !lost);
    end
  end

  // datapath controls from the present state
  logic closed;
  assign closed      = (st == S_TRACK || st == S_LOCKED);
  assign load_codes  = (st == S_LOAD);
  // the band and F1 change at the edge OFF -> LOAD (or OL_LOAD): dco_en has been low for
  // the whole OFF cycle and stays low through LOAD, so no coarse code changes within a
  // cycle of the ring stopping or starting
  assign load_coarse = (st == S_OFF) && (nx == S_LOAD || nx == S_OL_LOAD);
  assign open_loop   = (st == S_OL_LOAD || st == S_OL_START || st == S_OPEN);
  assign div_run     = (st == S_TRACK || st == S_LOCKED || st == S_HOLD || st == S_OPEN);
  assign loop_upd    = closed && settled;
  assign hold        = (st == S_HOLD);
  assign lms_upd     = closed && settled && lms_en && mode == M_FRAC;
  assign lock_clear  = (st == S_LOAD || st == S_START || st == S_OFF || st == S_STOP ||
                        pair_changed);
  assign lock_en     = (closed || st == S_HOLD) && settled;
  assign lock_acq    = closed;
  assign sat_watch   = closed && settled;

  // gear: the register GEAR at a start from stored codes; a kick to GEAR_REACQ on a long run and
  // on leaving hold (only upwards: a kick never lowers the present gear)
  always_comb begin
    gear_load  = 1'b0;
    gear_start = gear_stored;
    if (st == S_START) begin
      gear_load  = 1'b1;
      gear_start = gear_stored;
    end else if ((closed && long_run) || (st == S_HOLD && nx != S_HOLD && nx != S_STOP)) begin
      gear_load  = (gear < GEAR_W'(GEAR_REACQ));
      gear_start = GEAR_W'(GEAR_REACQ);
    end
  end

endmodule
