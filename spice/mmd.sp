* mmd: multi-modulus divider, N = 8 + 4*p_2 + 2*p_1 + p_0 (8..12 used; 13..15 also divide).
*
* Three true-single-phase-clock (TSPC) 2/3 cells in the cascaded modulus-extend arrangement
* (architecture, section Blocks, row mmd; design review R3, R13). Cell i (i = 0, 1, 2) is clocked
* by ck_i (ck_0 = the buffered input clock, ck_1 = q1_0, ck_2 = q1_1) and holds two flops:
*   F1_i: q1 <= NOT(q1 OR (p_i AND m_i))   the 2/3 prescaler (divides by 3 once when p_i AND m_i)
*   F3_i: m  <= mod_in AND q1             mod_in = m of cell i+1; cell 2's mod_in is tied high
* m_i is high for one ck_i period per output cycle, so every cell swallows at most one extra
* input period per output cycle: N = 8 + 4*p_2 + 2*p_1 + p_0.
*
* Output: a separate flop FO on the input clock retimes m_0 by one more input period; out is
* FO's output through two inverters. The output pulse is one input period wide (2.13 ns at
* 468.75 MHz) and its rising edge comes straight from an input-clock edge.
*
* Ratio sampling: p_0..p_2 are sampled by a 3-flop register clocked on the falling edge of q1_2,
* which comes exactly 4 input periods before the rising edge of out, for every ratio (and N-4
* input periods after the previous rising edge of out). The ratio sampled there sets the length
* of the NEXT output cycle (the one that starts at the coming rising edge of out). The cells read
* the register only at the input edge that makes out rise.
*
* clk2 = clk / 2 exactly, from its own TSPC toggle flop on the buffered input clock (not from
* cell 0, which divides by 3 once a cycle when p_0 = 1).
*
* Reset (asynchronous, active high): rst = 1 pulls every flop's stage-2 node y low and cuts its
* precharge pMOS (no fight whatever the clock level), so every stage-3 node qb is driven high
* statically and every flop holds 0, with the clock running or stopped at either level. After
* rst falls, the first input rising edge starts the count: out rises on the 9th rising edge of
* clk and every output cycle from there on has the right length (the p register samples at the
* 5th rising edge, before the cells read it).
*
* Flop (mmd_s1_* front end + mmd_back): positive-edge TSPC. Stage 1 is a complex gate
* x = NOT g(inputs), transparent while ck is low; stage 2 precharges y while ck is low and
* evaluates y = NOT x at the rising edge; stage 3 gives qb = NOT y, held while ck is low. The
* flop stores q = g; both qb (stage 3) and q (static inverter) are used. Cell 2 and the ratio
* register, whose clock phases last 2 to 8 input periods, use mmd_back_k (weak keepers on x, y
* and qb); cells 0 and 1, the output flop and the clk2 flop are bare TSPC (phases of 0.5 to 2
* input periods), since keepers in cell 1 cost a third of the top frequency (the path
* ck -> q1_0 -> m_1 -> F3_0 must settle within one input period).
*
* Sizes: l = 0.15 except the keepers (speed-critical logic; the divider's noise share is small,
* architecture, section Model and budget). Measured (blocks bench, part mmd): the divider works
* up to 2.6 GHz at tt, 2.05 GHz at ss and 3.55 GHz at ff, 2.4x to 2.6x the DCO's fastest band;
* at ff and 125 C (a sweep corner) it works down to 150 MHz and fails at 100 MHz (cell 1 leaks),
* below the plan's slowest band (about 250 MHz: T_max >= 4 ns, architecture, section Blocks).

* ---------------------------------------------------------------------------------------------
* Back end of a TSPC flop: stage 2 with reset, stage 3, output inverter (width params wnq, wpq).
.subckt mmd_back x ck rst q qb vdd vss wnq=0.42 wpq=0.84
* stage 2: reset cut in series with the precharge pMOS, 1.5x the 0.84 um nMOS pair so the
* two-pMOS stack precharges y within half an input period at 1.5 GHz
XP2r a2 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP2c y ck a2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* evaluate pair: strong (0.84 um) so y falls well before stage 3 can droop qb (TSPC glitch)
XN2x y x b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2c b2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* reset pull-down of y: minimum width is enough, the precharge path is cut while rst = 1
XN2r y rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 3: pull-up 0.84 um for a fast rising qb; pull-down stack at minimum width, kept weaker
* than stage 2 so the droop of qb while y discharges stays small
XP3 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3y qb y c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3c c3 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter q = NOT qb, sized by the caller for its load
XPq q qb vdd vdd sky130_fd_pr__pfet_01v8 w={wpq} l=0.15 ad={0.29*wpq} as={0.29*wpq} pd={2*(wpq+0.29)} ps={2*(wpq+0.29)}
XNq q qb vss vss sky130_fd_pr__nfet_01v8 w={wnq} l=0.15 ad={0.29*wnq} as={0.29*wnq} pd={2*(wnq+0.29)} ps={2*(wnq+0.29)}
.ends mmd_back

