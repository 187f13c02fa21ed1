* dco_fine: F1 hysteresis cells, F2 NOR varactors, F3 tri-state varactors
.subckt dco_fine
+ in out f1_0 f1_1 f1_2 f1_3 f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 f2_7 f2_8 f2_9 f2_10 f2_11 f2_12
+ f2_13 f2_14 f2_15 f2_16 f2_17 f2_18 f2_19 f2_20 f2_21 f2_22 f2_23 f2_24 f2_25 f2_26 f2_27 f2_28
+ f2_29 f2_30 f2_31 f3_0 f3_1 f3_2 f3_3 f3_4 f3_5 f3_6 f3_7 f3_8 f3_9 f3_10 f3_11 f3_12 f3_13
+ f3_14 f3_15 vdd vss

* ---- fast path inv0..inv5
* inv0 as wide as inv1 against the 6:1 trunk's slow edge; inv1..inv3 1.4x taper; PMOS 2x NMOS
Xinv0p n0 in vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
Xinv0n n0 in vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
Xinv1p n1 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xinv1n n1 n0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xinv2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
Xinv2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xinv3p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xinv3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* inv4: PMOS sets F2 range; NMOS 5.6 um for n4's falling edge
Xinv4p n4 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xinv4n n4 n3 vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
* inv5: wide NMOS offsets slow n4 rise
Xinv5p out n4 vdd vdd sky130_fd_pr__pfet_01v8 w=9.1 l=0.15 ad=2.639 as=2.639 pd=18.78 ps=18.78
Xinv5n out n4 vss vss sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 ad=2.262 as=2.262 pd=16.18 ps=16.18

