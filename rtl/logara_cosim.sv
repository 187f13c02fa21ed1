`timescale 1ns/1ps
// Logara control logic wrapped for ngspice's d_cosim with Icarus Verilog (simulation="ivlng").
// One input vector (26 nodes) and one output vector (147 nodes in five ports), node k bit k;
// logara/ctrl_ports.py lists the node names in order. Give the d_cosim model card an explicit
// `delay`: its default output delay is 1 ns.

// ascending ranges: the shim gives a port's first node its left index
/* verilator lint_off ASCRANGE */
module logara_cosim (
  input  wire [0:25] din,
  output wire [0:31] dout_a,     // at most 32 bits a port: 33 hung ngspice 45
  output wire [0:31] dout_b,
  output wire [0:31] dout_c,
  output wire [0:31] dout_d,
  output wire [0:18] dout_e
);
  /* verilator lint_on ASCRANGE */

  localparam int NOUT = 147;

  /* verilator lint_off UNUSEDSIGNAL */   // debug outputs not brought out
  logic        clk_ref, rst_n, late, reg_we, clk2, fdiv;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic        dco_en, oe, mmd_rst, locked, int_sat;
  logic [2:0]  p;
  logic [46:0] cdis;
  logic [7:0]  s1, dsel2;
  logic [5:0]  s2;
  logic [3:0]  f1, state;
  logic [31:0] f2;
  logic [15:0] f3, g_gain, acc_res;
  logic [8:0]  dsel1;
  logic [4:0]  dcap;
  logic [11:0] dtc_code;
  logic [23:0] w_word;
  /* verilator lint_on UNUSEDSIGNAL */

  always_comb begin
    clk_ref = din[0];
    rst_n   = din[1];
    late    = din[2];
    reg_we  = din[3];
    for (int i = 0; i < 4; i++)  reg_addr[i]  = din[4 + i];
    for (int i = 0; i < 16; i++) reg_wdata[i] = din[8 + i];
    clk2    = din[24];
    fdiv    = din[25];
  end

  logara_ctrl u_ctrl (
    .clk_ref, .rst_n, .late, .clk2, .fdiv, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .dco_en, .oe, .mmd_rst, .p, .cdis, .s1, .s2, .f1, .f2, .f3, .dsel1, .dsel2, .dcap,
    .locked, .state, .int_sat, .dtc_code, .w_word, .g_gain, .acc_res
  );

  // flat output word, bit k = node k
  logic [NOUT-1:0] o;
  assign o = {int_sat, state, locked, dcap, dsel2, dsel1, f3, f2, f1, s2, s1, cdis, p,
              mmd_rst, oe, dco_en};

  genvar k;
  generate
    for (k = 0; k < 32; k++) begin : g_a
      assign dout_a[k] = o[k];
      assign dout_b[k] = o[32 + k];
      assign dout_c[k] = o[64 + k];
      assign dout_d[k] = o[96 + k];
    end
    for (k = 0; k < 19; k++) begin : g_e
      assign dout_e[k] = o[128 + k];
    end
  endgenerate

endmodule