* Back end with keepers, for the flops whose clock phases last many input periods (cell 2 and
* the ratio register): at the slowest DCO bands, fast process and 125 C, their bare TSPC nodes
* drift by half the supply within about 20 ns. A weak inverter q -> qb holds qb while stage 3
* floats (ck low); a weak pMOS gated by qb holds y high, and a weak nMOS gated by y holds x low,
* while they float (ck high, stored 1). The keepers are long (l = 1 or 2): 5x to 15x weaker than
* the device that must overturn each of them, and still far stronger than the leakage (about
* 1 uA at ff, 125 C).
.subckt mmd_back_k x ck rst q qb vdd vss wnq=0.42 wpq=0.84
* stage 2, stage 3 and the output inverter as in mmd_back (same sizes, same reasons)
XP2r a2 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP2c y ck a2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XN2x y x b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2c b2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2r y rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3y qb y c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3c c3 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPq q qb vdd vdd sky130_fd_pr__pfet_01v8 w={wpq} l=0.15 ad={0.29*wpq} as={0.29*wpq} pd={2*(wpq+0.29)} ps={2*(wpq+0.29)}
XNq q qb vss vss sky130_fd_pr__nfet_01v8 w={wnq} l=0.15 ad={0.29*wnq} as={0.29*wnq} pd={2*(wnq+0.29)} ps={2*(wnq+0.29)}
* keeper of y (high, stored 1): long and narrow so the evaluate pair overturns it 15x over
XKyp y qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper of x (low, stored 1): after the edge the stage-1 inputs may change so that nothing
* drives x low, and the clocked pMOS of stage 1 leaks it up until the evaluate nMOS discharges y
* (seen at ff, 125 C, 100 MHz). Gated by y and, through b2, by ck: off while stage 1 is
* transparent. At an edge that stores 0 it pulls x for the few ps until y has fallen, so it is
* long (l = 2) to keep that droop small.
XKxn x y b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper of qb: weak inverter from q, long channels (5x to 8x weaker than stage 3)
XKqp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKqn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends mmd_back_k

* Stage 1, g = d (x = NOT d while ck is low).
.subckt mmd_s1_inv d ck x vdd vss
* pMOS pair in series (data, clock): 1.26 um each to charge x within half a period at 1.5 GHz
XP1d a1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP1c x ck a1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* single nMOS: 0.42 um pulls x low faster than the two-pMOS stack pulls it up
XN1d x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends mmd_s1_inv

* Stage 1, g = a AND b (x = NOT(a AND b) while ck is low).
.subckt mmd_s1_nand a b ck x vdd vss
* parallel data pMOS then the clock pMOS: 1.26 um, as in mmd_s1_inv
XP1a a1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP1b a1 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP1c x ck a1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* two nMOS in series: 0.84 um each, the same strength as one 0.42 um device
XN1a x a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1b n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends mmd_s1_nand

* Stage 1, g = a AND (b OR c) (x = NOT g while ck is low).
.subckt mmd_s1_aoi a b c ck x vdd vss
* pull-up: pMOS a in parallel with the series pair b, c, then the clock pMOS; 1.26 um for a and
* the clock pMOS, 1.68 um for the b-c pair (three devices in series on that path)
XP1a a1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP1b a2 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP1c a1 c a2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP1k x ck a1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* pull-down: nMOS a in series with b parallel c; 0.84 um each (two in series)
XN1a x a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1b n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1c n1 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends mmd_s1_aoi

* Static inverter (buffers).
.subckt mmd_inv a y vdd vss wn=0.42 wp=0.84
* pMOS twice the nMOS for a mid-rail threshold; widths set per instance for the load
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends mmd_inv

* ---------------------------------------------------------------------------------------------
.subckt mmd
+ clk rst p_0 p_1 p_2 out clk2 vdd vss

* Input clock buffer: a small first inverter keeps the load on the DCO output low (about 3 fF);
* the second drives the ck net (cell 0, FO and the clk2 flop: 16 clocked gates, about 20 fF)
Xbi1 clk ckb vdd vss mmd_inv wn=0.42 wp=0.84
Xbi2 ckb ck vdd vss mmd_inv wn=1.26 wp=2.52
* Reset buffer: rst comes from the 50 MHz logic; two inverters restore its edges before it
* fans out to 11 flops (11 x 1.68 um of gate, about 25 fF)
Xbr1 rst rstb vdd vss mmd_inv wn=0.42 wp=0.84
Xbr2 rstb rsti vdd vss mmd_inv wn=0.84 wp=1.68

