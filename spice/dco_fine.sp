* dco_fine: the fine half of the digitally controlled ring (Logara DCO): F1, F2, F3.
*
* Path (six inversions, so out follows in):
*   in -> inv0 -> n0 -> inv1 -> n1 -> inv2 -> n2 -> inv3 -> n3 -> inv4 -> n4 -> inv5 -> out
* The ring's edge crosses this stage once each half period, so a delay change d here moves the
* period by 2d. Codes are thermometer codes; every bit set to 1 lengthens the delay.
*
* F1, hysteresis cells (nodes n0..n3): cell i is the inverter driving n_i, opposed by a tri-state
*   inverter t1_i (enable f1_i) whose input is m_i, the output of a small sense inverter s1_i on
*   n_i. Enabled, t1_i holds n_i at its old level until the driver has pulled n_i past s1_i's
*   threshold: the transition is slowed (one F1 step). Disabled, the cell is only a small load.
*   inv0..inv3 grow by 1.4x a stage (taper) so that inv4 can drive the F2 bank; every cell is a
*   scaled copy (driver, sense inverter, tri-state), and each t1_i width carries a trim factor
*   that evens the four steps (set between the tt and ff spreads: the steps' spread along the
*   chain changes with the corner; cell 0's also depends on the selector's edge at in).
* F2, NOR varactors (node n4): 32 NOR2 gates with inputs n4 and f2b_i = not f2_i. f2_i = 1: the
*   NOR is an inverter of n4, its output swings and its PMOS on n4 (next to the output)
*   forms and loses its channel every cycle: more capacitance, longer delay. f2_i = 0: the output
*   is held low and that PMOS's source floats, so its channel stays away.
* F3, tri-state varactors (node out): 16 tri-state inverters with input out, enabled by f3_i.
*   Enabled, the output swings and the PMOS on the node forms its channel; disabled, it does not.
*   The NMOS on the node sits next to vss (its channel forms in both states), which halves the
*   switched part: minimum devices give an LSB of about 0.3 ps (dev bench) to 0.45 ps (ring).
*
* Stopped ring: the coarse stage stops with every node high, so in = 1, n4 = 0 and the F2
*   varactors' floating PMOS sources start at their running level (started with in = 0 instead,
*   the period drifts by about 4 ps over the first 60 cycles while they settle).
* Settling: a NOR varactor switched off leaves its floating PMOS source to settle over tens of
*   periods (about 8 % of its step one period later, 1 % after 16); switching 16 off at once
*   leaves about 2 ps one period later, decaying over some 20 periods (ring at tt). Switching
*   on is immediate. Benches that step F2 down should let it settle before measuring.
* Fast path devices keep minimum length; the F1 sense inverters (0.5 um) set the hysteresis
*   window; the F2 node PMOS (0.3 um) trades switched capacitance against that settling.
*   A device whose scaled width would fall below the kit's 0.42 um keeps 0.42 um and grows in
*   length instead (same W/L).
* Undrawn block: estimated wire capacitors at 0.1 fF/um, basis beside each.
.subckt dco_fine
+ in out f1_0 f1_1 f1_2 f1_3 f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 f2_7 f2_8 f2_9 f2_10 f2_11 f2_12
+ f2_13 f2_14 f2_15 f2_16 f2_17 f2_18 f2_19 f2_20 f2_21 f2_22 f2_23 f2_24 f2_25 f2_26 f2_27 f2_28
+ f2_29 f2_30 f2_31 f3_0 f3_1 f3_2 f3_3 f3_4 f3_5 f3_6 f3_7 f3_8 f3_9 f3_10 f3_11 f3_12 f3_13
+ f3_14 f3_15 vdd vss

