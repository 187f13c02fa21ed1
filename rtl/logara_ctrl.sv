`timescale 1ns/1ps
// Logara control logic, top level: registers, sequencer, PI filter, DCO code map with
// sigma-delta, fractional accumulator, DTC code map, LMS gain trim and lock detector.
// Everything runs on clk_ref (50 MHz, rising edge; the DTC controls on the falling edge) with
// the asynchronous active-low reset rst_n. Not built: band search, F1 acquisition, near-rail
// re-acquisition, reference monitor and slip counter (lock_det's slip input is tied low).

module logara_ctrl #(
  parameter int          GEAR_W      = 3,
  parameter int          GEAR_DWELL  = 32,
  parameter int          GEAR_REACQ  = 1,
  parameter int          SETTLE      = 3,
  parameter logic [23:0] DRIFT_MAX   = 24'd512
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        late,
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
  logic        run, lms_en, cmd_start, pair_changed, band_written;
  logic [3:0]  n_int;
  logic [15:0] frac, integ_reg, gain_reg, kp, ki;
  logic [5:0]  band_reg;
  logic [2:0]  f1n;
  logic [7:0]  lock_w, lock_r, mu;
  logic [4:0]  k23;

  // sequencer controls
  logic load_codes, load_coarse, open_loop, div_run, loop_upd, hold, lms_upd;
  logic lock_clear, lock_en, lock_acq, gear_load, sat_watch;
  logic [GEAR_W-1:0] gear, gear_start;
  logic [2:0]        gear_stored;   // register GEAR: the gear at a start from stored codes
  logic [15:0]       dtc_offset;    // register DTC_OFFSET: phase-step offset, DTC LSBs

  // datapath (some nets are kept for debugging and the bench only)
  /* verilator lint_off UNUSEDSIGNAL */
  logic [23:0] w_up, w_dn, w, integ, w_max;
  logic [15:0] acc, acc_next, acc_j, g;
  logic        carry, long_run, lost;
  logic [5:0]  band, f2_count;
  logic [4:0]  f3_count;
  logic [7:0]  run_len;
  /* verilator lint_on UNUSEDSIGNAL */
  logic        frac_mode;

  regs u_regs (
    .clk(clk_ref), .rst_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .mode, .run, .lms_en, .cmd_start, .pair_changed, .n_int, .frac,
    .band(band_reg), .band_written, .f1n, .integ(integ_reg), .gain(gain_reg),
    .kp, .ki, .lock_w, .lock_r, .k23, .mu, .gear_stored, .dtc_offset,
    .locked, .state, .oe, .dco_en, .int_sat, .lock_lost(lost),
    .sat_tracking(sat_watch && int_sat), .dtc_code
  );

  // integer or fractional: the last closed-loop mode chosen (hold and open loop keep it)
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)              frac_mode <= 1'b1;
    else if (mode == 2'd0)   frac_mode <= 1'b0;
    else if (mode == 2'd1)   frac_mode <= 1'b1;
  end

  seq #(.GEAR_W(GEAR_W), .SETTLE(SETTLE), .GEAR_REACQ(GEAR_REACQ)) u_seq (
    .clk(clk_ref), .rst_n, .mode, .run, .lms_en, .cmd_start, .band_written, .pair_changed,
    .gear_stored(GEAR_W'(gear_stored)),
    .locked, .long_run, .lost, .gear,
    .state, .dco_en, .oe, .mmd_rst, .load_codes, .load_coarse, .open_loop, .div_run,
    .loop_upd, .hold, .lms_upd, .lock_clear, .lock_en, .lock_acq, .gear_load, .gear_start,
    .sat_watch
  );

  pi_filter #(.GEAR_W(GEAR_W), .GEAR_DWELL(GEAR_DWELL)) u_pi (
    .clk(clk_ref), .rst_n,
    .force_en(load_codes || open_loop), .w_force({integ_reg, 8'd0}),
    .freeze(hold), .upd(loop_upd), .late, .kp, .ki, .w_max,
    .gear_load, .gear_start,
    .w_up, .w_dn, .w, .integ, .sat(int_sat), .gear
  );

  dco_map u_dco (
    .clk(clk_ref), .rst_n, .w_up, .w_dn, .late, .w_frac(w[7:0]), .k23,
    .load_coarse, .f1_live(open_loop), .band_in(band_reg), .f1n_in(f1n),
    .w_max, .band, .cdis, .s1, .s2, .f1, .f2, .f3, .f2_count, .f3_count
  );

  frac_acc u_acc (
    .clk(clk_ref), .rst_n, .run(div_run), .frac_mode, .n_int, .frac,
    .acc, .acc_next, .carry, .p
  );

  dtc_map u_dtc (
    .clk(clk_ref), .rst_n, .en(frac_mode && div_run), .g, .acc_next, .offset(dtc_offset),
    .code(dtc_code), .dsel1, .dsel2, .dcap
  );

  lms #(.GEAR_W(GEAR_W)) u_lms (
    .clk(clk_ref), .rst_n, .load(load_codes), .g_load(gain_reg), .shift(div_run),
    .upd(lms_upd), .late, .acc, .mu, .gear, .g, .acc_j
  );

  lock_det #(.DRIFT_MAX(DRIFT_MAX)) u_lock (
    .clk(clk_ref), .rst_n, .clear(lock_clear), .en(lock_en), .acq_en(lock_acq), .late,
    .integ, .sat(int_sat), .slip(1'b0), .win(lock_w), .rmax(lock_r),
    .locked, .long_run, .lost, .run_len
  );

  assign w_word  = w;
  assign g_gain  = g;
  assign acc_res = acc;

endmodule
