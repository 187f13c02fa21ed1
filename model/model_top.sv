// model_top: the logic (logara_cosim) with the model's divider counts and fitted tables, for
// the model bench's d_cosim (Icarus). The ring's phase and every judged edge are in dco.va; here
// are only the counts the divider sets, the period and converter delay as numbers, and the
// detector's retiming flop. Tables come from model_params.vh, written by the bench.
`timescale 1ns/1ps
`include "model_params.vh"

module model_top (
    // [23:0] the logic's own inputs; [24] the decision sampled at the reference edge,
    // [25] pre (4 ring cycles before a divider edge), [26] fdiv, [27] ck, [28] clk2,
    // [29] adv (a ring cycle after a divider edge)
    input  wire [29:0] din,
    // {cj, cn, dj, tp, g2, rst, en}, 91 bits in ports of 32
    output wire [31:0] q0, output wire [31:0] q1, output wire [31:0] q2
);
    wire clk_ref = din[0];
    wire dec = din[24], pre_d = din[25], fdiv_d = din[26], ck_d = din[27], clk2_d = din[28], adv_d = din[29];

    // ---- the logic
    reg late_b = 1'b0;
    wire [0:`NIN-1] cdin;
    wire [0:31] da, db, dc, dd;
    wire [0:`CW-129] de;
    genvar k;
    generate
        for (k = 0; k < `NIN; k = k + 1) begin : g_in
            if (k == 2)       assign cdin[k] = late_b;
            else if (k == 24) assign cdin[k] = clk2_d;
            else if (k == 25) assign cdin[k] = fdiv_d;
            else              assign cdin[k] = din[k];
        end
    endgenerate
    logara_cosim u_ctrl (.din(cdin), .dout_a(da), .dout_b(db), .dout_c(dc), .dout_d(dd), .dout_e(de));
    wire [0:`CW-1] cvec = {da, db, dc, dd, de};
    wire [`CW-1:0] ctrl_out;
    generate
        for (k = 0; k < `CW; k = k + 1) begin : g_out
            assign ctrl_out[k] = cvec[k];
        end
    endgenerate

    `include "ctrl_fields.vh"

    // ---- fitted tables (ns)
    real tband [0:47];
    real tf1 [0:4];
    real tdtc [0:2303];
    `include "model_tables.vh"

    // ---- period and converter delay as numbers (fs)
    integer band, code;
    real t_ns, d_ns;
    reg [23:0] tp_fs = 24'd0, dj_fs = 24'd0;
    always @* begin
        band = onehot_index(s1) + 8 * onehot_index(s2);
        t_ns = tband[band] + tf1[ones(f1)] + (ones(f2) - 16) * `A2 + (ones(f3) - 8) * `A3
             + (oe ? 0.0 : `OE_LOW);
        code = 32 * (8 * onehot_index(dsel1) + onehot_index(dsel2)) + dcap;
        d_ns = `MMD_TD + tdtc[code] - `PD_OFFSET;
        tp_fs = $rtoi(t_ns * 1e6 + 0.5);
        dj_fs = $rtoi(d_ns * 1e6 + 0.5);
    end

    // ---- divider counts: the ratio taken 4 ring cycles before an edge sets the cycle after
    // it; the count moves on a ring cycle after the edge, which ends the output pulse. No delay
    // inside: every output follows an input, so d_cosim never meets an event in its past.
    reg [19:0] cn = `C_FIRST, cj = `C_FIRST;
    reg [3:0]  ratio_next = 4'd8;
    always @(posedge pre_d or posedge mmd_rst) ratio_next <= 4'd8 + p;
    always @(posedge adv_d or posedge mmd_rst)
        if (mmd_rst) cn <= `C_FIRST;
        else         cn <= cn + ratio_next;

    // ---- detector: it judges the first converter edge after the reference's fall (armed);
    // the decision, sampled at the reference's rise in the deck, is retimed at the fall
    always @(posedge mmd_rst) cj <= `C_FIRST;
    always @(posedge fdiv_d) if (!mmd_rst) cj <= cn;          // the edge just made
    always @(negedge clk_ref)                                   // armed: when the judged edge
        if (!mmd_rst && ck_d) cj <= (cn == cj) ? cn + ratio_next : cn;   // passed, the next
    always @(negedge clk_ref) late_b <= dec;

    // ---- clk2 runs only while the band search counts
    wire g2 = dco_en && !mmd_rst && state == `S_BSEARCH;

    wire [95:0] q = {5'd0, cj, cn, dj_fs, tp_fs, g2, mmd_rst, dco_en};
    assign {q2, q1, q0} = q;

    // one line a reference cycle for the bench, from the third edge: dco_en is unknown until
    // the logic's reset delay has filled (the second edge)
    integer rises = 0;
    always @(posedge clk_ref) begin
        rises = rises + 1;
        if (rises >= 3)
            $display("trace %0.4f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", $realtime,
                     state, locked, late_b, u_ctrl.g_gain, u_ctrl.dtc_code, u_ctrl.w_word,
                     band, ones(f1), ones(f2), ones(f3), oe, dco_en);
    end
endmodule
