`timescale 1ns/1ps
// Logara proportional-integral loop filter, one bang-bang decision a reference cycle, on Q16.8
// words in F3 LSBs: late = 1 lowers the integral by ki << gear and the word W by (kp + ki) <<
// gear, since every code bit set lengthens the period; the proportional step rides on the
// integral before its clamp. Without a decision W is the integral. The integral stops at its
// rails (`sat` flags it) and the gear halves every GEAR_DWELL decisions; a gear kick acts a
// cycle after it is given. An integral shift (an
// F1 step, a counted slip) is registered twice, given only when the next cycle decides; it
// moves the integral and W at the decision after. The gains at the gear are registered, so every sum is
// three or four registered words and `late` only selects. The integer parts of both candidate
// words go to dco_map in carry-save form, registered from the next integral, shift and gain;
// with their rail flags and the word P without a decision, dco_map splits them itself.

module pi_filter #(
  parameter int GEAR_W     = 3,
  parameter int GEAR_DWELL = 32
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              force_en,
  input  logic [23:0]       w_force,
  input  logic              force_nx,   // force_en and w_force at the next edge
  input  logic [23:0]       w_force_nx,
  input  logic              freeze,
  input  logic              upd,
  input  logic              p_only,   // proportional path alone: the integral stays
  input  logic signed [11:0] i_shift, // F3 LSBs, applied two cycles on
  input  logic              shift_ok, // the next cycle decides
  input  logic              late,
  input  logic [15:0]       kp,
  input  logic [15:0]       ki,
  input  logic [23:0]       w_max,
  input  logic              gear_load,
  input  logic [GEAR_W-1:0] gear_start,
  output logic [23:0]       w_up,     // next W when late = 0
  output logic [23:0]       w_dn,     // next W when late = 1
  output logic [23:0]       w,        // applied word (registered)
  output logic [23:0]       integ,    // integral (registered)
  output logic              sat,
  output logic [GEAR_W-1:0] gear,
  // candidate words I + S + K (late = 0) and I + S - K (late = 1): integer parts as sum and
  // carry vectors (the carry vector holds the fraction's carry in bit 0); P without a decision
  output logic [11:0]       xs_up,
  output logic [11:0]       xc_up,
  output logic [11:0]       xs_dn,
  output logic [11:0]       xc_dn,
  output logic [23:0]       p_op,
  output logic              hi_up,    // the candidate is beyond w_max
  output logic              lo_up,    // below 0
  output logic              hi_dn,
  output logic              lo_dn,
  output logic              hi_p,
  output logic              decide    // a decision this cycle: the candidates, else P
);
  import logara_arith::*;

  localparam int DW = (GEAR_DWELL > 1) ? $clog2(GEAR_DWELL) : 1;

  logic [DW-1:0]     dwell;
  logic [GEAR_W-1:0] gear_nx, gear_kick;
  logic              kick;
  logic              gear_down;
  logic [26:0]       ki_g, kp_g, kpi_g;          // gains at the present gear
  logic signed [11:0] shift_a, shift_q;          // shift two cycles on, and at this decision

  // next gear
  assign gear_down = upd && !force_en && !freeze && !p_only && gear != '0 &&
                     dwell == DW'(GEAR_DWELL - 1);
  always_comb begin
    if (kick)           gear_nx = gear_kick;
    else if (gear_down) gear_nx = gear - 1'b1;
    else                gear_nx = gear;
  end

  // operands, 28-bit two's complement
  logic [27:0] i_e, s_e, ki_e, kw_e, wmax_e, nwmax_e;
  logic [27:0] iu_raw, id_raw, wu_raw, wd_raw, iu_top, id_top, wu_top, wd_top;
  logic        iu_hi, id_hi, wu_hi, wd_hi;
  logic [23:0] i_up, i_dn, w_up_c, w_dn_c, w_force_c, i_keep;

  assign decide  = upd && !force_en && !freeze;
  assign i_e     = {4'd0, integ};
  assign s_e     = {{8{shift_q[11]}}, shift_q, 8'd0};
  assign ki_e    = p_only ? 28'd0 : {1'b0, ki_g};
  assign kw_e    = {1'b0, p_only ? kp_g : kpi_g};
  assign wmax_e  = {4'd0, w_max};
  assign nwmax_e = ~wmax_e;

  assign iu_raw = sum3(i_e, s_e, ki_e, 1'b0, 1'b0);
  assign id_raw = sum3(i_e, s_e, ~ki_e, 1'b0, 1'b1);
  assign wu_raw = sum3(i_e, s_e, kw_e, 1'b0, 1'b0);
  assign wd_raw = sum3(i_e, s_e, ~kw_e, 1'b0, 1'b1);
  // beyond w_max: v - w_max - 1 >= 0
  assign iu_top = sum4(i_e, s_e, ki_e, nwmax_e, 1'b0, 1'b0, 1'b0);
  assign id_top = sum4(i_e, s_e, ~ki_e, nwmax_e, 1'b0, 1'b0, 1'b1);
  assign wu_top = sum4(i_e, s_e, kw_e, nwmax_e, 1'b0, 1'b0, 1'b0);
  assign wd_top = sum4(i_e, s_e, ~kw_e, nwmax_e, 1'b0, 1'b0, 1'b1);

  always_comb begin
    iu_hi  = !iu_top[27];
    id_hi  = !id_top[27];
    wu_hi  = !wu_top[27];
    wd_hi  = !wd_top[27];
    i_up   = iu_raw[27] ? 24'd0 : (iu_hi ? w_max : iu_raw[23:0]);
    i_dn   = id_raw[27] ? 24'd0 : (id_hi ? w_max : id_raw[23:0]);
    w_up_c = wu_raw[27] ? 24'd0 : (wu_hi ? w_max : wu_raw[23:0]);
    w_dn_c = wd_raw[27] ? 24'd0 : (wd_hi ? w_max : wd_raw[23:0]);
    w_force_c = (w_force > w_max) ? w_max : w_force;
    i_keep    = (integ > w_max) ? w_max : integ;

    // force, then a decision, else the integral
    if (force_en) begin
      w_up = w_force_c; w_dn = w_force_c;
    end else if (decide) begin
      w_up = w_up_c;    w_dn = w_dn_c;
    end else begin
      w_up = i_keep;    w_dn = i_keep;
    end
  end

  // the next cycle's integral and gain: the carry-save form of its candidates
  logic [23:0] integ_nx;
  logic [26:0] kw_nx;
  logic [11:0] xs_up_nx, xc_up_nx, xs_dn_nx, xc_dn_nx;
  logic        cf_up_nx, cf_dn_nx;
  always_comb begin
    integ_nx = integ;
    if (force_en)            integ_nx = w_force_c;
    else if (!freeze && upd) integ_nx = late ? i_dn : i_up;
    kw_nx = p_only ? 27'({11'd0, kp} << gear_nx) : 27'(({11'd0, kp} + {11'd0, ki}) << gear_nx);
    xs_up_nx = integ_nx[19:8] ^ shift_a ^ kw_nx[19:8];
    xc_up_nx = {(integ_nx[18:8] & shift_a[10:0]) | (integ_nx[18:8] & kw_nx[18:8]) |
                (shift_a[10:0] & kw_nx[18:8]), cf_up_nx};
    xs_dn_nx = integ_nx[19:8] ^ shift_a ^ ~kw_nx[19:8];
    xc_dn_nx = {(integ_nx[18:8] & shift_a[10:0]) | (integ_nx[18:8] & ~kw_nx[18:8]) |
                (shift_a[10:0] & ~kw_nx[18:8]), cf_dn_nx};
  end
  assign cf_up_nx = carry8(integ_nx[7:0], kw_nx[7:0], 1'b0);
  assign cf_dn_nx = carry8(integ_nx[7:0], ~kw_nx[7:0], 1'b1);

  // P a cycle ahead: the forced word, or the integral
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) p_op <= 24'd0;
    else        p_op <= force_nx ? w_force_nx : integ_nx;
  end
  assign hi_up = wu_hi;
  assign hi_dn = wd_hi;
  assign lo_up = wu_raw[27];
  assign lo_dn = wd_raw[27];
  assign hi_p  = force_en ? (w_force > w_max) : (integ > w_max);

  assign sat = (integ == 24'd0) || (integ >= w_max);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ   <= 24'd0;
      w       <= 24'd0;
      gear    <= '0;
      dwell   <= '0;
      shift_a <= 12'sd0;
      shift_q <= 12'sd0;
      xs_up <= 12'd0; xc_up <= 12'd0; xs_dn <= 12'd0; xc_dn <= 12'd0;
      kick    <= 1'b0;
      gear_kick <= '0;
      ki_g    <= 27'd0;
      kp_g    <= 27'd0;
      kpi_g   <= 27'd0;
    end else begin
      w <= late ? w_dn : w_up;
      integ <= integ_nx;
      shift_a <= shift_ok ? i_shift : 12'sd0;
      shift_q <= shift_a;
      xs_up <= xs_up_nx; xc_up <= xc_up_nx;
      xs_dn <= xs_dn_nx; xc_dn <= xc_dn_nx;
      kick      <= gear_load;
      gear_kick <= gear_start;

      gear  <= gear_nx;
      ki_g  <= 27'({11'd0, ki} << gear_nx);
      kp_g  <= 27'({11'd0, kp} << gear_nx);
      kpi_g <= 27'(({11'd0, kp} + {11'd0, ki}) << gear_nx);   // kw_nx when p_only = 0
      if (kick)
        dwell <= '0;
      else if (upd && !force_en && !freeze && !p_only && gear != '0)
        dwell <= (dwell == DW'(GEAR_DWELL - 1)) ? '0 : dwell + 1'b1;
    end
  end

endmodule
