// loop_top: the logic (logara_cosim) with behavioural stand-ins for the analog blocks, for
// the loop bench's start-up run in ngspice under d_cosim (Icarus); its transistor runs take
// the logic alone.
// Each stand-in is compiled in only when its define is given (BEHAV_DCO, BEHAV_MMD, BEHAV_DTC,
// BEHAV_BBPD); otherwise that block is on transistors in the deck. Their numbers, fitted by the
// loop bench at its corner, come from loop_params.vh.
// 1 ps precision: with 1 fs the Icarus shim reported time reversals at every step cut
`timescale 1ns/1ps
`include "loop_params.vh"

module loop_top (
    input  wire [27:0] din,   // [23:0] the logic's register port; [24] dco_a [25] fdiv_a [26] ck_a [27] clk2_a
    // The logic's outputs, then dco_b, fdiv_b, ck_b, late_b, in ports of 32 bits: ngspice's Icarus
    // shim passes one 32-bit word a port (a wider port hung the simulation here).
    output wire [31:0] q0, output wire [31:0] q1, output wire [31:0] q2,
    output wire [31:0] q3, output wire [31:0] q4, output wire [31:0] q5
);
    wire        clk_ref = din[0];
    wire [`CW-1:0] ctrl_out;
    reg         dco_b = 1'b0, fdiv_b = 1'b0, ck_b = 1'b0, late_b = 1'b0;
    reg         ref_tick = 1'b0;   // toggles at every reference rise the logic takes
    always @(posedge clk_ref) ref_tick <= ~ref_tick;

    // The detector's decision reaches the logic from the transistor bbpd or from the stand-in.
`ifdef BEHAV_BBPD
    wire late_in = late_b;
`else
    wire late_in = din[2];
`endif
    // The wrapper's ports are ascending: bit k of its vectors is index k (rtl/logara_cosim.sv).
    wire [0:25] cdin;
    wire [0:31] da, db, dc, dd;
    wire [0:`CW-129] de;
    genvar k;
    generate
        for (k = 0; k < 24; k = k + 1) begin : g_in
            assign cdin[k] = (k == 2) ? late_in : din[k];
        end
    endgenerate
    logara_cosim u_ctrl (.din(cdin), .dout_a(da), .dout_b(db), .dout_c(dc), .dout_d(dd), .dout_e(de));
    wire [0:`CW-1] cvec = {da, db, dc, dd, de};
    generate
        for (k = 0; k < `CW; k = k + 1) begin : g_out
            assign ctrl_out[k] = cvec[k];
        end
    endgenerate
    // the ring stand-in's edges stay inside: as an output each would force an analog time point
    wire [191:0] dout = {{(187 - `CW){1'b0}}, ref_tick, late_b, ck_b, fdiv_b, 1'b0, ctrl_out};
    assign {q5, q4, q3, q2, q1, q0} = dout;

    `include "ctrl_fields.vh"

`ifdef LOOP_TRACE
    // development aid: one line a reference cycle with the loop's words
    always @(posedge clk_ref)
        $display("trace t=%0.3f late=%b W=%0d+%0d/256 I=%0d f2=%0d f3=%0d code=%0d state=%0d",
                 $realtime, late_in, u_ctrl.w_word[23:8], u_ctrl.w_word[7:0],
                 u_ctrl.u_ctrl.u_pi.integ[23:8], ones(f2), ones(f3), u_ctrl.dtc_code,
                 u_ctrl.state);
`endif

`ifdef BEHAV_DCO
    // edge times kept as reals, so the 1 ps time grid rounds each edge and adds no drift
    real period_ns, t_edge;
    always @* period_ns = `T0 + (onehot_index(s1) + 8 * onehot_index(s2)) * `TC
                        + ones(f1) * `A1 + ones(f2) * `A2 + ones(f3) * `A3
                        + (oe ? 0.0 : `OE_LOW);         // the buffer's enable moves the ring (fitted)
    initial begin
        forever begin
            dco_b = 1'b0;
            wait (dco_en);
            t_edge = $realtime + `TSTART - period_ns / 2.0;   // first rise TSTART after enable
            while (dco_en) begin
                t_edge = t_edge + period_ns / 2.0;
                #(t_edge - $realtime) dco_b = ~dco_b;
            end
        end
    end
    wire dco_clk = dco_b;
`else
    wire dco_clk = din[24];
`endif

`ifdef BEHAV_MMD
    // p is taken 4 input cycles before an output edge and sets the cycle after that edge; the
    // output rises MMD_TD after its input edge and lasts one input cycle; after reset the
    // count starts at MMD_FIRST_OFFSET, so the first output comes on the edge the fit measured
    integer count = 0, ratio = 8, ratio_next = 8;
    reg fdiv_q = 1'b0, clk2_q = 1'b0;
    always @(posedge dco_clk or posedge mmd_rst)
        if (mmd_rst) clk2_q <= 1'b0; else clk2_q <= ~clk2_q;   // first stage: ring / 2
    always @(posedge dco_clk or posedge mmd_rst) begin
        if (mmd_rst) begin
            count <= `MMD_FIRST_OFFSET; ratio <= 8 + p; ratio_next <= 8 + p; fdiv_q <= 1'b0;
        end else if (count == ratio - 1) begin
            count <= 0; fdiv_q <= 1'b1; ratio <= ratio_next;
        end else begin
            count <= count + 1;
            fdiv_q <= 1'b0;
            if (count == ratio - 5) ratio_next <= 8 + p;
        end
    end
    always @(fdiv_q) fdiv_b <= #(`MMD_TD) fdiv_q;
    wire fdiv_clk = fdiv_b;
    wire clk2_clk = clk2_q;
`else
    wire fdiv_clk = din[25];
    wire clk2_clk = din[27];
`endif

`ifdef BEHAV_DTC
    real delay_ns;
    always @* delay_ns = `TD0 + (32 * (8 * onehot_index(dsel1) + onehot_index(dsel2)) + dcap) * `LSB;
    always @(fdiv_clk) ck_b <= #(delay_ns) fdiv_clk;   // transport delay of both edges
    wire ck_clk = ck_b;
`else
    wire ck_clk = din[26];
`endif

`ifdef BEHAV_BBPD
    reg decision = 1'b0;
    always @(posedge ck_clk) decision <= clk_ref;     // reference already high: the edge is late
    always @(negedge clk_ref) late_b <= decision;
`endif
    // the band-search counter's clock and the reference monitor's divider clock
    assign cdin[24] = clk2_clk;
    assign cdin[25] = fdiv_clk;
endmodule