* ---- fast path: inv0..inv4 (F1 drivers, then the F2 node's driver), inv5 drives out
* inv0..inv4: widths x1, x1.4, x2, x2.8, x4 of the base: each stage drives the next one's 1.4x
* larger input, so every F1 node has the same effort (even F1 steps) and inv4 is large enough
* for the F2 bank; inv0 stays small to load the selector trunk little. Minimum length (fast
* path); PMOS 2x NMOS balances rising and falling edges.
Xinv0p n0 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinv0n n0 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv1p n1 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
Xinv1n n1 n0 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xinv2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinv2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinv3p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xinv3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* inv4: drives the F2 node n4. Its PMOS sets n4's rising edge, which carries most of the NOR
* bank's switched capacitance: its width sets the F2 range. Its NMOS (n4 falling, the ring's
* rising traversal) is narrower than the chain's scale to slow that traversal toward the
* other, which the NOR bank makes slower (duty cycle).
Xinv4p n4 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xinv4n n4 n3 vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
* inv5: drives out, the F3 node (16 tri-state varactors, the ring's feedback wire and loads);
* its PMOS sets out's rising edge, which carries the F3 varactors' switched part: sized for the
* F3 range (>= 1.6x the largest F2 step); its NMOS, near the PMOS's width rather than half,
* speeds out's falling edge, which partly offsets the F2 bank's slower rising edge at n4.
Xinv5p out n4 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xinv5n out n4 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- F1: four hysteresis cells on n0..n3. Cell i: sense inverter s1_i (n_i -> m_i) and a
* tri-state inverter t1_i (m_i -> n_i) enabled by f1_i: together a latch that holds n_i at its
* old level until the driver has pulled n_i past the sense inverter's threshold and m_i has
* flipped. The fight adds delay; disabled, the cell adds only its small load.
* s1_i: narrow and 0.5 um long: a small load on n_i, and slow enough that t1_i keeps fighting
*       while n_i passes mid-rail (it drives only t1_i's two gates); scaled with the cell.
* t1_i: input devices (gate m_i) next to the output, enables next to the rails and wider, so the
*       input device sets the strength: well below the driver's (the driver must win at every
*       corner), scaled with the cell and trimmed (x0.78, x0.925, x0.902, x0.879) for equal steps;
*       minimum length (its timing is part of the fast path's).
Xs1_0p m0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs1_0n m0 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt1_0pi n0 m0 t1x0 vdd sky130_fd_pr__pfet_01v8 w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
Xt1_0pe t1x0 f1b_0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.17 l=0.15 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
Xt1_0ni n0 m0 t1y0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.192 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt1_0ne t1y0 f1_0 vss vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14
Xs1_1p m1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.59 l=0.5 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
Xs1_1n m1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.59 l=0.5 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
Xt1_1pi n1 m1 t1x1 vdd sky130_fd_pr__pfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14
Xt1_1pe t1x1 f1b_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.94 l=0.15 ad=0.5626 as=0.5626 pd=4.46 ps=4.46
Xt1_1ni n1 m1 t1y1 vss sky130_fd_pr__nfet_01v8 w=0.54 l=0.15 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
Xt1_1ne t1y1 f1_1 vss vss sky130_fd_pr__nfet_01v8 w=1.29 l=0.15 ad=0.3741 as=0.3741 pd=3.16 ps=3.16
Xs1_2p m2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xs1_2n m2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt1_2pi n2 m2 t1x2 vdd sky130_fd_pr__pfet_01v8 w=1.08 l=0.15 ad=0.3132 as=0.3132 pd=2.74 ps=2.74
Xt1_2pe t1x2 f1b_2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.71 l=0.15 ad=0.7859 as=0.7859 pd=6 ps=6
Xt1_2ni n2 m2 t1y2 vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
Xt1_2ne t1y2 f1_2 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xs1_3p m3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.18 l=0.5 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
Xs1_3n m3 n3 vss vss sky130_fd_pr__nfet_01v8 w=1.18 l=0.5 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
Xt1_3pi n3 m3 t1x3 vdd sky130_fd_pr__pfet_01v8 w=1.48 l=0.15 ad=0.4292 as=0.4292 pd=3.54 ps=3.54
Xt1_3pe t1x3 f1b_3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.69 l=0.15 ad=1.0701 as=1.0701 pd=7.96 ps=7.96
Xt1_3ni n3 m3 t1y3 vss sky130_fd_pr__nfet_01v8 w=1.03 l=0.15 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
Xt1_3ne t1y3 f1_3 vss vss sky130_fd_pr__nfet_01v8 w=2.46 l=0.15 ad=0.7134 as=0.7134 pd=5.5 ps=5.5
* F1 code inverters (f1b_i = not f1_i for the PMOS enables): static, minimum size
Xc1_0p f1b_0 f1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1_0n f1b_0 f1_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1_1p f1b_1 f1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1_1n f1b_1 f1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1_2p f1b_2 f1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1_2n f1b_2 f1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1_3p f1b_3 f1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1_3n f1b_3 f1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- F2: 32 NOR2 varactors on n4; inputs n4 and f2b_i = not f2_i
* pa: the node's PMOS next to the output; its channel is the switched capacitance: with
*     f2_i = 1 the NOR is an inverter of n4 and pa's channel forms and leaves with the node;
*     with f2_i = 0 pb is off, pa's source floats near |Vtp| and its channel stays away.
*     0.3 um long: longer gives more switched capacitance per fixed load, but the floating
*     source then settles slowly after a unit is switched off (a tail: about 15 % of the step
*     at 0.8 um, 8 % at 0.3 um one period later). Widths graded from unit 0 to unit 31
*     (4.34 to 2.24 um): a unit's step grows with the number already on (slower
*     edge at n4), so the first units are wider; this makes the 32 steps even at tt.
* na: the node's NMOS, minimum (a fixed load only); pb, nb: code devices, minimum (static).
Xv2_0pa f2o0 n4 f2x0 vdd sky130_fd_pr__pfet_01v8 w=4.34 l=0.3 ad=1.2586 as=1.2586 pd=9.26 ps=9.26
Xv2_0pb f2x0 f2b_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_0na f2o0 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_0nb f2o0 f2b_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_1pa f2o1 n4 f2x1 vdd sky130_fd_pr__pfet_01v8 w=4.14 l=0.3 ad=1.2006 as=1.2006 pd=8.86 ps=8.86
Xv2_1pb f2x1 f2b_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_1na f2o1 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_1nb f2o1 f2b_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_2pa f2o2 n4 f2x2 vdd sky130_fd_pr__pfet_01v8 w=3.93 l=0.3 ad=1.1397 as=1.1397 pd=8.44 ps=8.44
Xv2_2pb f2x2 f2b_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_2na f2o2 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_2nb f2o2 f2b_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_3pa f2o3 n4 f2x3 vdd sky130_fd_pr__pfet_01v8 w=3.74 l=0.3 ad=1.0846 as=1.0846 pd=8.06 ps=8.06
Xv2_3pb f2x3 f2b_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_3na f2o3 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_3nb f2o3 f2b_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_4pa f2o4 n4 f2x4 vdd sky130_fd_pr__pfet_01v8 w=3.59 l=0.3 ad=1.0411 as=1.0411 pd=7.76 ps=7.76
Xv2_4pb f2x4 f2b_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_4na f2o4 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_4nb f2o4 f2b_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_5pa f2o5 n4 f2x5 vdd sky130_fd_pr__pfet_01v8 w=3.44 l=0.3 ad=0.9976 as=0.9976 pd=7.46 ps=7.46
Xv2_5pb f2x5 f2b_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_5na f2o5 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_5nb f2o5 f2b_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_6pa f2o6 n4 f2x6 vdd sky130_fd_pr__pfet_01v8 w=3.29 l=0.3 ad=0.9541 as=0.9541 pd=7.16 ps=7.16
Xv2_6pb f2x6 f2b_6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_6na f2o6 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_6nb f2o6 f2b_6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_7pa f2o7 n4 f2x7 vdd sky130_fd_pr__pfet_01v8 w=3.15 l=0.3 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
Xv2_7pb f2x7 f2b_7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_7na f2o7 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_7nb f2o7 f2b_7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_8pa f2o8 n4 f2x8 vdd sky130_fd_pr__pfet_01v8 w=3.04 l=0.3 ad=0.8816 as=0.8816 pd=6.66 ps=6.66
Xv2_8pb f2x8 f2b_8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_8na f2o8 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_8nb f2o8 f2b_8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_9pa f2o9 n4 f2x9 vdd sky130_fd_pr__pfet_01v8 w=2.94 l=0.3 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
Xv2_9pb f2x9 f2b_9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_9na f2o9 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_9nb f2o9 f2b_9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_10pa f2o10 n4 f2x10 vdd sky130_fd_pr__pfet_01v8 w=2.85 l=0.3 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
Xv2_10pb f2x10 f2b_10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_10na f2o10 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_10nb f2o10 f2b_10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_11pa f2o11 n4 f2x11 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.3 ad=0.8004 as=0.8004 pd=6.1 ps=6.1
Xv2_11pb f2x11 f2b_11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_11na f2o11 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_11nb f2o11 f2b_11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_12pa f2o12 n4 f2x12 vdd sky130_fd_pr__pfet_01v8 w=2.68 l=0.3 ad=0.7772 as=0.7772 pd=5.94 ps=5.94
Xv2_12pb f2x12 f2b_12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_12na f2o12 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_12nb f2o12 f2b_12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_13pa f2o13 n4 f2x13 vdd sky130_fd_pr__pfet_01v8 w=2.61 l=0.3 ad=0.7569 as=0.7569 pd=5.8 ps=5.8
Xv2_13pb f2x13 f2b_13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_13na f2o13 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_13nb f2o13 f2b_13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_14pa f2o14 n4 f2x14 vdd sky130_fd_pr__pfet_01v8 w=2.56 l=0.3 ad=0.7424 as=0.7424 pd=5.7 ps=5.7
Xv2_14pb f2x14 f2b_14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_14na f2o14 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_14nb f2o14 f2b_14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_15pa f2o15 n4 f2x15 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xv2_15pb f2x15 f2b_15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_15na f2o15 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_15nb f2o15 f2b_15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_16pa f2o16 n4 f2x16 vdd sky130_fd_pr__pfet_01v8 w=2.44 l=0.3 ad=0.7076 as=0.7076 pd=5.46 ps=5.46
Xv2_16pb f2x16 f2b_16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_16na f2o16 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_16nb f2o16 f2b_16 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_17pa f2o17 n4 f2x17 vdd sky130_fd_pr__pfet_01v8 w=2.39 l=0.3 ad=0.6931 as=0.6931 pd=5.36 ps=5.36
Xv2_17pb f2x17 f2b_17 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_17na f2o17 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_17nb f2o17 f2b_17 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_18pa f2o18 n4 f2x18 vdd sky130_fd_pr__pfet_01v8 w=2.36 l=0.3 ad=0.6844 as=0.6844 pd=5.3 ps=5.3
Xv2_18pb f2x18 f2b_18 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_18na f2o18 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_18nb f2o18 f2b_18 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_19pa f2o19 n4 f2x19 vdd sky130_fd_pr__pfet_01v8 w=2.33 l=0.3 ad=0.6757 as=0.6757 pd=5.24 ps=5.24
Xv2_19pb f2x19 f2b_19 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_19na f2o19 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_19nb f2o19 f2b_19 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_20pa f2o20 n4 f2x20 vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.3 ad=0.667 as=0.667 pd=5.18 ps=5.18
Xv2_20pb f2x20 f2b_20 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_20na f2o20 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_20nb f2o20 f2b_20 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_21pa f2o21 n4 f2x21 vdd sky130_fd_pr__pfet_01v8 w=2.28 l=0.3 ad=0.6612 as=0.6612 pd=5.14 ps=5.14
Xv2_21pb f2x21 f2b_21 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_21na f2o21 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_21nb f2o21 f2b_21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_22pa f2o22 n4 f2x22 vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.3 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xv2_22pb f2x22 f2b_22 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_22na f2o22 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_22nb f2o22 f2b_22 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_23pa f2o23 n4 f2x23 vdd sky130_fd_pr__pfet_01v8 w=2.24 l=0.3 ad=0.6496 as=0.6496 pd=5.06 ps=5.06
Xv2_23pb f2x23 f2b_23 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_23na f2o23 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_23nb f2o23 f2b_23 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_24pa f2o24 n4 f2x24 vdd sky130_fd_pr__pfet_01v8 w=2.24 l=0.3 ad=0.6496 as=0.6496 pd=5.06 ps=5.06
Xv2_24pb f2x24 f2b_24 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_24na f2o24 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_24nb f2o24 f2b_24 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_25pa f2o25 n4 f2x25 vdd sky130_fd_pr__pfet_01v8 w=2.24 l=0.3 ad=0.6496 as=0.6496 pd=5.06 ps=5.06
Xv2_25pb f2x25 f2b_25 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_25na f2o25 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_25nb f2o25 f2b_25 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_26pa f2o26 n4 f2x26 vdd sky130_fd_pr__pfet_01v8 w=2.23 l=0.3 ad=0.6467 as=0.6467 pd=5.04 ps=5.04
Xv2_26pb f2x26 f2b_26 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_26na f2o26 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_26nb f2o26 f2b_26 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_27pa f2o27 n4 f2x27 vdd sky130_fd_pr__pfet_01v8 w=2.21 l=0.3 ad=0.6409 as=0.6409 pd=5 ps=5
Xv2_27pb f2x27 f2b_27 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_27na f2o27 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_27nb f2o27 f2b_27 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_28pa f2o28 n4 f2x28 vdd sky130_fd_pr__pfet_01v8 w=2.22 l=0.3 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
Xv2_28pb f2x28 f2b_28 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_28na f2o28 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_28nb f2o28 f2b_28 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_29pa f2o29 n4 f2x29 vdd sky130_fd_pr__pfet_01v8 w=2.22 l=0.3 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
Xv2_29pb f2x29 f2b_29 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_29na f2o29 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_29nb f2o29 f2b_29 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_30pa f2o30 n4 f2x30 vdd sky130_fd_pr__pfet_01v8 w=2.24 l=0.3 ad=0.6496 as=0.6496 pd=5.06 ps=5.06
Xv2_30pb f2x30 f2b_30 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_30na f2o30 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_30nb f2o30 f2b_30 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_31pa f2o31 n4 f2x31 vdd sky130_fd_pr__pfet_01v8 w=2.24 l=0.3 ad=0.6496 as=0.6496 pd=5.06 ps=5.06
Xv2_31pb f2x31 f2b_31 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_31na f2o31 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv2_31nb f2o31 f2b_31 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* F2 code inverters: static, minimum size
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

* ---- F3: 16 tri-state varactors on out; enabled by f3_i (NMOS) and f3b_i (PMOS)
* pi: the node's PMOS next to the output, pe its enable next to vdd: disabled, pi's source
*     floats and its channel never forms; enabled, it forms and leaves with the node.
* ni: the node's NMOS next to vss, ne its enable next to the output: ni's channel forms in
*     both states, so only its small Miller share switches. This split gives the F3 LSB
*     (about 0.35 ps at tt) with minimum devices; all minimum size.
Xv3_0pi f3o0 out f3x0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_0pe f3x0 f3b_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_0ni f3y0 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_0ne f3o0 f3_0 f3y0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_1pi f3o1 out f3x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_1pe f3x1 f3b_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_1ni f3y1 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_1ne f3o1 f3_1 f3y1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_2pi f3o2 out f3x2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_2pe f3x2 f3b_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_2ni f3y2 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_2ne f3o2 f3_2 f3y2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_3pi f3o3 out f3x3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_3pe f3x3 f3b_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_3ni f3y3 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_3ne f3o3 f3_3 f3y3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_4pi f3o4 out f3x4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_4pe f3x4 f3b_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_4ni f3y4 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_4ne f3o4 f3_4 f3y4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_5pi f3o5 out f3x5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_5pe f3x5 f3b_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_5ni f3y5 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_5ne f3o5 f3_5 f3y5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_6pi f3o6 out f3x6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_6pe f3x6 f3b_6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_6ni f3y6 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_6ne f3o6 f3_6 f3y6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_7pi f3o7 out f3x7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_7pe f3x7 f3b_7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_7ni f3y7 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_7ne f3o7 f3_7 f3y7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_8pi f3o8 out f3x8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_8pe f3x8 f3b_8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_8ni f3y8 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_8ne f3o8 f3_8 f3y8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_9pi f3o9 out f3x9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_9pe f3x9 f3b_9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_9ni f3y9 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_9ne f3o9 f3_9 f3y9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_10pi f3o10 out f3x10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_10pe f3x10 f3b_10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_10ni f3y10 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_10ne f3o10 f3_10 f3y10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_11pi f3o11 out f3x11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_11pe f3x11 f3b_11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_11ni f3y11 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_11ne f3o11 f3_11 f3y11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_12pi f3o12 out f3x12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_12pe f3x12 f3b_12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_12ni f3y12 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_12ne f3o12 f3_12 f3y12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_13pi f3o13 out f3x13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_13pe f3x13 f3b_13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_13ni f3y13 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_13ne f3o13 f3_13 f3y13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_14pi f3o14 out f3x14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_14pe f3x14 f3b_14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_14ni f3y14 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_14ne f3o14 f3_14 f3y14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_15pi f3o15 out f3x15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_15pe f3x15 f3b_15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_15ni f3y15 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv3_15ne f3o15 f3_15 f3y15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* F3 code inverters: static, minimum size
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

* ---- estimated wire capacitors (0.1 fF/um of wire)
Cw_n4 n4 vss 5f $ F2 node: trunk along 32 NOR varactors in two rows of 16 at about 3 um pitch (wide PMOS folded in two), about 50 um
Cw_out out vss 3f $ F3 node: trunk along 16 tri-state varactors at about 1.5 um pitch, about 30 um (the ring's feedback wire is the coarse stage's)
Cw_n0 n0 vss 0.5f $ F1 node n0: cell-to-cell wire, about 5 um
Cw_n1 n1 vss 0.5f $ F1 node n1: cell-to-cell wire, about 5 um
Cw_n2 n2 vss 0.5f $ F1 node n2: cell-to-cell wire, about 5 um
Cw_n3 n3 vss 0.5f $ F1 node n3: cell-to-cell wire, about 5 um
Cw_f1_0 f1_0 vss 2f $ code bit f1_0: bus from the stage's edge, about 20 um
Cw_f1_1 f1_1 vss 2f $ code bit f1_1: bus from the stage's edge, about 20 um
Cw_f1_2 f1_2 vss 2f $ code bit f1_2: bus from the stage's edge, about 20 um
Cw_f1_3 f1_3 vss 2f $ code bit f1_3: bus from the stage's edge, about 20 um
Cw_f2_0 f2_0 vss 2f $ code bit f2_0: bus from the stage's edge, about 20 um
Cw_f2_1 f2_1 vss 2f $ code bit f2_1: bus from the stage's edge, about 20 um
Cw_f2_2 f2_2 vss 2f $ code bit f2_2: bus from the stage's edge, about 20 um
Cw_f2_3 f2_3 vss 2f $ code bit f2_3: bus from the stage's edge, about 20 um
Cw_f2_4 f2_4 vss 2f $ code bit f2_4: bus from the stage's edge, about 20 um
Cw_f2_5 f2_5 vss 2f $ code bit f2_5: bus from the stage's edge, about 20 um
Cw_f2_6 f2_6 vss 2f $ code bit f2_6: bus from the stage's edge, about 20 um
Cw_f2_7 f2_7 vss 2f $ code bit f2_7: bus from the stage's edge, about 20 um
Cw_f2_8 f2_8 vss 2f $ code bit f2_8: bus from the stage's edge, about 20 um
Cw_f2_9 f2_9 vss 2f $ code bit f2_9: bus from the stage's edge, about 20 um
Cw_f2_10 f2_10 vss 2f $ code bit f2_10: bus from the stage's edge, about 20 um
Cw_f2_11 f2_11 vss 2f $ code bit f2_11: bus from the stage's edge, about 20 um
Cw_f2_12 f2_12 vss 2f $ code bit f2_12: bus from the stage's edge, about 20 um
Cw_f2_13 f2_13 vss 2f $ code bit f2_13: bus from the stage's edge, about 20 um
Cw_f2_14 f2_14 vss 2f $ code bit f2_14: bus from the stage's edge, about 20 um
Cw_f2_15 f2_15 vss 2f $ code bit f2_15: bus from the stage's edge, about 20 um
Cw_f2_16 f2_16 vss 2f $ code bit f2_16: bus from the stage's edge, about 20 um
Cw_f2_17 f2_17 vss 2f $ code bit f2_17: bus from the stage's edge, about 20 um
Cw_f2_18 f2_18 vss 2f $ code bit f2_18: bus from the stage's edge, about 20 um
Cw_f2_19 f2_19 vss 2f $ code bit f2_19: bus from the stage's edge, about 20 um
Cw_f2_20 f2_20 vss 2f $ code bit f2_20: bus from the stage's edge, about 20 um
Cw_f2_21 f2_21 vss 2f $ code bit f2_21: bus from the stage's edge, about 20 um
Cw_f2_22 f2_22 vss 2f $ code bit f2_22: bus from the stage's edge, about 20 um
Cw_f2_23 f2_23 vss 2f $ code bit f2_23: bus from the stage's edge, about 20 um
Cw_f2_24 f2_24 vss 2f $ code bit f2_24: bus from the stage's edge, about 20 um
Cw_f2_25 f2_25 vss 2f $ code bit f2_25: bus from the stage's edge, about 20 um
Cw_f2_26 f2_26 vss 2f $ code bit f2_26: bus from the stage's edge, about 20 um
Cw_f2_27 f2_27 vss 2f $ code bit f2_27: bus from the stage's edge, about 20 um
Cw_f2_28 f2_28 vss 2f $ code bit f2_28: bus from the stage's edge, about 20 um
Cw_f2_29 f2_29 vss 2f $ code bit f2_29: bus from the stage's edge, about 20 um
Cw_f2_30 f2_30 vss 2f $ code bit f2_30: bus from the stage's edge, about 20 um
Cw_f2_31 f2_31 vss 2f $ code bit f2_31: bus from the stage's edge, about 20 um
Cw_f3_0 f3_0 vss 2f $ code bit f3_0: bus from the stage's edge, about 20 um
Cw_f3_1 f3_1 vss 2f $ code bit f3_1: bus from the stage's edge, about 20 um
Cw_f3_2 f3_2 vss 2f $ code bit f3_2: bus from the stage's edge, about 20 um
Cw_f3_3 f3_3 vss 2f $ code bit f3_3: bus from the stage's edge, about 20 um
Cw_f3_4 f3_4 vss 2f $ code bit f3_4: bus from the stage's edge, about 20 um
Cw_f3_5 f3_5 vss 2f $ code bit f3_5: bus from the stage's edge, about 20 um
Cw_f3_6 f3_6 vss 2f $ code bit f3_6: bus from the stage's edge, about 20 um
Cw_f3_7 f3_7 vss 2f $ code bit f3_7: bus from the stage's edge, about 20 um
Cw_f3_8 f3_8 vss 2f $ code bit f3_8: bus from the stage's edge, about 20 um
Cw_f3_9 f3_9 vss 2f $ code bit f3_9: bus from the stage's edge, about 20 um
Cw_f3_10 f3_10 vss 2f $ code bit f3_10: bus from the stage's edge, about 20 um
Cw_f3_11 f3_11 vss 2f $ code bit f3_11: bus from the stage's edge, about 20 um
Cw_f3_12 f3_12 vss 2f $ code bit f3_12: bus from the stage's edge, about 20 um
Cw_f3_13 f3_13 vss 2f $ code bit f3_13: bus from the stage's edge, about 20 um
Cw_f3_14 f3_14 vss 2f $ code bit f3_14: bus from the stage's edge, about 20 um
Cw_f3_15 f3_15 vss 2f $ code bit f3_15: bus from the stage's edge, about 20 um
.ends dco_fine
