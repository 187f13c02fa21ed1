* dtc: loaded inverter line, 9 x 8 tap selector, switched MIM fine loads

* ---- line inverter
* 2.0/5.6 um: low mismatch along the line
.subckt dtc_inv a y vdd vss
* pfet 2.8x nfet: pulse keeps its width
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dtc_inv

* ---- select line driver: a -> tb -> t
* 1.26/3.5 um: holds the switch gates
.subckt dtc_seldrv a t tb vdd vss
XP1 tb a vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XN1 tb a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP2 t tb vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XN2 t tb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends dtc_seldrv

* ---- fine bit driver: dcap -> p -> t -> tb, t and tb k-fold
* k-fold: equal gate bounce every unit
.subckt dtc_capdrv a t tb vdd vss k=1
* p: minimum, light dcap pin
XP0 p a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN0 p a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 t p vdd vdd sky130_fd_pr__pfet_01v8 w={k*1.0} l=0.15 nf={k} ad={k*0.29} as={k*0.29} pd={k*2.58} ps={k*2.58}
XN1 t p vss vss sky130_fd_pr__nfet_01v8 w={k*0.5} l=0.15 nf={k} ad={k*0.145} as={k*0.145} pd={k*1.58} ps={k*1.58}
XP2 tb t vdd vdd sky130_fd_pr__pfet_01v8 w={k*1.0} l=0.15 nf={k} ad={k*0.29} as={k*0.29} pd={k*2.58} ps={k*2.58}
XN2 tb t vss vss sky130_fd_pr__nfet_01v8 w={k*0.5} l=0.15 nf={k} ad={k*0.145} as={k*0.145} pd={k*1.58} ps={k*1.58}
* bit lines inside the fine block: 10 um each
Cwt t vss 1f
Cwtb tb vss 1f
.ends dtc_capdrv

* ---- one tap: line inverters, MIM loads, tap buffer, column switch
.subckt dtc_tap in out cs csb o vdd vss
* in, out: previous and this tap node; cs, csb: column select; o: row node
XA in m vdd vss dtc_inv
XB m out vdd vss dtc_inv
* one MIM unit a node, as the fine units
XCm m vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCn out vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* line node wire: 6 um, one row pitch
Cwm m vss 0.6f
Cwn out vss 0.6f
* tap buffer 2.0/5.6 um: isolates the line, low mismatch
XTBP tb out vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
XTBN tb out vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tap buffer to its switch: 1 um of wire
Cwtb tb vss 0.1f
* column switch 2.0 um: low resistance mismatch
XT1N tb cs o vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1P tb csb o vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dtc_tap

* ---- one row: 8 taps, row node, row buffer, row switch
.subckt dtc_row in out c0 c1 c2 c3 c4 c5 c6 c7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 rs rsb fin vdd vss
XT0 in n0 c0 cb0 o vdd vss dtc_tap
XT1 n0 n1 c1 cb1 o vdd vss dtc_tap
XT2 n1 n2 c2 cb2 o vdd vss dtc_tap
XT3 n2 n3 c3 cb3 o vdd vss dtc_tap
XT4 n3 n4 c4 cb4 o vdd vss dtc_tap
XT5 n4 n5 c5 cb5 o vdd vss dtc_tap
XT6 n5 n6 c6 cb6 o vdd vss dtc_tap
XT7 n6 out c7 cb7 o vdd vss dtc_tap
* row node: along the 8 taps of the row (8 x 4 um) to the row buffer, 35 um
Cwo o vss 3.5f
* row buffer 3.0/8.4 um: isolates the row node
XRBP rb o vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
XRBN rb o vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* row trunk to the middle, equalised to 30 um
Cwrb rb vss 3.0f
* row switch 3.0 um: low resistance mismatch
XT2N rb rs fin vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XT2P rb rsb fin vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends dtc_row

* ---- one fine bit: k units as k fingers (exact binary weights)
* f: fine node; c: load node; en, enb: bit and complement
.subckt dtc_fbit f c en enb vdd vss k=1
* switch: 0.84 um a unit, fast against f's edge
XTN f en c vss sky130_fd_pr__nfet_01v8 w={k*0.84} l=0.15 nf={k} ad={k*0.2436} as={k*0.2436} pd={k*2.26} ps={k*2.26}
XTP f enb c vdd sky130_fd_pr__pfet_01v8 w={k*0.84} l=0.15 nf={k} ad={k*0.2436} as={k*0.2436} pd={k*2.26} ps={k*2.26}
* MOS gate load 0.55 + 1.1 um: opposes the MIM's corner trend
XGN vss c vss vss sky130_fd_pr__nfet_01v8 w={k*0.55} l=0.15 nf={k} ad={k*0.1595} as={k*0.1595} pd={k*1.68} ps={k*1.68}
XGP vdd c vdd vdd sky130_fd_pr__pfet_01v8 w={k*1.1} l=0.15 nf={k} ad={k*0.319} as={k*0.319} pd={k*2.78} ps={k*2.78}
* the bit's load node runs along its k MIM units (1.84 um pitch each): 0.184 fF a unit
Cw c vss {k*0.184e-15}
.ends dtc_fbit

