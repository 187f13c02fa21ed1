* mmd: three TSPC 2/3 cells, N = 8 + 4*p_2 + 2*p_1 + p_0, ratio register, clk2 flop

* ---- TSPC back end: stage 2 with reset, stage 3, output inverter
.subckt mmd_back x ck rst q qb vdd vss wnq=0.42 wpq=0.84
* stage 2: reset cut in series, precharge 1.5x
XP2r a2 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP2c y ck a2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* evaluate pair: 0.84 um, y falls before qb droops
XN2x y x b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2c b2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* reset pull-down of y: minimum (precharge cut)
XN2r y rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 3: 0.84 um pull-up, weaker pull-down
XP3 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3y qb y c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3c c3 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter q = NOT qb, sized by the caller
XPq q qb vdd vdd sky130_fd_pr__pfet_01v8 w={wpq} l=0.15 ad={0.29*wpq} as={0.29*wpq} pd={2*(wpq+0.29)} ps={2*(wpq+0.29)}
XNq q qb vss vss sky130_fd_pr__nfet_01v8 w={wnq} l=0.15 ad={0.29*wnq} as={0.29*wnq} pd={2*(wnq+0.29)} ps={2*(wnq+0.29)}
.ends mmd_back

* ---- back end with keepers (long clock phases)
.subckt mmd_back_k x ck rst q qb vdd vss wnq=0.42 wpq=0.84
* stage 2, stage 3, output inverter as in mmd_back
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
* keeper of y: l = 1, 15x weaker
XKyp y qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper of x: l = 2, gated by y and ck
XKxn x y b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper of qb: weak inverter from q, long channels
XKqp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKqn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends mmd_back_k

* ---- stage 1, g = d
.subckt mmd_s1_inv d ck x vdd vss
* pMOS pair: 1.26 um, charges x in half a period
XP1d a1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP1c x ck a1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* nMOS: 0.42 um, faster than the stack
XN1d x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends mmd_s1_inv

* ---- stage 1, g = a AND b
.subckt mmd_s1_nand a b ck x vdd vss
* data pMOS pair then clock pMOS: 1.26 um
XP1a a1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP1b a1 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP1c x ck a1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* series nMOS: 0.84 um each
XN1a x a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1b n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends mmd_s1_nand

* ---- stage 1, g = a AND (b OR c)
.subckt mmd_s1_aoi a b c ck x vdd vss
* pull-up: 1.26 um, 1.68 um for the b-c pair
XP1a a1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP1b a2 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP1c a1 c a2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP1k x ck a1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* pull-down: 0.84 um each
XN1a x a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1b n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1c n1 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends mmd_s1_aoi

* ---- static inverter
.subckt mmd_inv a y vdd vss wn=0.42 wp=0.84
* pMOS twice the nMOS; widths set per instance
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends mmd_inv

* ---- divider
.subckt mmd
+ clk rst p_0 p_1 p_2 out clk2 vdd vss
* clk: DCO output; rst: asynchronous, active high
* p_0..p_2: ratio for the next cycle; out: to the DTC; clk2 = clk / 2

* input clock buffer: small first inverter (light DCO load)
Xbi1 clk ckb vdd vss mmd_inv wn=0.42 wp=0.84
Xbi2 ckb ck vdd vss mmd_inv wn=1.26 wp=2.52
* reset buffer: restores edges, fans out to 11 flops
Xbr1 rst rstb vdd vss mmd_inv wn=0.42 wp=0.84
Xbr2 rstb rsti vdd vss mmd_inv wn=0.84 wp=1.68

* cell 0, clocked by ck
* F1_0: q1_0 is ck_1, 2x inverter
Xf1s0 q1b_0 pb_0 mb_0 ck x1_0 vdd vss mmd_s1_aoi
Xf1b0 x1_0 ck rsti q1_0 q1b_0 vdd vss mmd_back wnq=0.84 wpq=1.68
* F3_0: g = m_1 AND q1_0
Xf3s0 m_1 q1_0 ck x3_0 vdd vss mmd_s1_nand
Xf3b0 x3_0 ck rsti m_0 mb_0 vdd vss mmd_back

* cell 1, clocked by q1_0
Xf1s1 q1b_1 pb_1 mb_1 q1_0 x1_1 vdd vss mmd_s1_aoi
Xf1b1 x1_1 q1_0 rsti q1_1 q1b_1 vdd vss mmd_back wnq=0.84 wpq=1.68
Xf3s1 m_2 q1_1 q1_0 x3_1 vdd vss mmd_s1_nand
Xf3b1 x3_1 q1_0 rsti m_1 mb_1 vdd vss mmd_back

* cell 2, clocked by q1_1 (F3_2 a plain D flop)
Xf1s2 q1b_2 pb_2 mb_2 q1_1 x1_2 vdd vss mmd_s1_aoi
Xf1b2 x1_2 q1_1 rsti q1_2 q1b_2 vdd vss mmd_back_k
Xf3s2 q1_2 q1_1 x3_2 vdd vss mmd_s1_inv
Xf3b2 x3_2 q1_1 rsti m_2 mb_2 vdd vss mmd_back_k

* ratio register on ckp = NOT q1_2; qb gives pb_i
Xbp q1_2 ckp vdd vss mmd_inv wn=0.84 wp=1.68
Xp0s p_0 ckp xp_0 vdd vss mmd_s1_inv
Xp0b xp_0 ckp rsti pq_0 pb_0 vdd vss mmd_back_k
Xp1s p_1 ckp xp_1 vdd vss mmd_s1_inv
Xp1b xp_1 ckp rsti pq_1 pb_1 vdd vss mmd_back_k
Xp2s p_2 ckp xp_2 vdd vss mmd_s1_inv
Xp2b xp_2 ckp rsti pq_2 pb_2 vdd vss mmd_back_k

* output flop FO: retimes m_0
Xfos m_0 ck xo vdd vss mmd_s1_inv
Xfob xo ck rsti qo qbo vdd vss mmd_back
* output stage: fanout 3 a stage into about 50 fF (the converter's 5/14 um input, 18 fF route)
Xbo1 qo outb vdd vss mmd_inv wn=1.26 wp=2.52
Xbo2 outb out vdd vss mmd_inv wn=4 wp=8

* clk2 toggle flop on ck; buffer for the counter's flop
Xt2s qbt ck xt vdd vss mmd_s1_inv
Xt2b xt ck rsti qt qbt vdd vss mmd_back
Xbc1 qt c2b vdd vss mmd_inv wn=0.42 wp=0.84
Xbc2 c2b clk2 vdd vss mmd_inv wn=0.84 wp=1.68

* ---- estimated wires (0.1 fF/um)
* ck net: about 40 um
Cw_ck ck vss 4f
* ck_1 = q1_0: about 25 um
Cw_ck1 q1_0 vss 2.5f
* ck_2 = q1_1: about 25 um
Cw_ck2 q1_1 vss 2.5f
* ckp: about 40 um
Cw_ckp ckp vss 4f
* pb_i: 10/20/30 um
Cw_pb0 pb_0 vss 3f
Cw_pb1 pb_1 vss 2f
Cw_pb2 pb_2 vss 1f
* mod lines m_1, m_2: about 15 um each
Cw_m1 m_1 vss 1.5f
Cw_m2 m_2 vss 1.5f
* rsti: along all 11 flops, about 100 um
Cw_rst rsti vss 10f
.ends mmd
