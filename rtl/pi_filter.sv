`timescale 1ns/1ps
// Logara proportional-integral loop filter, one bang-bang decision a reference cycle, on Q16.8
// words in F3 LSBs: late = 1 lowers the integral by ki << gear and the word W by kp << gear
// more, since every code bit set lengthens the period. The integral stops at its rails (`sat`
// flags it) and the gear halves every GEAR_DWELL decisions. In acquisition i_shift moves the
// integral by whole F3 LSBs in the same cycle (an F1 step, a counted slip); p_only holds the
// integral and the gear while the proportional path slews the phase. `late` is retimed on the
// reference's falling edge, so it reaches this filter only 10 ns before the rising edge; both
// next words are computed from registers and `late` only selects.

module pi_filter #(
  parameter int GEAR_W     = 3,
  parameter int GEAR_DWELL = 32
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              force_en,
  input  logic [23:0]       w_force,
  input  logic              freeze,
  input  logic              upd,
  input  logic              p_only,   // proportional path alone: the integral stays
  input  logic signed [11:0] i_shift, // F3 LSBs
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
  output logic [GEAR_W-1:0] gear
);

  localparam int SW = 27;  // signed width of the sums: 24-bit word + gains up to 2^23
  localparam int DW = (GEAR_DWELL > 1) ? $clog2(GEAR_DWELL) : 1;

  logic signed [SW-1:0] kp_e, ki_e, i_s, wmax_s, sh_e;
  logic signed [SW-1:0] i_up_raw, i_dn_raw, w_up_raw, w_dn_raw;
  logic [23:0] i_up, i_dn, w_up_c, w_dn_c, w_force_c, i_keep;
  logic [DW-1:0] dwell;

  function automatic logic [23:0] clamp(input logic signed [SW-1:0] v,
                                        input logic signed [SW-1:0] hi);
    if (v < 0)       clamp = 24'd0;
    else if (v > hi) clamp = hi[23:0];
    else             clamp = v[23:0];
  endfunction

  always_comb begin
    kp_e   = SW'(signed'({1'b0, kp})) <<< gear;
    ki_e   = p_only ? '0 : (SW'(signed'({1'b0, ki})) <<< gear);
    sh_e   = SW'(i_shift) <<< 8;
    i_s    = SW'(signed'({1'b0, integ})) + sh_e;
    wmax_s = SW'(signed'({1'b0, w_max}));
    i_up_raw = i_s + ki_e;
    i_dn_raw = i_s - ki_e;
    i_up = clamp(i_up_raw, wmax_s);
    i_dn = clamp(i_dn_raw, wmax_s);
    w_up_raw = SW'(signed'({1'b0, i_up})) + kp_e;
    w_dn_raw = SW'(signed'({1'b0, i_dn})) - kp_e;
    w_up_c = clamp(w_up_raw, wmax_s);
    w_dn_c = clamp(w_dn_raw, wmax_s);
    w_force_c = (w_force > w_max) ? w_max : w_force;
    i_keep    = (integ > w_max) ? w_max : integ;

    // force, then freeze, then a decision
    if (force_en) begin
      w_up = w_force_c; w_dn = w_force_c;
    end else if (freeze) begin
      w_up = i_keep;    w_dn = i_keep;
    end else if (upd) begin
      w_up = w_up_c;    w_dn = w_dn_c;
    end else begin
      w_up = w;         w_dn = w;
    end
  end

  assign sat = (integ == 24'd0) || (integ >= w_max);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ <= 24'd0;
      w     <= 24'd0;
      gear  <= '0;
      dwell <= '0;
    end else begin
      w <= late ? w_dn : w_up;
      if (force_en)  integ <= w_force_c;
      else if (!freeze && upd) integ <= late ? i_dn : i_up;

      if (gear_load) begin
        gear  <= gear_start;
        dwell <= '0;
      end else if (upd && !force_en && !freeze && !p_only && gear != '0) begin
        if (dwell == DW'(GEAR_DWELL - 1)) begin
          gear  <= gear - 1'b1;
          dwell <= '0;
        end else begin
          dwell <= dwell + 1'b1;
        end
      end
    end
  end

endmodule
