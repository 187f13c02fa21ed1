`timescale 1ns/1ps
// Logara reference monitor, clocked by the divider's output fdiv. Each divider edge samples a
// Gray count of reference edges that steps on the reference's falling edge, about 10 ns away
// from a divider edge in lock. A reference edge sampled at one divider edge and none at the
// next two sets ref_lost at the fourth, and 64 counted reference edges end it. One reference
// edge in a divider cycle is good, and none (divider fast) or two (divider slow) is a slip.

module ref_mon (
  input  logic clk_ref,
  input  logic rst_n,
  input  logic fdiv,
  input  logic en,            // clk_ref domain, registered: divider near the reference's rate
  output logic ref_lost,      // fdiv domain (gates locked and oe at the top)
  output logic ref_lost_s,    // synchronised to clk_ref
  output logic slip,          // clk_ref domain, one-cycle pulse a counted slip
  output logic slip_fast,     // of which: divider fast (no reference edge in a divider cycle)
  output logic slip_slow      // divider slow (two reference edges)
);

  function automatic logic [2:0] bin2gray(input logic [2:0] b);
    return b ^ (b >> 1);
  endfunction
  function automatic logic [2:0] gray2bin(input logic [2:0] g);
    return {g[2], g[2] ^ g[1], g[2] ^ g[1] ^ g[0]};
  endfunction

  // ---- reference edges, Gray count on the falling edge
  logic [2:0] rcnt, rgray;
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      rcnt <= 3'd0; rgray <= 3'd0;
    end else begin
      rcnt  <= rcnt + 3'd1;
      rgray <= bin2gray(rcnt + 3'd1);
    end
  end

  // ---- fdiv domain clear: asserted with en low, released on fdiv
  logic clr_n, arm1, arm2;
  assign clr_n = rst_n && en;
  always_ff @(posedge fdiv or negedge clr_n) begin
    if (!clr_n) begin arm1 <= 1'b0; arm2 <= 1'b0; end
    else        begin arm1 <= 1'b1; arm2 <= arm1; end
  end

  // ---- fdiv domain: sample, difference, slips, loss
  logic [2:0] s1, prev, diff, fcnt, fgray, scnt, sgray;
  logic [1:0] warm;
  logic [6:0] good;
  logic       zero_last;

  // s1 has a whole divider period to settle before it is used
  assign diff = gray2bin(s1) - prev;

  always_ff @(posedge fdiv or negedge clr_n) begin
    if (!clr_n) begin
      s1 <= 3'd0; prev <= 3'd0; warm <= 2'd0;
      good <= 7'd0; zero_last <= 1'b0;
      ref_lost <= 1'b0;
    end else if (arm2) begin
      s1   <= rgray;
      prev <= gray2bin(s1);
      if (warm != 2'd3) begin
        warm <= warm + 2'd1;                  // synchroniser and prev filling
      end else begin
        // two empty divider cycles in a row: lost at the fourth divider edge after the
        // reference's last edge, counting the one that sampled it as the first
        zero_last <= (diff == 3'd0);
        if (diff == 3'd0 && zero_last) begin
          ref_lost <= 1'b1;
          good     <= 7'd0;                   // and the count of 64 restarts
        end else if (ref_lost) begin
          // 64 reference edges end it
          if (good + {4'd0, diff} >= 7'd64) begin
            ref_lost <= 1'b0;
            good     <= 7'd0;
          end else                             good <= good + {4'd0, diff};
        end
      end
    end
  end

  // cycle slip: none or two reference edges in one divider cycle. The slip counts are not
  // cleared with the monitor, so clearing it never shows as a slip on clk_ref.
  logic valid;
  assign valid = arm2 && warm == 2'd3 && !ref_lost;
  always_ff @(posedge fdiv or negedge rst_n) begin
    if (!rst_n) begin
      fcnt <= 3'd0; fgray <= 3'd0; scnt <= 3'd0; sgray <= 3'd0;
    end else if (valid) begin
      if (diff == 3'd0) begin
        fcnt  <= fcnt + 3'd1;
        fgray <= bin2gray(fcnt + 3'd1);
      end
      if (diff >= 3'd2) begin
        scnt  <= scnt + 3'd1;
        sgray <= bin2gray(scnt + 3'd1);
      end
    end
  end

  // ---- back to clk_ref
  logic       lost_a, lost_b;
  logic [2:0] f1s, f2s, fprev, q1s, q2s, qprev;
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      lost_a <= 1'b0; lost_b <= 1'b0;
      f1s <= 3'd0; f2s <= 3'd0; fprev <= 3'd0; q1s <= 3'd0; q2s <= 3'd0; qprev <= 3'd0;
      slip_fast <= 1'b0; slip_slow <= 1'b0;
    end else begin
      lost_a    <= ref_lost;
      lost_b    <= lost_a;
      f1s       <= fgray;  f2s <= f1s;  fprev <= f2s;
      q1s       <= sgray;  q2s <= q1s;  qprev <= q2s;
      slip_fast <= (f2s != fprev);
      slip_slow <= (q2s != qprev);
    end
  end
  assign slip = slip_fast || slip_slow;
  assign ref_lost_s = lost_b;

endmodule
