* dtc: digital-to-time converter (loaded inverter line, 9x8 transmission-gate selector,
* switched MIM fine loads). The architecture, section Blocks (row dtc) and section Interfaces and
* timing; design review R4 and R8.
*
* in     divider output pulse (1.5-4 ns wide, one rising edge per 20 ns); only its rising edge
*        is timed.
* out    delayed copy of in (same polarity); its rising edge clocks the detector (bbpd ck).
* dsel1_r one-hot row r (0..8), dsel2_c one-hot column c (0..7): tap t = 8*r + c (0..71).
* dcap_i binary fine load, 1 = load added (LSB first). Code c = 32*t + fine, 0..2303; the delay
*        rises with the code. Complements of all code bits are made here.
*
* Signal path (polarities for a rising `in`)
*   in -> I1 -> F -> f (rises; the five fine bits hang on f)
*   f -> 72 taps; tap k = two line inverters (A, B) with one MIM unit on each node, so every tap
*        passes one rising and one falling edge and all taps keep the polarity of f;
*        a last line inverter (XEND) loads tap 71 as every other tap is loaded by its successor.
*   tap node -> tap buffer (inverts) -> TG1 (dsel2, column) -> row node (8 per row)
*   row node -> row buffer (inverts) -> TG2 (dsel1, row) -> final node -> O1 -> O2 -> out.
*   The tap and row buffers isolate the line from the selector: a selected switch loads only its
*   buffer, never a line node, so the tap delays do not depend on the code (no staircase).
*
* Fine loads and their tracking of the tap delay (review R8). A tap here is two thirds transistor
* delay (an unloaded inverter pair alone is 2/3 of it) and one third MIM load, and the MIM unit
* moves by +31 % / -25 % (cap high / low) between the corners, the transistors much less: a fine
* load of MIM alone would stray from one tap by about +17 % at ss and -19 % at ff (measured, sizing
* runs of this project). A fine unit is therefore a transmission gate, one MIM unit (the same
* 1 x 1 um unit as the tap loads) and a MOS gate load (nfet 0.55 um + pfet 1.1 um gates), on a
* fine node f that RISES for a rising input: measured against the tap delay over tt/ss/ff, a MIM
* on a rising node moves +12 % / -15 %, a gate load -14 % / +14 %, the switch plus MIM about 0 %.
* f is driven by F, three parallel copies of the line inverter, so the fine steps scale with the
* line's own device; eight units are always in (base load, for linearity). Measured (fine-code
* runs of the blocks bench, 10 ps step): full fine span (32 LSB) over one tap 0.998 / 1.016 / 0.975
* at tt / ss / ff; fine codes linear to 0.29 / 0.49 / 0.25 ps peak.
* Bit i is 2^i units: 2^i fingers of each unit device and 2^i MIM units, with 2^i-fold gate
* drivers (see dtc_capdrv), so the binary weights are exact copies of one unit.
*
* Mismatch (16-sample rows): the selector paths are the largest part. The tap and row buffers and
* both switch levels are sized for it (tap buffer 2.0/5.6, column switch 2.0, row buffer 3.0/8.4,
* row switch 3.0 um): measured spread of one path's delay about 1.1 ps (tap -> row node) and
* 0.6-1.2 ps (row node -> out), against 2.0 and 1.9 ps with 0.84-1.5 um devices; tap-to-tap spread
* of the line 0.7 ps (1.5/4.2 um inverters: 0.9 ps). INL over 5 samples at tt: 4.8 to 6.1 ps.
*
* Devices: SKY130 sky130_fd_pr__nfet_01v8 / pfet_01v8 and sky130_fd_pr__cap_mim_m3_1 only.
* Every transistor carries drain/source areas and perimeters of a single-finger layout (diffusion
* 0.29 um long; k-fold devices as k fingers) so its junction capacitance is counted; the MIM
* bottom plate (c1, metal3) is on vss everywhere, so its parasitic is shorted.
* Wires (undrawn block): C elements at 0.1 fF/um, each with the wire it stands for.
* Sizes: tap delay about 57 / 75 / 99 ps at ff / tt / ss, so the range is about 4.1 ns at ff
* (row dtc_range needs 2.75 ns); LSB = tap/32, about 2.3 ps at tt. Power about 0.8 mW at 50 MHz.

