`timescale 1ns/1ps
// Logara fractional accumulator: 16 bits, first order, its carry adds one to the divide ratio.
// The divider applies a ratio written at R_k to cycle k+1, so p carries the next cycle's carry
// (known a cycle early, alpha being constant) while the DTC cancels acc_k on cycle k.
// A held divider or integer mode clears the residue; a committed ratio change in fractional
// mode keeps it, so the DTC delay does not step.

module frac_acc (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        frac_mode,    // 0: integer mode, alpha = 0
  input  logic [3:0]  n_int,
  input  logic [15:0] frac,
  output logic [15:0] acc,          // acc_k during cycle k
  output logic [15:0] acc_next,     // the value acc takes at the next edge
  output logic [15:0] acc_ahead,    // acc_next from a register, for the DTC
  output logic        carry,
  output logic [2:0]  p
);

  logic [16:0] sum, sum_ahead;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [3:0]  n_sum;      // N_int + carry - 8: 0..4 for valid pairs (bit 3 unused)
  /* verilator lint_on UNUSEDSIGNAL */

  assign sum      = {1'b0, acc} + {1'b0, (frac_mode ? frac : 16'd0)};
  assign acc_next = (run && frac_mode) ? sum[15:0] : 16'd0;
  // the carry of the cycle after: acc_k + alpha, with acc_k the value taken at this edge
  assign sum_ahead = {1'b0, sum[15:0]} + {1'b0, (frac_mode ? frac : 16'd0)};
  assign n_sum    = n_int + {3'd0, sum_ahead[16]} - 4'd8;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc   <= 16'd0;
      carry <= 1'b0;
      p     <= 3'd1;
    end else if (run) begin
      acc   <= frac_mode ? sum[15:0] : 16'd0;
      carry <= sum[16];
      p     <= n_sum[2:0];
    end else begin
      acc   <= 16'd0;
      carry <= 1'b0;
      p     <= n_int[2:0];      // N_int - 8 for N_int 8..12
    end
  end

  // acc_next a cycle early, from this cycle's alpha. It equals acc_next whenever the next
  // cycle runs in fractional mode, except in the cycle after a commit that changes alpha: it
  // then holds acc_k with the old alpha, the one p applied to cycle k
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                 acc_ahead <= 16'd0;
    else if (run && frac_mode)  acc_ahead <= sum_ahead[15:0];
    else                        acc_ahead <= frac;
  end

endmodule
