`timescale 1ns/1ps
// Logara converter gain carried from the calibration pattern's period to the ratio's:
// g_out = g * (1 - delta / (2^16 * (N_int + alpha))), delta being FRAC less the calibration
// FRAC, and the integral's shift for the new period, w_out = -delta * 0.82 / (N_int + alpha)^2
// F3 LSBs (0.82: the F3 LSB as 0.37 ps of period, 0.31 to 0.45 over the corners). Serial
// multiplies by tables on N_int and FRAC's top two bits take 30 cycles from start to done.

module gain_scale
  import logara_arith::*;
(
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic [15:0]        g,
  input  logic signed [12:0] delta,
  input  logic [3:0]         n_int,
  input  logic [1:0]         frac_hi,
  output logic               busy,
  output logic               done,       // one cycle, g_out valid from here
  output logic [15:0]        g_out,
  output logic signed [11:0] w_out
);

  // 2^16 / (N_int + (frac_hi + 0.5) / 4)
  function automatic logic [12:0] inv(input logic [3:0] n, input logic [1:0] j);
    case ({n[1:0], j})
      4'b0000: inv = 13'd8066;  4'b0001: inv = 13'd7825;  4'b0010: inv = 13'd7598;  4'b0011: inv = 13'd7384;
      4'b0100: inv = 13'd7182;  4'b0101: inv = 13'd6991;  4'b0110: inv = 13'd6809;  4'b0111: inv = 13'd6637;
      4'b1000: inv = 13'd6473;  4'b1001: inv = 13'd6317;  4'b1010: inv = 13'd6168;  4'b1011: inv = 13'd6026;
      default: inv = (j == 2'd0) ? 13'd5891 : (j == 2'd1) ? 13'd5761 : (j == 2'd2) ? 13'd5638 : 13'd5519;
    endcase
  endfunction

  // 2^16 * 0.82 / (N_int + (frac_hi + 0.5) / 4)^2
  function automatic logic [9:0] inv2(input logic [3:0] n, input logic [1:0] j);
    case ({n[1:0], j})
      4'b0000: inv2 = 10'd814;  4'b0001: inv2 = 10'd766;  4'b0010: inv2 = 10'd722;  4'b0011: inv2 = 10'd682;
      4'b0100: inv2 = 10'd645;  4'b0101: inv2 = 10'd611;  4'b0110: inv2 = 10'd580;  4'b0111: inv2 = 10'd551;
      4'b1000: inv2 = 10'd524;  4'b1001: inv2 = 10'd499;  4'b1010: inv2 = 10'd476;  4'b1011: inv2 = 10'd454;
      default: inv2 = (j == 2'd0) ? 10'd434 : (j == 2'd1) ? 10'd415 : (j == 2'd2) ? 10'd398 : 10'd381;
    endcase
  endfunction

  logic [4:0]  step;          // 1..12: m, 13..28: the product, 29: g_out
  logic [11:0] d_abs;         // |delta|, shifted out from the top
  logic        neg;
  logic [12:0] k;
  logic [9:0]  k2;
  logic [21:0] m2;            // |delta| * k2
  logic [15:0] g_s, g_sh;     // g as taken; g shifted out from the bottom
  logic [24:0] m;             // |delta| * k
  logic [25:0] acc;           // g * m >> 16, built from g's low bit up
  logic [27:0] m_nx, m2_nx, acc_sum, g_nx;
  logic [5:0]  w_mag;
  logic [9:0]  corr;

  assign m_nx    = add28({3'd0, m[23:0], 1'b0}, d_abs[11] ? {15'd0, k} : 28'd0, 1'b0);
  assign m2_nx   = add28({5'd0, m2[21:0], 1'b0}, d_abs[11] ? {18'd0, k2} : 28'd0, 1'b0);
  assign w_mag   = m2[21:16] + {5'd0, m2[15]};
  assign acc_sum = add28({2'd0, acc}, g_sh[0] ? {3'd0, m} : 28'd0, 1'b0);
  assign corr    = {1'b0, acc[24:16]} + {9'd0, acc[15]};
  assign g_nx    = add28({12'd0, g_s}, neg ? {18'd0, corr} : ~{18'd0, corr}, !neg);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= 5'd0; busy <= 1'b0; done <= 1'b0; d_abs <= 11'd0; neg <= 1'b0; k <= 13'd0;
      g_s <= 16'd0; g_sh <= 16'd0; m <= 25'd0; acc <= 26'd0; g_out <= 16'd0;
      k2 <= 10'd0; m2 <= 22'd0; w_out <= 12'sd0;
    end else begin
      done <= 1'b0;
      if (start && !busy) begin
        busy  <= 1'b1;
        step  <= 5'd1;
        neg   <= delta[12];
        d_abs <= delta[12] ? 12'(-delta) : delta[11:0];
        k     <= inv(n_int, frac_hi);
        k2    <= inv2(n_int, frac_hi);
        m2    <= 22'd0;
        g_s   <= g;
        g_sh  <= g;
        m     <= 25'd0;
        acc   <= 26'd0;
      end else if (busy) begin
        step <= step + 5'd1;
        if (step <= 5'd12) begin
          m     <= m_nx[24:0];
          m2    <= m2_nx[21:0];
          d_abs <= d_abs << 1;
        end else if (step <= 5'd28) begin
          acc  <= acc_sum[26:1];
          g_sh <= g_sh >> 1;
        end else begin
          g_out <= (neg && g_nx[16]) ? 16'hFFFF : g_nx[15:0];
          w_out <= neg ? signed'({6'd0, w_mag}) : -signed'({6'd0, w_mag});
          busy  <= 1'b0;
          done  <= 1'b1;
        end
      end
    end
  end

endmodule
