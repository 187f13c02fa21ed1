`timescale 1ns/1ps
// Logara register block: the register port on clk_ref and the loop's settings.
// Writes are sampled at the rising edge and reads are combinational from the address. CTRL's
// read page bit selects the live values on page 1. The register map is in "Logara: the design
// as built", section Registers. N_INT and FRAC are checked only as a pair at commit: an
// invalid pair refuses the whole commit and sets err_pair. A CTRL write that moves between
// integer and fractional mode is a commit too.

module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

  // settings
  output logic [1:0]  mode,
  output logic        frac_mode,      // active: the last closed-loop mode (hold, open keep it)
  output logic        run,
  output logic        lms_en,
  output logic        cmd_start,      // one-cycle pulse, the cycle after the write
  output logic        cmd_measure,    // one-cycle pulse: open-loop count
  output logic        pair_changed,   // one-cycle pulse: a commit changed the pair or mode
  output logic [3:0]  n_int,          // active pair
  output logic [15:0] frac,
  output logic [5:0]  band,
  output logic        band_written,   // one-cycle pulse, the cycle after a band write
  output logic [2:0]  f1n,
  output logic [15:0] integ,
  output logic [15:0] gain,
  output logic [15:0] kp,
  output logic [15:0] ki,
  output logic [7:0]  lock_w,
  output logic [7:0]  lock_r,
  output logic [4:0]  k23,
  output logic [7:0]  mu,
  output logic [2:0]  gear_stored,
  output logic [15:0] dtc_offset,

  // status in
  input  logic        locked,
  input  logic [3:0]  state,
  input  logic        oe,
  input  logic        dco_en,
  input  logic        int_sat,
  input  logic        lock_lost,      // one-cycle pulse
  input  logic        sat_tracking,   // integral at a rail while tracking
  input  logic [11:0] dtc_code,
  input  logic        ref_lost,       // reference monitor, synchronised
  input  logic        slip,           // one-cycle pulse
  input  logic        cal_fail,       // one-cycle pulse with its cause
  input  logic [2:0]  cal_cause,
  // page 1 (live values)
  input  logic [5:0]  band_cur,
  input  logic [2:0]  f1_cur,
  input  logic [15:0] integ_cur,
  input  logic [15:0] g_cur,
  input  logic [9:0]  count_cur,
  input  logic [9:0]  k1_cur
);

  // addresses; 14 reads DTC_CODE and writes DTC_OFFSET
  localparam logic [3:0] A_CTRL = 4'd0, A_NINT = 4'd1, A_FRAC = 4'd2, A_BAND = 4'd3,
                         A_F1 = 4'd4, A_INTEG = 4'd5, A_GAIN = 4'd6, A_KP = 4'd7,
                         A_KI = 4'd8, A_LOCKW = 4'd9, A_LOCKR = 4'd10, A_K23 = 4'd11,
                         A_MU = 4'd12, A_STATUS = 4'd13, A_DTC = 4'd14, A_GEAR = 4'd15;

  logic [3:0]  n_int_sh;
  logic [15:0] frac_sh;
  logic        err_pair, err_range, lost_seen, sat_seen, ref_seen, slip_seen, err_cal;
  logic [2:0]  cause;
  logic        rdpage;

  // err_cal causes, read on page 1 at address 15, bits [2:0]; band search and seq raise them
  /* verilator lint_off UNUSEDPARAM */
  localparam logic [2:0] C_NONE  = 3'd0,
                         C_BAND  = 3'd1,    // target outside every band
                         C_COUNT = 3'd2,    // no count from the ring
                         C_LMS   = 3'd3,    // LMS gain at a rail
                         C_RAIL  = 3'd4;    // integral at a rail with F1 at its end for 64
                                            // decisions, again after a second band search
  /* verilator lint_on UNUSEDPARAM */

  logic wr_ctrl, wr_status, commit_ok, mode_flip;
  assign wr_ctrl   = reg_we && reg_addr == A_CTRL;
  assign wr_status = reg_we && reg_addr == A_STATUS;

  // pair check at commit: N_INT 8..12, 12 only with FRAC 0
  logic pair_ok;
  assign pair_ok = (n_int_sh >= 4'd8) && (n_int_sh <= 4'd12)
                   && ((n_int_sh != 4'd12) || (frac_sh == 16'd0));
  assign commit_ok = wr_ctrl && reg_wdata[3] && pair_ok;

  // integer <-> fractional: the ratio and the DTC code change
  assign mode_flip = wr_ctrl && ((reg_wdata[1:0] == 2'd0 && frac_mode) ||
                                 (reg_wdata[1:0] == 2'd1 && !frac_mode));

  // range checks, refused writes
  logic range_bad;
  always_comb begin
    range_bad = 1'b0;
    if (reg_we) begin
      case (reg_addr)
        A_BAND:  range_bad = reg_wdata[5:0] > 6'd47 || reg_wdata[15:6] != '0;
        A_F1:    range_bad = reg_wdata[15:0] > 16'd4;
        A_LOCKW: range_bad = reg_wdata[7:0] == 8'd0;
        A_LOCKR: range_bad = reg_wdata[7:0] == 8'd0;
        A_K23:   range_bad = reg_wdata[15:0] == 16'd0 || reg_wdata[15:0] > 16'd16;
        A_KP:    range_bad = reg_wdata == 16'd0 || reg_wdata > 16'd4095;
        A_KI:    range_bad = reg_wdata > 16'd1023;
        A_MU:    range_bad = reg_wdata > 16'd255;
        A_GEAR:  range_bad = reg_wdata > 16'd7;
        default: range_bad = 1'b0;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode <= 2'd1; frac_mode <= 1'b1; run <= 1'b0; lms_en <= 1'b0;
      cmd_start <= 1'b0; cmd_measure <= 1'b0; pair_changed <= 1'b0; band_written <= 1'b0;
      rdpage <= 1'b0;
      n_int_sh <= 4'd9; frac_sh <= 16'd24576;
      n_int <= 4'd9; frac <= 16'd24576;
      band <= 6'd24; f1n <= 3'd2; integ <= 16'd136; gain <= 16'd16000;
      kp <= 16'd118; ki <= 16'd7; lock_w <= 8'd32; lock_r <= 8'd16;
      k23 <= 5'd8; mu <= 8'd2; gear_stored <= 3'd0; dtc_offset <= 16'd0;
      err_pair <= 1'b0; err_range <= 1'b0; lost_seen <= 1'b0; sat_seen <= 1'b0;
      ref_seen <= 1'b0; slip_seen <= 1'b0; err_cal <= 1'b0; cause <= C_NONE;
    end else begin
      cmd_start    <= wr_ctrl && reg_wdata[2];
      cmd_measure  <= wr_ctrl && reg_wdata[6];
      pair_changed <= mode_flip ||
                      (commit_ok && ((n_int != n_int_sh) || (frac != frac_sh)));
      band_written <= 1'b0;

      if (wr_ctrl) begin
        mode   <= reg_wdata[1:0];
        run    <= reg_wdata[4];
        lms_en <= reg_wdata[5];
        rdpage <= reg_wdata[7];
        if (mode_flip) frac_mode <= reg_wdata[0];
        if (commit_ok) begin
          n_int <= n_int_sh;
          frac  <= frac_sh;
        end   // an invalid pair is refused: the active pair is kept, err_pair set below
      end

      if (reg_we && !range_bad) begin
        case (reg_addr)
          A_NINT:  n_int_sh <= reg_wdata[3:0];
          A_FRAC:  frac_sh  <= reg_wdata;
          A_BAND:  begin band <= reg_wdata[5:0]; band_written <= 1'b1; end
          A_F1:    f1n   <= reg_wdata[2:0];
          A_INTEG: integ <= reg_wdata;
          A_GAIN:  gain  <= reg_wdata;
          A_KP:    kp    <= reg_wdata;
          A_KI:    ki    <= reg_wdata;
          A_LOCKW: lock_w <= reg_wdata[7:0];
          A_LOCKR: lock_r <= reg_wdata[7:0];
          A_K23:   k23   <= reg_wdata[4:0];
          A_MU:    mu    <= reg_wdata[7:0];
          A_DTC:   dtc_offset <= reg_wdata;
          A_GEAR:  gear_stored <= reg_wdata[2:0];
          default: ;
        endcase
      end

      // sticky status: write one to clear, a new event wins
      if (wr_status) begin
        if (reg_wdata[8])  err_pair  <= 1'b0;
        if (reg_wdata[9])  err_range <= 1'b0;
        if (reg_wdata[10]) lost_seen <= 1'b0;
        if (reg_wdata[11]) sat_seen  <= 1'b0;
        if (reg_wdata[13]) ref_seen  <= 1'b0;
        if (reg_wdata[14]) slip_seen <= 1'b0;
        if (reg_wdata[15]) begin err_cal <= 1'b0; cause <= C_NONE; end
      end
      if (wr_ctrl && reg_wdata[3] && !pair_ok) err_pair <= 1'b1;
      if (range_bad)    err_range <= 1'b1;
      if (lock_lost)    lost_seen <= 1'b1;
      if (sat_tracking) sat_seen  <= 1'b1;
      if (ref_lost)     ref_seen  <= 1'b1;
      if (slip)         slip_seen <= 1'b1;
      if (cal_fail) begin err_cal <= 1'b1; cause <= cal_cause; end
    end
  end

  always_comb begin
    case (reg_addr)
      A_CTRL:   reg_rdata = {8'd0, rdpage, 1'b0, lms_en, run, 2'b00, mode};
      A_NINT:   reg_rdata = {12'd0, n_int_sh};
      A_FRAC:   reg_rdata = frac_sh;
      A_BAND:   reg_rdata = {10'd0, band};
      A_F1:     reg_rdata = {13'd0, f1n};
      A_INTEG:  reg_rdata = integ;
      A_GAIN:   reg_rdata = gain;
      A_KP:     reg_rdata = kp;
      A_KI:     reg_rdata = ki;
      A_LOCKW:  reg_rdata = {8'd0, lock_w};
      A_LOCKR:  reg_rdata = {8'd0, lock_r};
      A_K23:    reg_rdata = {11'd0, k23};
      A_MU:     reg_rdata = {8'd0, mu};
      A_STATUS: reg_rdata = {err_cal, slip_seen, ref_seen, ref_lost, sat_seen, lost_seen,
                             err_range, err_pair, int_sat, dco_en, oe, state, locked};
      A_DTC:    reg_rdata = {4'd0, dtc_code};
      A_GEAR:   reg_rdata = {13'd0, gear_stored};
      default:  reg_rdata = 16'd0;
    endcase
    // page 1: live values
    if (rdpage) begin
      case (reg_addr)
        A_BAND:  reg_rdata = {10'd0, band_cur};
        A_F1:    reg_rdata = {13'd0, f1_cur};
        A_INTEG: reg_rdata = integ_cur;
        A_GAIN:  reg_rdata = g_cur;
        A_KP:    reg_rdata = {6'd0, count_cur};
        A_K23:   reg_rdata = {6'd0, k1_cur};
        A_GEAR:  reg_rdata = {13'd0, cause};
        default: ;
      endcase
    end
  end

endmodule