* ---- input stage, fine node, five fine bits (own subcircuit for the fine-code deck)
.subckt dtc_front in f dcap_0 dcap_1 dcap_2 dcap_3 dcap_4 vdd vss
* fine bit drivers (true and complement, k-fold for bit k)
XD0 dcap_0 den_0 dcb_0 vdd vss dtc_capdrv k=1
XD1 dcap_1 den_1 dcb_1 vdd vss dtc_capdrv k=2
XD2 dcap_2 den_2 dcb_2 vdd vss dtc_capdrv k=4
XD3 dcap_3 den_3 dcb_3 vdd vss dtc_capdrv k=8
XD4 dcap_4 den_4 dcb_4 vdd vss dtc_capdrv k=16

* I1: 5.0/14.0 um, so f's edge sets the fine delay
XI1P a1 in vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XI1N a1 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* F: three line inverters, fine loads track the line
XFP f a1 vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 nf=3 ad=4.872 as=4.872 pd=35.34 ps=35.34
XFN f a1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
* fine node wire: along the 39 fine MIM units (72 um) to the first tap
Cwf f vss 7f
* base load: 8 units always in (linearity)
XFBB f fcb vdd vss vdd vss dtc_fbit k=8
XCFB_0 fcb vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCFB_1 fcb vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCFB_2 fcb vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCFB_3 fcb vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCFB_4 fcb vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCFB_5 fcb vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCFB_6 fcb vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCFB_7 fcb vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XFB0 f fc0 den_0 dcb_0 vdd vss dtc_fbit k=1
XFB1 f fc1 den_1 dcb_1 vdd vss dtc_fbit k=2
XFB2 f fc2 den_2 dcb_2 vdd vss dtc_fbit k=4
XFB3 f fc3 den_3 dcb_3 vdd vss dtc_fbit k=8
XFB4 f fc4 den_4 dcb_4 vdd vss dtc_fbit k=16
* fine MIM units, one 1 x 1 um unit each (bit i has 2^i of them)
XCF0_0 fc0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF1_0 fc1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF1_1 fc1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF2_0 fc2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF2_1 fc2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF2_2 fc2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF2_3 fc2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF3_0 fc3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF3_1 fc3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF3_2 fc3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF3_3 fc3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF3_4 fc3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF3_5 fc3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF3_6 fc3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF3_7 fc3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF4_0 fc4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF4_1 fc4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF4_2 fc4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF4_3 fc4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF4_4 fc4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF4_5 fc4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF4_6 fc4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF4_7 fc4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF4_8 fc4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF4_9 fc4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF4_10 fc4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF4_11 fc4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF4_12 fc4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF4_13 fc4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF4_14 fc4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCF4_15 fc4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

.ends dtc_front

.subckt dtc
+ in out dsel1_0 dsel1_1 dsel1_2 dsel1_3 dsel1_4 dsel1_5 dsel1_6 dsel1_7 dsel1_8 dsel2_0
+ dsel2_1 dsel2_2 dsel2_3 dsel2_4 dsel2_5 dsel2_6 dsel2_7 dcap_0 dcap_1 dcap_2 dcap_3 dcap_4
+ vdd vss
* in: divider pulse, rising edge timed; out: to the detector's ck
* dsel1_r row, dsel2_c column (one-hot): tap = 8r + c
* dcap_i: binary fine load, LSB first