* Cell 0 (clocked by ck)
* F1_0: g = q1b_0 AND (pb_0 OR mb_0); q1_0 is ck_1, so its inverter is 2x for cell 1's clock
Xf1s0 q1b_0 pb_0 mb_0 ck x1_0 vdd vss mmd_s1_aoi
Xf1b0 x1_0 ck rsti q1_0 q1b_0 vdd vss mmd_back wnq=0.84 wpq=1.68
* F3_0: g = m_1 AND q1_0; m_0's inverter drives FO's input only
Xf3s0 m_1 q1_0 ck x3_0 vdd vss mmd_s1_nand
Xf3b0 x3_0 ck rsti m_0 mb_0 vdd vss mmd_back

* Cell 1 (clocked by q1_0)
Xf1s1 q1b_1 pb_1 mb_1 q1_0 x1_1 vdd vss mmd_s1_aoi
Xf1b1 x1_1 q1_0 rsti q1_1 q1b_1 vdd vss mmd_back wnq=0.84 wpq=1.68
Xf3s1 m_2 q1_1 q1_0 x3_1 vdd vss mmd_s1_nand
Xf3b1 x3_1 q1_0 rsti m_1 mb_1 vdd vss mmd_back

* Cell 2 (clocked by q1_1; its mod_in is tied high, so F3_2 is a plain D flop on q1_2)
Xf1s2 q1b_2 pb_2 mb_2 q1_1 x1_2 vdd vss mmd_s1_aoi
Xf1b2 x1_2 q1_1 rsti q1_2 q1b_2 vdd vss mmd_back_k
Xf3s2 q1_2 q1_1 x3_2 vdd vss mmd_s1_inv
Xf3b2 x3_2 q1_1 rsti m_2 mb_2 vdd vss mmd_back_k

* Ratio register: clocked by ckp = NOT q1_2 (rises when q1_2 falls, 4 input periods before out
* rises); qb gives pb_i = NOT p_i straight to F1_i. ckp inverter: 3 flops' clock gates (~10 fF)
Xbp q1_2 ckp vdd vss mmd_inv wn=0.84 wp=1.68
Xp0s p_0 ckp xp_0 vdd vss mmd_s1_inv
Xp0b xp_0 ckp rsti pq_0 pb_0 vdd vss mmd_back_k
Xp1s p_1 ckp xp_1 vdd vss mmd_s1_inv
Xp1b xp_1 ckp rsti pq_1 pb_1 vdd vss mmd_back_k
Xp2s p_2 ckp xp_2 vdd vss mmd_s1_inv
Xp2b xp_2 ckp rsti pq_2 pb_2 vdd vss mmd_back_k

* Output flop FO: retimes m_0 by one input period on ck; out through two inverters sized for
* the DTC input and its wire (about 20 fF)
Xfos m_0 ck xo vdd vss mmd_s1_inv
Xfob xo ck rsti qo qbo vdd vss mmd_back
Xbo1 qo outb vdd vss mmd_inv wn=0.42 wp=0.84
Xbo2 outb out vdd vss mmd_inv wn=1.26 wp=2.52

* clk2 toggle flop on ck: g = qb_t, so q_t toggles at every rising edge of ck: clk2 = clk / 2.
* clk2 through two inverters sized for the band-search counter's first flop and its wire
Xt2s qbt ck xt vdd vss mmd_s1_inv
Xt2b xt ck rsti qt qbt vdd vss mmd_back
Xbc1 qt c2b vdd vss mmd_inv wn=0.42 wp=0.84
Xbc2 c2b clk2 vdd vss mmd_inv wn=0.84 wp=1.68

* Estimated wire capacitors (undrawn leaf; 0.1 fF per um of wire)
* ck net: buffer to cell 0's two flops, FO and the clk2 flop, about 40 um
Cw_ck ck vss 4f
* ck_1 = q1_0: cell 0 to cell 1's two flops, about 25 um
Cw_ck1 q1_0 vss 2.5f
* ck_2 = q1_1: cell 1 to cell 2's two flops, about 25 um
Cw_ck2 q1_1 vss 2.5f
* ckp: cell 2 to the ratio register's three flops, about 40 um
Cw_ckp ckp vss 4f
* pb_i: ratio register to each cell's F1 (the register sits beside cell 2), 10/20/30 um
Cw_pb0 pb_0 vss 3f
Cw_pb1 pb_1 vss 2f
Cw_pb2 pb_2 vss 1f
* mod lines m_1, m_2 between neighbouring cells, about 15 um each
Cw_m1 m_1 vss 1.5f
Cw_m2 m_2 vss 1.5f
* rsti: reset net along all 11 flops, about 100 um
Cw_rst rsti vss 10f
.ends mmd
