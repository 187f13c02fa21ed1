`timescale 1ns/1ps
// Logara arithmetic: parallel-prefix adds and carry-save steps, so no add is a ripple chain.
// Simulators take the plain sums (the same values); synthesis, which defines SYNTHESIS, takes
// the prefix trees.

package logara_arith;

  // Kogge-Stone sum of two 28-bit words and a carry in
  function automatic logic [27:0] add28(input logic [27:0] a, input logic [27:0] b,
                                        input logic cin);
`ifdef SYNTHESIS
    logic [27:0] g, p, gn, pn, c;
    g = a & b;
    p = a ^ b;
    g[0] = g[0] | (p[0] & cin);
    for (int d = 1; d < 28; d = d * 2) begin
      gn = g; pn = p;
      for (int i = d; i < 28; i++) begin
        gn[i] = g[i] | (p[i] & g[i - d]);
        pn[i] = p[i] & p[i - d];
      end
      g = gn; p = pn;
    end
    c = {g[26:0], cin};                       // carry into each bit
    add28 = a ^ b ^ c;
`else
    add28 = a + b + {27'd0, cin};
`endif
  endfunction

  // sum of two 12-bit words and a carry in (the 28-bit tree; the zero bits drop out)
  function automatic logic [11:0] add12(input logic [11:0] a, input logic [11:0] b,
                                        input logic cin);
    logic [27:0] s;
    s = add28({16'd0, a}, {16'd0, b}, cin);
    add12 = s[11:0];
  endfunction

  // carry out of an 8-bit add
  function automatic logic carry8(input logic [7:0] a, input logic [7:0] b, input logic cin);
    logic [27:0] s;
    s = add28({20'd0, a}, {20'd0, b}, cin);
    carry8 = s[8];
  endfunction

  // a + b + c + cin0 + cin1 on 28 bits: one carry-save step, then one add
  function automatic logic [27:0] sum3(input logic [27:0] a, input logic [27:0] b,
                                       input logic [27:0] c, input logic cin0,
                                       input logic cin1);
`ifdef SYNTHESIS
    logic [27:0] s, k;
    s = a ^ b ^ c;
    k = (a & b) | (a & c) | (b & c);
    sum3 = add28(s, {k[26:0], cin0}, cin1);
`else
    sum3 = a + b + c + {27'd0, cin0} + {27'd0, cin1};
`endif
  endfunction

  // a + b + c + d + cin0 + cin1 + cin2 on 28 bits: two carry-save steps, then one add
  function automatic logic [27:0] sum4(input logic [27:0] a, input logic [27:0] b,
                                       input logic [27:0] c, input logic [27:0] d,
                                       input logic cin0, input logic cin1, input logic cin2);
`ifdef SYNTHESIS
    logic [27:0] s, k, s2, k2, kk;
    s  = a ^ b ^ c;
    k  = (a & b) | (a & c) | (b & c);
    kk = {k[26:0], cin0};
    s2 = s ^ kk ^ d;
    k2 = (s & kk) | (s & d) | (kk & d);
    sum4 = add28(s2, {k2[26:0], cin1}, cin2);
`else
    sum4 = a + b + c + d + {27'd0, cin0} + {27'd0, cin1} + {27'd0, cin2};
`endif
  endfunction

endpackage