* ---- select drivers, true and complement
XS1_0 dsel1_0 s1_0 s1b_0 vdd vss dtc_seldrv
XS1_1 dsel1_1 s1_1 s1b_1 vdd vss dtc_seldrv
XS1_2 dsel1_2 s1_2 s1b_2 vdd vss dtc_seldrv
XS1_3 dsel1_3 s1_3 s1b_3 vdd vss dtc_seldrv
XS1_4 dsel1_4 s1_4 s1b_4 vdd vss dtc_seldrv
XS1_5 dsel1_5 s1_5 s1b_5 vdd vss dtc_seldrv
XS1_6 dsel1_6 s1_6 s1b_6 vdd vss dtc_seldrv
XS1_7 dsel1_7 s1_7 s1b_7 vdd vss dtc_seldrv
XS1_8 dsel1_8 s1_8 s1b_8 vdd vss dtc_seldrv
XS2_0 dsel2_0 s2_0 s2b_0 vdd vss dtc_seldrv
XS2_1 dsel2_1 s2_1 s2b_1 vdd vss dtc_seldrv
XS2_2 dsel2_2 s2_2 s2b_2 vdd vss dtc_seldrv
XS2_3 dsel2_3 s2_3 s2b_3 vdd vss dtc_seldrv
XS2_4 dsel2_4 s2_4 s2b_4 vdd vss dtc_seldrv
XS2_5 dsel2_5 s2_5 s2b_5 vdd vss dtc_seldrv
XS2_6 dsel2_6 s2_6 s2b_6 vdd vss dtc_seldrv
XS2_7 dsel2_7 s2_7 s2b_7 vdd vss dtc_seldrv
* column lines (true and complement) run through the 9 rows: 60 um each
Cws2_0 s2_0 vss 6f
Cws2b_0 s2b_0 vss 6f
Cws2_1 s2_1 vss 6f
Cws2b_1 s2b_1 vss 6f
Cws2_2 s2_2 vss 6f
Cws2b_2 s2b_2 vss 6f
Cws2_3 s2_3 vss 6f
Cws2b_3 s2b_3 vss 6f
Cws2_4 s2_4 vss 6f
Cws2b_4 s2b_4 vss 6f
Cws2_5 s2_5 vss 6f
Cws2b_5 s2b_5 vss 6f
Cws2_6 s2_6 vss 6f
Cws2b_6 s2b_6 vss 6f
Cws2_7 s2_7 vss 6f
Cws2b_7 s2b_7 vss 6f
* row lines to their row switch at the middle of the rows: 20 um each
Cws1_0 s1_0 vss 2f
Cws1b_0 s1b_0 vss 2f
Cws1_1 s1_1 vss 2f
Cws1b_1 s1b_1 vss 2f
Cws1_2 s1_2 vss 2f
Cws1b_2 s1b_2 vss 2f
Cws1_3 s1_3 vss 2f
Cws1b_3 s1b_3 vss 2f
Cws1_4 s1_4 vss 2f
Cws1b_4 s1b_4 vss 2f
Cws1_5 s1_5 vss 2f
Cws1b_5 s1b_5 vss 2f
Cws1_6 s1_6 vss 2f
Cws1b_6 s1b_6 vss 2f
Cws1_7 s1_7 vss 2f
Cws1b_7 s1b_7 vss 2f
Cws1_8 s1_8 vss 2f
Cws1b_8 s1b_8 vss 2f

XFR in f dcap_0 dcap_1 dcap_2 dcap_3 dcap_4 vdd vss dtc_front

* ---- the line and the selector: 9 rows of 8 taps
XR0 f  e0 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2b_0 s2b_1 s2b_2 s2b_3 s2b_4 s2b_5 s2b_6 s2b_7 s1_0 s1b_0 fin vdd vss dtc_row
XR1 e0 e1 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2b_0 s2b_1 s2b_2 s2b_3 s2b_4 s2b_5 s2b_6 s2b_7 s1_1 s1b_1 fin vdd vss dtc_row
XR2 e1 e2 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2b_0 s2b_1 s2b_2 s2b_3 s2b_4 s2b_5 s2b_6 s2b_7 s1_2 s1b_2 fin vdd vss dtc_row
XR3 e2 e3 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2b_0 s2b_1 s2b_2 s2b_3 s2b_4 s2b_5 s2b_6 s2b_7 s1_3 s1b_3 fin vdd vss dtc_row
XR4 e3 e4 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2b_0 s2b_1 s2b_2 s2b_3 s2b_4 s2b_5 s2b_6 s2b_7 s1_4 s1b_4 fin vdd vss dtc_row
XR5 e4 e5 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2b_0 s2b_1 s2b_2 s2b_3 s2b_4 s2b_5 s2b_6 s2b_7 s1_5 s1b_5 fin vdd vss dtc_row
XR6 e5 e6 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2b_0 s2b_1 s2b_2 s2b_3 s2b_4 s2b_5 s2b_6 s2b_7 s1_6 s1b_6 fin vdd vss dtc_row
XR7 e6 e7 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2b_0 s2b_1 s2b_2 s2b_3 s2b_4 s2b_5 s2b_6 s2b_7 s1_7 s1b_7 fin vdd vss dtc_row
XR8 e7 e8 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2b_0 s2b_1 s2b_2 s2b_3 s2b_4 s2b_5 s2b_6 s2b_7 s1_8 s1b_8 fin vdd vss dtc_row
* end load: tap 71 loaded like the others
XEND e8 eend vdd vss dtc_inv

* ---- final node and output
* final node: the 9 row switches sit together at the middle, 10 um to O1
Cwfin fin vss 1f
* O1: 2.0/5.6 um, restores the edge (common path)
XO1P o1 fin vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
XO1N o1 fin vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* O2: 3.0/8.4 um, fast edge into the detector
XO2P out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
XO2N out o1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends dtc
