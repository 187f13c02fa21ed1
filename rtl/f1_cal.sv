`timescale 1ns/1ps
// Logara F1 step measurement: K1, the F1 step in F3 LSBs that shifts the integral at an F1 step.
// K1 is K12 * K23 until measured. An F1 step taken in acquisition entered from lock records the
// integral before it; when that acquisition ends, the integral's move since is the true step,
// clamped to half K12 * K23 .. the top of the range less a rail zone. A changed K23 forgets it.

module f1_cal #(
  parameter int K12         = 18,     // nominal F1 step in F2 steps
  parameter int MEASURE_MAX = 1023    // decisions a measurement may take
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  k23,
  input  logic [15:0] range_top,      // top of the F2:F3 range, F3 LSBs
  input  logic [15:0] rail_zone,      // width of a near-rail zone, F3 LSBs
  input  logic        f1_up,
  input  logic        f1_dn,
  input  logic        measurable,     // an F1 step now starts from a settled integral
  input  logic        acq,            // in ACQ
  input  logic        acq_done,       // ACQ ends into TRACK or LOCKED
  input  logic        pair_changed,
  input  logic        loop_upd,
  input  logic [15:0] integ,          // integral, integer part
  output logic [9:0]  k1,
  output logic [9:0]  k1_nx,          // K1 after this edge
  output logic        measured,       // K1 is a measured value
  output logic        measuring,
  output logic        step_was_up     // direction of the step being measured
);

  localparam int CW = $clog2(MEASURE_MAX + 1);

  logic [9:0]  nominal, k1_min, k1_max, k1_value;
  logic [4:0]  k23_q;
  logic [15:0] integ_start;
  logic [CW-1:0] count;
  logic signed [17:0] move;

  // K12 * K23 and the clamp's top, registered (K23 and the range change with the ring stopped)
  always_ff @(posedge clk) begin
    nominal <= 10'(K12) * {5'd0, k23};
    k1_max  <= 10'(range_top - rail_zone);
  end
  assign k1_min  = nominal >> 1;

  logic [9:0] k1_meas;
  always_comb begin
    if (move < 18'(signed'({8'd0, k1_min})))      k1_meas = k1_min;
    else if (move > 18'(signed'({8'd0, k1_max}))) k1_meas = k1_max;
    else                                          k1_meas = move[9:0];
    if (k23 != k23_q)                k1_nx = 10'(K12) * {5'd0, k23};
    else if (measuring && acq_done)  k1_nx = k1_meas;
    else if (measured)               k1_nx = k1_value;
    else                             k1_nx = 10'(K12) * {5'd0, k23};
  end
  assign k1      = measured ? k1_value : nominal;

  // integral's move since the step, in the step's direction
  assign move = step_was_up ? 18'(signed'({2'b0, integ_start})) - 18'(signed'({2'b0, integ}))
                            : 18'(signed'({2'b0, integ})) - 18'(signed'({2'b0, integ_start}));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      measured <= 1'b0; k1_value <= 10'd0; k23_q <= 5'd0;
      measuring <= 1'b0; step_was_up <= 1'b0; integ_start <= 16'd0; count <= '0;
    end else begin
      k23_q <= k23;
      if (k23 != k23_q) begin
        measured  <= 1'b0;
        measuring <= 1'b0;
      end else if (measuring && acq_done) begin
        // measured step, clamped
        k1_value  <= k1_meas;
        measured  <= 1'b1;
        measuring <= 1'b0;
      end else if (f1_up || f1_dn) begin
        measuring   <= measurable;
        step_was_up <= f1_up;
        integ_start <= integ;
        count       <= '0;
      end else if (!acq || pair_changed || count == CW'(MEASURE_MAX)) begin
        measuring <= 1'b0;
      end else if (measuring && loop_upd) begin
        count <= count + 1'b1;
      end
    end
  end

endmodule