* ---- line inverter ----------------------------------------------------------------------------
* 2.0/5.6 um: with one MIM unit on each node and the tap buffer a tap (two stages) is about 75 ps
* at tt; wider than minimum so that threshold mismatch, which adds up along the line, stays small
* (tap-to-tap spread 0.7 ps, the line's share of the INL about 3-4 ps in the 16 samples).
.subckt dtc_inv a y vdd vss
* pfet 2.8 times the nfet: equal pull-up and pull-down, so a pulse keeps its width along the line
* although the tap node carries the tap buffer and the middle node does not (measured: width
* change +0.15 / -0.76 / +0.44 ps a tap at tt / ss / ff; 2.3 ps a tap with a ratio of 2)
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dtc_inv

* ---- select line driver: a select input -> complement tb -> true t, both driven here -------------
* The selects reach the switch gates through these two inverters, so a switch gate is held by a
* known driver whatever drives the input pin, and a passing edge, which couples into the gate
* through the switch's channel, moves the gate by little and for a short time (tens of mV, 40 ps).
* 1.26/3.5 um: a column line carries 9 switch gates (2 um each) and 60 um of wire (about 35 fF);
* it settles within 0.3 ns of a select change.
.subckt dtc_seldrv a t tb vdd vss
XP1 tb a vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XN1 tb a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP2 t tb vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XN2 t tb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends dtc_seldrv

* ---- fine bit driver: dcap -> p (minimum) -> t (true) -> tb (complement), t and tb k-fold ---------
* A fine switch passes f's edge into its MIM unit; through the switch's channel the edge couples
* into the switch gates. If a bit's gates were held by a driver that does not grow with the bit,
* the large bits' gates would bounce more, their switches would open a little during the edge and
* the large bits would weigh less than their units (measured with minimum complement inverters:
* the 16-unit bit weighed 15.1 LSB, code 15 -> 16 stepped 0.15 ps instead of 2.4 ps). Here every
* unit's gates have their own share of the driver (0.5/1.0 um a unit, k fingers), so every unit
* sees the same gate bounce and the weights stay binary (after the fix: code 15 -> 16 steps as
* every other code).
.subckt dtc_capdrv a t tb vdd vss k=1
* p: minimum inverter, the only load on the dcap pin (about 2 fF)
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

* ---- one tap: two line inverters, their MIM loads, tap buffer and column switch ----------------
* in: previous tap node; out: this tap node; cs/csb: column select; o: the row node.
.subckt dtc_tap in out cs csb o vdd vss
XA in m vdd vss dtc_inv
XB m out vdd vss dtc_inv
* one MIM unit (1 x 1 um, 2.6 fF at tt) on each node: the tap load, the same unit as the fine loads
XCm m vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCn out vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* wire of each line node: 6 um (one row pitch; every stage wire is routed to the length of the
* row turn so that all taps are loaded alike) at 0.1 fF/um
Cwm m vss 0.6f
Cwn out vss 0.6f
* tap buffer: isolates the line node from the selector (a selected switch never loads a line
* node); 2.0/5.6 um drives the row node through the switch with little mismatch (0.84/1.68 um:
* 2.0 ps spread of the tap -> row node delay; 2.0/5.6 um: about 1 ps); adds about 9 fF to the tap
* node, part of the tap load
XTBP tb out vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
XTBN tb out vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tap buffer to its switch: 1 um of wire
Cwtb tb vss 0.1f
* column switch (transmission gate, full swing both ways): 2.0 um each, on-resistance about
* 1 kOhm against the row node (8 switches, wire and row buffer, about 40 fF); smaller switches
* let their resistance mismatch through into the row node's delay
XT1N tb cs o vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1P tb csb o vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dtc_tap

* ---- one row: 8 taps, row node, row buffer, row switch to the final node -----------------------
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
* row buffer: isolates the row node from the row switch, so the row node's delay does not depend
* on which row is selected; 3.0/8.4 um: its threshold mismatch against the row node's slow edge
* and its drive into the trunk and the final node (about 60 fF) vary little from row to row
XRBP rb o vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
XRBN rb o vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* row trunk to the row switches at the middle of the 9 rows: every trunk is routed to 30 um
* (equal trunks: the farthest row is about 27 um away)
Cwrb rb vss 3.0f
* row switch: 3.0 um each, on-resistance about 0.6 kOhm against the final node (9 switches, O1,
* wire: about 60 fF); row -> out spread 0.35 ps in a one-row study, 1.9 ps with 1.0 um switches
XT2N rb rs fin vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XT2P rb rsb fin vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends dtc_row

* ---- one fine bit: k units (switch and MOS gate load as k fingers of the unit device; its k MIM
* units are on c). k parallel fingers (nf = k) keep each finger the unit's width, so the model
* bin, the junctions (areas and perimeters are k times the unit's) and the mismatch all scale
* exactly with k: the binary weights are exact copies of one unit.
* f: fine node; c: the bit's load node; en/enb: dcap bit and complement.
.subckt dtc_fbit f c en enb vdd vss k=1
* switch: 0.84 um a unit (switch time constant about 2 kOhm x 5 fF = 10 ps, small against the
* fine node's edge); with the gate load below it sets the unit's weight, see the header
XTN f en c vss sky130_fd_pr__nfet_01v8 w={k*0.84} l=0.15 nf={k} ad={k*0.2436} as={k*0.2436} pd={k*2.26} ps={k*2.26}
XTP f enb c vdd sky130_fd_pr__pfet_01v8 w={k*0.84} l=0.15 nf={k} ad={k*0.2436} as={k*0.2436} pd={k*2.26} ps={k*2.26}
* MOS gate load, 0.55 + 1.1 um a unit: its corner trend opposes the MIM's, so the unit tracks
* the tap delay over the corners (see the header)
XGN vss c vss vss sky130_fd_pr__nfet_01v8 w={k*0.55} l=0.15 nf={k} ad={k*0.1595} as={k*0.1595} pd={k*1.68} ps={k*1.68}
XGP vdd c vdd vdd sky130_fd_pr__pfet_01v8 w={k*1.1} l=0.15 nf={k} ad={k*0.319} as={k*0.319} pd={k*2.78} ps={k*2.78}
* the bit's load node runs along its k MIM units (1.84 um pitch each): 0.184 fF a unit
Cw c vss {k*0.184e-15}
.ends dtc_fbit

* ---- input stage, fine node and the five fine bits (a subcircuit of its own so that a bench
* can time the fine codes on it with a short line, see the blocks bench) ----------------------
.subckt dtc_front in f dcap_0 dcap_1 dcap_2 dcap_3 dcap_4 vdd vss
* fine bit drivers (true and complement, k-fold for bit k)
XD0 dcap_0 den_0 dcb_0 vdd vss dtc_capdrv k=1
XD1 dcap_1 den_1 dcb_1 vdd vss dtc_capdrv k=2
XD2 dcap_2 den_2 dcb_2 vdd vss dtc_capdrv k=4
XD3 dcap_3 den_3 dcb_3 vdd vss dtc_capdrv k=8
XD4 dcap_4 den_4 dcb_4 vdd vss dtc_capdrv k=16

* I1: 2.5 line inverters (5.0/14.0 um); drives F's 3-fold gate at a fan-out of 1.2 so that f's
* edge, not I1's, sets the fine delay (keeps the fine steps linear); `in` sees about 25 fF
XI1P a1 in vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XI1N a1 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* F: 3 parallel copies of the line inverter (3 fingers of 2.0/5.6 um), so the fine loads are
* driven by the line's own device and track it over the corners; with the unit below the full fine
* span (32 LSB) is one tap delay
XFP f a1 vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 nf=3 ad=4.872 as=4.872 pd=35.34 ps=35.34
XFN f a1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
* fine node wire: along the 39 fine MIM units (72 um) to the first tap
Cwf f vss 7f
* base load: 8 units always switched in. Delay against load is convex for a light node (the first
* units add less than the later ones: a 1.2 ps bow over the 32 codes at ss); 8 units of fixed load
* move the fine codes onto the straighter part (bow 0.5 ps at ss, 0.3 ps at tt)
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

* ---- select drivers (true and complement of every select, made here) ---------------------------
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

* ---- the line and the selector: 9 rows of 8 taps -------------------------------------------------
XR0 f  e0 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2b_0 s2b_1 s2b_2 s2b_3 s2b_4 s2b_5 s2b_6 s2b_7 s1_0 s1b_0 fin vdd vss dtc_row
XR1 e0 e1 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2b_0 s2b_1 s2b_2 s2b_3 s2b_4 s2b_5 s2b_6 s2b_7 s1_1 s1b_1 fin vdd vss dtc_row
XR2 e1 e2 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2b_0 s2b_1 s2b_2 s2b_3 s2b_4 s2b_5 s2b_6 s2b_7 s1_2 s1b_2 fin vdd vss dtc_row
XR3 e2 e3 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2b_0 s2b_1 s2b_2 s2b_3 s2b_4 s2b_5 s2b_6 s2b_7 s1_3 s1b_3 fin vdd vss dtc_row
XR4 e3 e4 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2b_0 s2b_1 s2b_2 s2b_3 s2b_4 s2b_5 s2b_6 s2b_7 s1_4 s1b_4 fin vdd vss dtc_row
XR5 e4 e5 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2b_0 s2b_1 s2b_2 s2b_3 s2b_4 s2b_5 s2b_6 s2b_7 s1_5 s1b_5 fin vdd vss dtc_row
XR6 e5 e6 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2b_0 s2b_1 s2b_2 s2b_3 s2b_4 s2b_5 s2b_6 s2b_7 s1_6 s1b_6 fin vdd vss dtc_row
XR7 e6 e7 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2b_0 s2b_1 s2b_2 s2b_3 s2b_4 s2b_5 s2b_6 s2b_7 s1_7 s1b_7 fin vdd vss dtc_row
XR8 e7 e8 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2b_0 s2b_1 s2b_2 s2b_3 s2b_4 s2b_5 s2b_6 s2b_7 s1_8 s1b_8 fin vdd vss dtc_row
* end load: a line inverter on tap 71, so the last tap is loaded like every other (without it the
* last tap is 8 ps short at tt)
XEND e8 eend vdd vss dtc_inv

* ---- final node and output ------------------------------------------------------------------------
* final node: the 9 row switches sit together at the middle, 10 um to O1
Cwfin fin vss 1f
* O1: 2.0/5.6 um, restores the edge after the two switch levels (common to all paths, so its
* mismatch does not enter the INL)
XO1P o1 fin vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
XO1N o1 fin vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* O2: 3.0/8.4 um, drives the wire to the detector and its clock input (about 7 fF) with a fast edge
XO2P out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
XO2N out o1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* output wire to the detector's ck input: 50 um
Cwout out vss 5f
.ends dtc