* ---- F1 hysteresis cells on n0..n3
* s1_i: minimum width, 0.5 um long (hysteresis window)
* t1_i: enable pair next to n_i (disabled, only its drains load n_i)
* t1_i input pair: weak, so the step holds from hot to cold; enable widths trimmed for equal steps
Xs1_0p m0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs1_0n m0 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt1_0pe n0 f1b_0 t1x0 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=0.15 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xt1_0pi t1x0 m0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
Xt1_0ne n0 f1_0 t1y0 vss sky130_fd_pr__nfet_01v8 w=1.57 l=0.15 ad=0.4553 as=0.4553 pd=3.72 ps=3.72
Xt1_0ni t1y0 m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.192 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs1_1p m1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs1_1n m1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt1_1pe n1 f1b_1 t1x1 vdd sky130_fd_pr__pfet_01v8 w=3.59 l=0.15 ad=1.041 as=1.041 pd=7.76 ps=7.76
Xt1_1pi t1x1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
Xt1_1ne n1 f1_1 t1y1 vss sky130_fd_pr__nfet_01v8 w=1.86 l=0.15 ad=0.5394 as=0.5394 pd=4.3 ps=4.3
Xt1_1ni t1y1 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.194 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs1_2p m2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs1_2n m2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt1_2pe n2 f1b_2 t1x2 vdd sky130_fd_pr__pfet_01v8 w=5.7 l=0.15 ad=1.653 as=1.653 pd=11.98 ps=11.98
Xt1_2pi t1x2 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
Xt1_2ne n2 f1_2 t1y2 vss sky130_fd_pr__nfet_01v8 w=2.95 l=0.15 ad=0.8555 as=0.8555 pd=6.48 ps=6.48
Xt1_2ni t1y2 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
Xs1_3p m3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs1_3n m3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt1_3pe n3 f1b_3 t1x3 vdd sky130_fd_pr__pfet_01v8 w=6.19 l=0.15 ad=1.795 as=1.795 pd=12.96 ps=12.96
Xt1_3pi t1x3 m3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.93 l=0.15 ad=0.2697 as=0.2697 pd=2.44 ps=2.44
Xt1_3ne n3 f1_3 t1y3 vss sky130_fd_pr__nfet_01v8 w=3.21 l=0.15 ad=0.9309 as=0.9309 pd=7 ps=7
Xt1_3ni t1y3 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* F1 code inverters: static, minimum
Xc1_0p f1b_0 f1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1_0n f1b_0 f1_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1_1p f1b_1 f1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1_1n f1b_1 f1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1_2p f1b_2 f1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1_2n f1b_2 f1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1_3p f1b_3 f1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1_3n f1b_3 f1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- F2 NOR varactors on n4
* pa: switched PMOS, 0.3 um long, graded for even steps
* pb, nc: park pa's source when off, pb feeds its charge
* na, nb: minimum (fixed load, hold low)
Xv2_0pa f2o0 n4 f2x0 vdd sky130_fd_pr__pfet_01v8 w=2.58 l=0.3 ad=0.7482 as=0.7482 pd=5.74 ps=5.74
Xv2_0pb f2x0 f2b_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_0nc f2x0 f2b_0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_0na f2o0 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_0nb f2o0 f2b_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_1pa f2o1 n4 f2x1 vdd sky130_fd_pr__pfet_01v8 w=2.55 l=0.3 ad=0.7395 as=0.7395 pd=5.68 ps=5.68
Xv2_1pb f2x1 f2b_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_1nc f2x1 f2b_1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_1na f2o1 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_1nb f2o1 f2b_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_2pa f2o2 n4 f2x2 vdd sky130_fd_pr__pfet_01v8 w=2.49 l=0.3 ad=0.7221 as=0.7221 pd=5.56 ps=5.56
Xv2_2pb f2x2 f2b_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_2nc f2x2 f2b_2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_2na f2o2 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_2nb f2o2 f2b_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_3pa f2o3 n4 f2x3 vdd sky130_fd_pr__pfet_01v8 w=2.47 l=0.3 ad=0.7163 as=0.7163 pd=5.52 ps=5.52
Xv2_3pb f2x3 f2b_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_3nc f2x3 f2b_3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_3na f2o3 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_3nb f2o3 f2b_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_4pa f2o4 n4 f2x4 vdd sky130_fd_pr__pfet_01v8 w=2.44 l=0.3 ad=0.7076 as=0.7076 pd=5.46 ps=5.46
Xv2_4pb f2x4 f2b_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_4nc f2x4 f2b_4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_4na f2o4 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_4nb f2o4 f2b_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_5pa f2o5 n4 f2x5 vdd sky130_fd_pr__pfet_01v8 w=2.41 l=0.3 ad=0.6989 as=0.6989 pd=5.4 ps=5.4
Xv2_5pb f2x5 f2b_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_5nc f2x5 f2b_5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_5na f2o5 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_5nb f2o5 f2b_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_6pa f2o6 n4 f2x6 vdd sky130_fd_pr__pfet_01v8 w=2.39 l=0.3 ad=0.6931 as=0.6931 pd=5.36 ps=5.36
Xv2_6pb f2x6 f2b_6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_6nc f2x6 f2b_6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_6na f2o6 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_6nb f2o6 f2b_6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_7pa f2o7 n4 f2x7 vdd sky130_fd_pr__pfet_01v8 w=2.36 l=0.3 ad=0.6844 as=0.6844 pd=5.3 ps=5.3
Xv2_7pb f2x7 f2b_7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_7nc f2x7 f2b_7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_7na f2o7 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_7nb f2o7 f2b_7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_8pa f2o8 n4 f2x8 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=0.3 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xv2_8pb f2x8 f2b_8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_8nc f2x8 f2b_8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_8na f2o8 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_8nb f2o8 f2b_8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_9pa f2o9 n4 f2x9 vdd sky130_fd_pr__pfet_01v8 w=2.32 l=0.3 ad=0.6728 as=0.6728 pd=5.22 ps=5.22
Xv2_9pb f2x9 f2b_9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_9nc f2x9 f2b_9 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_9na f2o9 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_9nb f2o9 f2b_9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_10pa f2o10 n4 f2x10 vdd sky130_fd_pr__pfet_01v8 w=2.31 l=0.3 ad=0.6699 as=0.6699 pd=5.2 ps=5.2
Xv2_10pb f2x10 f2b_10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_10nc f2x10 f2b_10 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_10na f2o10 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_10nb f2o10 f2b_10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_11pa f2o11 n4 f2x11 vdd sky130_fd_pr__pfet_01v8 w=2.29 l=0.3 ad=0.6641 as=0.6641 pd=5.16 ps=5.16
Xv2_11pb f2x11 f2b_11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_11nc f2x11 f2b_11 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_11na f2o11 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_11nb f2o11 f2b_11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_12pa f2o12 n4 f2x12 vdd sky130_fd_pr__pfet_01v8 w=2.27 l=0.3 ad=0.6583 as=0.6583 pd=5.12 ps=5.12
Xv2_12pb f2x12 f2b_12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_12nc f2x12 f2b_12 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_12na f2o12 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_12nb f2o12 f2b_12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_13pa f2o13 n4 f2x13 vdd sky130_fd_pr__pfet_01v8 w=2.26 l=0.3 ad=0.6554 as=0.6554 pd=5.1 ps=5.1
Xv2_13pb f2x13 f2b_13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_13nc f2x13 f2b_13 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_13na f2o13 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_13nb f2o13 f2b_13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_14pa f2o14 n4 f2x14 vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.3 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xv2_14pb f2x14 f2b_14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_14nc f2x14 f2b_14 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_14na f2o14 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_14nb f2o14 f2b_14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_15pa f2o15 n4 f2x15 vdd sky130_fd_pr__pfet_01v8 w=2.24 l=0.3 ad=0.6496 as=0.6496 pd=5.06 ps=5.06
Xv2_15pb f2x15 f2b_15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_15nc f2x15 f2b_15 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_15na f2o15 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_15nb f2o15 f2b_15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_16pa f2o16 n4 f2x16 vdd sky130_fd_pr__pfet_01v8 w=2.22 l=0.3 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
Xv2_16pb f2x16 f2b_16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_16nc f2x16 f2b_16 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_16na f2o16 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_16nb f2o16 f2b_16 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_17pa f2o17 n4 f2x17 vdd sky130_fd_pr__pfet_01v8 w=2.22 l=0.3 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
Xv2_17pb f2x17 f2b_17 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_17nc f2x17 f2b_17 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_17na f2o17 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_17nb f2o17 f2b_17 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_18pa f2o18 n4 f2x18 vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.3 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xv2_18pb f2x18 f2b_18 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_18nc f2x18 f2b_18 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_18na f2o18 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_18nb f2o18 f2b_18 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_19pa f2o19 n4 f2x19 vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.3 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xv2_19pb f2x19 f2b_19 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_19nc f2x19 f2b_19 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_19na f2o19 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_19nb f2o19 f2b_19 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_20pa f2o20 n4 f2x20 vdd sky130_fd_pr__pfet_01v8 w=2.19 l=0.3 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
Xv2_20pb f2x20 f2b_20 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_20nc f2x20 f2b_20 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_20na f2o20 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_20nb f2o20 f2b_20 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_21pa f2o21 n4 f2x21 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.3 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
Xv2_21pb f2x21 f2b_21 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_21nc f2x21 f2b_21 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_21na f2o21 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_21nb f2o21 f2b_21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_22pa f2o22 n4 f2x22 vdd sky130_fd_pr__pfet_01v8 w=2.19 l=0.3 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
Xv2_22pb f2x22 f2b_22 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_22nc f2x22 f2b_22 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_22na f2o22 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_22nb f2o22 f2b_22 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_23pa f2o23 n4 f2x23 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.3 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
Xv2_23pb f2x23 f2b_23 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_23nc f2x23 f2b_23 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_23na f2o23 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_23nb f2o23 f2b_23 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_24pa f2o24 n4 f2x24 vdd sky130_fd_pr__pfet_01v8 w=2.17 l=0.3 ad=0.6293 as=0.6293 pd=4.92 ps=4.92
Xv2_24pb f2x24 f2b_24 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_24nc f2x24 f2b_24 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_24na f2o24 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_24nb f2o24 f2b_24 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_25pa f2o25 n4 f2x25 vdd sky130_fd_pr__pfet_01v8 w=2.16 l=0.3 ad=0.6264 as=0.6264 pd=4.9 ps=4.9
Xv2_25pb f2x25 f2b_25 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_25nc f2x25 f2b_25 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_25na f2o25 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_25nb f2o25 f2b_25 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_26pa f2o26 n4 f2x26 vdd sky130_fd_pr__pfet_01v8 w=2.16 l=0.3 ad=0.6264 as=0.6264 pd=4.9 ps=4.9
Xv2_26pb f2x26 f2b_26 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_26nc f2x26 f2b_26 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_26na f2o26 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_26nb f2o26 f2b_26 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_27pa f2o27 n4 f2x27 vdd sky130_fd_pr__pfet_01v8 w=2.17 l=0.3 ad=0.6293 as=0.6293 pd=4.92 ps=4.92
Xv2_27pb f2x27 f2b_27 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_27nc f2x27 f2b_27 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_27na f2o27 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_27nb f2o27 f2b_27 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_28pa f2o28 n4 f2x28 vdd sky130_fd_pr__pfet_01v8 w=2.17 l=0.3 ad=0.6293 as=0.6293 pd=4.92 ps=4.92
Xv2_28pb f2x28 f2b_28 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_28nc f2x28 f2b_28 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_28na f2o28 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_28nb f2o28 f2b_28 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_29pa f2o29 n4 f2x29 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.3 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
Xv2_29pb f2x29 f2b_29 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_29nc f2x29 f2b_29 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_29na f2o29 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_29nb f2o29 f2b_29 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_30pa f2o30 n4 f2x30 vdd sky130_fd_pr__pfet_01v8 w=2.19 l=0.3 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
Xv2_30pb f2x30 f2b_30 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_30nc f2x30 f2b_30 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_30na f2o30 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_30nb f2o30 f2b_30 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_31pa f2o31 n4 f2x31 vdd sky130_fd_pr__pfet_01v8 w=2.19 l=0.3 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
Xv2_31pb f2x31 f2b_31 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_31nc f2x31 f2b_31 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2_31na f2o31 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_31nb f2o31 f2b_31 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* F2 code inverters: static, minimum
Xc2_0p f2b_0 f2_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_0n f2b_0 f2_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_1p f2b_1 f2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_1n f2b_1 f2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_2p f2b_2 f2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_2n f2b_2 f2_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_3p f2b_3 f2_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_3n f2b_3 f2_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_4p f2b_4 f2_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_4n f2b_4 f2_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_5p f2b_5 f2_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_5n f2b_5 f2_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_6p f2b_6 f2_6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_6n f2b_6 f2_6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_7p f2b_7 f2_7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_7n f2b_7 f2_7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_8p f2b_8 f2_8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_8n f2b_8 f2_8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_9p f2b_9 f2_9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_9n f2b_9 f2_9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_10p f2b_10 f2_10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_10n f2b_10 f2_10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_11p f2b_11 f2_11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_11n f2b_11 f2_11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_12p f2b_12 f2_12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_12n f2b_12 f2_12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_13p f2b_13 f2_13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_13n f2b_13 f2_13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_14p f2b_14 f2_14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_14n f2b_14 f2_14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_15p f2b_15 f2_15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_15n f2b_15 f2_15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_16p f2b_16 f2_16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_16n f2b_16 f2_16 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_17p f2b_17 f2_17 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_17n f2b_17 f2_17 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_18p f2b_18 f2_18 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_18n f2b_18 f2_18 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_19p f2b_19 f2_19 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_19n f2b_19 f2_19 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_20p f2b_20 f2_20 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_20n f2b_20 f2_20 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_21p f2b_21 f2_21 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_21n f2b_21 f2_21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_22p f2b_22 f2_22 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_22n f2b_22 f2_22 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_23p f2b_23 f2_23 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_23n f2b_23 f2_23 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_24p f2b_24 f2_24 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_24n f2b_24 f2_24 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_25p f2b_25 f2_25 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_25n f2b_25 f2_25 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_26p f2b_26 f2_26 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_26n f2b_26 f2_26 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_27p f2b_27 f2_27 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_27n f2b_27 f2_27 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_28p f2b_28 f2_28 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_28n f2b_28 f2_28 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_29p f2b_29 f2_29 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_29n f2b_29 f2_29 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_30p f2b_30 f2_30 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_30n f2b_30 f2_30 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_31p f2b_31 f2_31 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_31n f2b_31 f2_31 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- F3 tri-state varactors on n4
* pi: minimum, 16 span twice an F2 step
* pe, nc: park pi's source when off
* ni, ne: minimum (ni always on)
* no: parks the output when off
Xv3_0pi f3o0 n4 f3x0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_0pe f3x0 f3b_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_0nc f3x0 f3b_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_0ni f3y0 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_0ne f3o0 f3_0 f3y0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_0no f3o0 f3b_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_1pi f3o1 n4 f3x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_1pe f3x1 f3b_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_1nc f3x1 f3b_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_1ni f3y1 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_1ne f3o1 f3_1 f3y1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_1no f3o1 f3b_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_2pi f3o2 n4 f3x2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_2pe f3x2 f3b_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_2nc f3x2 f3b_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_2ni f3y2 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_2ne f3o2 f3_2 f3y2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_2no f3o2 f3b_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_3pi f3o3 n4 f3x3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_3pe f3x3 f3b_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_3nc f3x3 f3b_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_3ni f3y3 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_3ne f3o3 f3_3 f3y3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_3no f3o3 f3b_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_4pi f3o4 n4 f3x4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_4pe f3x4 f3b_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_4nc f3x4 f3b_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_4ni f3y4 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_4ne f3o4 f3_4 f3y4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_4no f3o4 f3b_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_5pi f3o5 n4 f3x5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_5pe f3x5 f3b_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_5nc f3x5 f3b_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_5ni f3y5 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_5ne f3o5 f3_5 f3y5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_5no f3o5 f3b_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_6pi f3o6 n4 f3x6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_6pe f3x6 f3b_6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_6nc f3x6 f3b_6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_6ni f3y6 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_6ne f3o6 f3_6 f3y6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_6no f3o6 f3b_6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_7pi f3o7 n4 f3x7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_7pe f3x7 f3b_7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_7nc f3x7 f3b_7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_7ni f3y7 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_7ne f3o7 f3_7 f3y7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_7no f3o7 f3b_7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_8pi f3o8 n4 f3x8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_8pe f3x8 f3b_8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_8nc f3x8 f3b_8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_8ni f3y8 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_8ne f3o8 f3_8 f3y8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_8no f3o8 f3b_8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_9pi f3o9 n4 f3x9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_9pe f3x9 f3b_9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_9nc f3x9 f3b_9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_9ni f3y9 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_9ne f3o9 f3_9 f3y9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_9no f3o9 f3b_9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_10pi f3o10 n4 f3x10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_10pe f3x10 f3b_10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_10nc f3x10 f3b_10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_10ni f3y10 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_10ne f3o10 f3_10 f3y10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_10no f3o10 f3b_10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_11pi f3o11 n4 f3x11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_11pe f3x11 f3b_11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_11nc f3x11 f3b_11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_11ni f3y11 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_11ne f3o11 f3_11 f3y11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_11no f3o11 f3b_11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_12pi f3o12 n4 f3x12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_12pe f3x12 f3b_12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_12nc f3x12 f3b_12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_12ni f3y12 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_12ne f3o12 f3_12 f3y12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_12no f3o12 f3b_12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_13pi f3o13 n4 f3x13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_13pe f3x13 f3b_13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_13nc f3x13 f3b_13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_13ni f3y13 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_13ne f3o13 f3_13 f3y13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_13no f3o13 f3b_13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_14pi f3o14 n4 f3x14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_14pe f3x14 f3b_14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_14nc f3x14 f3b_14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_14ni f3y14 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_14ne f3o14 f3_14 f3y14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_14no f3o14 f3b_14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_15pi f3o15 n4 f3x15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_15pe f3x15 f3b_15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_15nc f3x15 f3b_15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_15ni f3y15 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_15ne f3o15 f3_15 f3y15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_15no f3o15 f3b_15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* F3 code inverters: static, minimum
Xc3_0p f3b_0 f3_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_0n f3b_0 f3_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_1p f3b_1 f3_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_1n f3b_1 f3_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_2p f3b_2 f3_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_2n f3b_2 f3_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_3p f3b_3 f3_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_3n f3b_3 f3_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_4p f3b_4 f3_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_4n f3b_4 f3_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_5p f3b_5 f3_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_5n f3b_5 f3_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_6p f3b_6 f3_6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_6n f3b_6 f3_6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_7p f3b_7 f3_7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_7n f3b_7 f3_7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_8p f3b_8 f3_8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_8n f3b_8 f3_8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_9p f3b_9 f3_9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_9n f3b_9 f3_9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_10p f3b_10 f3_10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_10n f3b_10 f3_10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_11p f3b_11 f3_11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_11n f3b_11 f3_11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_12p f3b_12 f3_12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_12n f3b_12 f3_12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_13p f3b_13 f3_13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_13n f3b_13 f3_13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_14p f3b_14 f3_14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_14n f3b_14 f3_14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_15p f3b_15 f3_15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_15n f3b_15 f3_15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- estimated ring wires, 0.2 fF/um of wire
* n4: trunk along the 32 NOR and 16 tri-state varactors (75 um), drops to inv4, inv5 and the 96 gates (15 um)
Cw_n4 n4 vss 18f
* out: inv5 to the stage's edge, about 10 um
Cw_out out vss 2f
* F1 nodes: driver, next gate, sense gate and the cell's tri-state, about 10 um each
Cw_n0 n0 vss 2f
Cw_n1 n1 vss 2f
Cw_n2 n2 vss 2f
Cw_n3 n3 vss 2f
* ---- static code buses, 0.1 fF/um: from the stage's edge, about 20 um
Cw_f1_0 f1_0 vss 2f
Cw_f1_1 f1_1 vss 2f
Cw_f1_2 f1_2 vss 2f
Cw_f1_3 f1_3 vss 2f
Cw_f2_0 f2_0 vss 2f
Cw_f2_1 f2_1 vss 2f
Cw_f2_2 f2_2 vss 2f
Cw_f2_3 f2_3 vss 2f
Cw_f2_4 f2_4 vss 2f
Cw_f2_5 f2_5 vss 2f
Cw_f2_6 f2_6 vss 2f
Cw_f2_7 f2_7 vss 2f
Cw_f2_8 f2_8 vss 2f
Cw_f2_9 f2_9 vss 2f
Cw_f2_10 f2_10 vss 2f
Cw_f2_11 f2_11 vss 2f
Cw_f2_12 f2_12 vss 2f
Cw_f2_13 f2_13 vss 2f
Cw_f2_14 f2_14 vss 2f
Cw_f2_15 f2_15 vss 2f
Cw_f2_16 f2_16 vss 2f
Cw_f2_17 f2_17 vss 2f
Cw_f2_18 f2_18 vss 2f
Cw_f2_19 f2_19 vss 2f
Cw_f2_20 f2_20 vss 2f
Cw_f2_21 f2_21 vss 2f
Cw_f2_22 f2_22 vss 2f
Cw_f2_23 f2_23 vss 2f
Cw_f2_24 f2_24 vss 2f
Cw_f2_25 f2_25 vss 2f
Cw_f2_26 f2_26 vss 2f
Cw_f2_27 f2_27 vss 2f
Cw_f2_28 f2_28 vss 2f
Cw_f2_29 f2_29 vss 2f
Cw_f2_30 f2_30 vss 2f
Cw_f2_31 f2_31 vss 2f
Cw_f3_0 f3_0 vss 2f
Cw_f3_1 f3_1 vss 2f
Cw_f3_2 f3_2 vss 2f
Cw_f3_3 f3_3 vss 2f
Cw_f3_4 f3_4 vss 2f
Cw_f3_5 f3_5 vss 2f
Cw_f3_6 f3_6 vss 2f
Cw_f3_7 f3_7 vss 2f
Cw_f3_8 f3_8 vss 2f
Cw_f3_9 f3_9 vss 2f
Cw_f3_10 f3_10 vss 2f
Cw_f3_11 f3_11 vss 2f
Cw_f3_12 f3_12 vss 2f
Cw_f3_13 f3_13 vss 2f
Cw_f3_14 f3_14 vss 2f
Cw_f3_15 f3_15 vss 2f
.ends dco_fine
