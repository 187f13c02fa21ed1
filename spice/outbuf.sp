* outbuf: glitch-free gated output buffer driving the 0.5 pF clock-tree load.
* The architecture, section Blocks (row outbuf); design review R11.
*
* in   the ring's node (the DCO output); the leaf puts one small inverter on it (<= 5 fF).
* oe   asynchronous output enable from the logic (50 MHz domain).
* out  the clock output; 0.5 pF of clock tree lives in the bench, not here.
*
* Structure
*  - I1 (small) then I2 restore the ring's edge: ai is the ring's clock, true polarity.
*  - oe is retimed on the ring's own clock: F1 captures it on the rising edge of in, F2 takes
*    F1 on the falling edge (half a period for F1 to resolve). en changes only just after a
*    falling edge of in, while in is low, so the gate below can neither cut nor start a pulse:
*    the output never shows a runt when oe changes. Static transmission-gate flops (the ring
*    may stand stopped; oe may stay low for microseconds at 125 C).
*  - NAND(ai, en) then the final inverter I4: out = in AND en; out rests low when disabled.
* Taper: path effort (500 fF / 2.4 fF) x 4/3 (NAND) = 280 over four stages, about 4 a stage:
* I1 2.4 fF -> I2 ~13 fF -> NAND ~45 fF -> I4 ~170 fF -> 500 fF. The first sizing (I4 24/52 um,
* NAND 8/9 um) gave 150 ps rises at ss; the devices were widened for edges. P/N ratios were then
* trimmed at tt (ring-like source, 600 MHz) so rising and falling edges cross the chain in
* nearly equal times: in-to-out delay 268 ps rising, 262 ps falling; the buffer moves the duty
* cycle by -0.4 % at tt, -1.6 % at ss, +0.8 % at ff at 600 MHz (same source).

.subckt outbuf in oe out vdd vss

* ---- clock path ------------------------------------------------------------------------------
* I1: the only load on the ring node: 0.5/1.4 um at minimum length, 2.4 fF measured (charge
* drawn over an edge, the blocks bench's outbuf_cin_ff; the row allows 5 fF). P/N = 2.8: at
* P/N = 2 its output rose 17 ps slower than it fell, the largest single skew in the chain.
XI1_p a in vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XI1_n a in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* I2: fanout about 5 from I1 (about 13 fF); drives the NAND's clock input (about 45 fF), the
* flop clock inverter and eight transmission-gate gates (about 8 fF); 3/8 um keeps its rise
* and fall within 10 ps of each other.
XI2_p ai a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XI2_n ai a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Ick: local complement of the clock for the flops (ckb = not in); minimum, it drives eight
* transmission-gate gates (about 5 fF).
XIck_p ckb ai vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIck_n ckb ai vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- F1: captures oe on the rising edge of in (master open while in is low) -----------------------
* Minimum transmission gates and inverters: the flop runs at the ring's rate but its data
* (oe) is quasi-static. Keepers are long-channel (l = 0.5) so the gates overpower them.
XT1a_n oe ckb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1a_p oe ai m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1m_p m1b m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1m_n m1b m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1m_p m1k m1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1m_n m1k m1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1b_n m1k ai m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1b_p m1k ckb m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1c_n m1b ai s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1c_p m1b ckb s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1s_p q1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1s_n q1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1s_p s1k q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1s_n s1k q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1d_n s1k ckb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1d_p s1k ai s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* q1 = oe as sampled at the rising edge of in (m1b = s1 = not oe).

* ---- F2: captures q1 on the falling edge of in (master open while in is high) -------------------
* Same devices and reasons as F1. F2's slave closes when ckb falls (one minimum inverter after
* ai rises) while q1 moves only after F1's slave gate, an inverter and F2's master gate: the
* hold margin is about three gate delays.
XT2a_n q1 ai m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2a_p q1 ckb m2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2m_p m2b m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2m_n m2b m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2m_p m2k m2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2m_n m2k m2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2b_n m2k ckb m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2b_p m2k ai m2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2c_n m2b ckb s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2c_p m2b ai s2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2s_p s2b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2s_n s2b s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2s_p s2k s2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2s_n s2k s2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2d_n s2k ai s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2d_p s2k ckb s2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* s2 = not q1 after the falling edge. Ien drives the NAND's enable input (about 50 fF, static
* between changes); 1.0/2.0 um settles it within about 0.2 ns, well inside the half period
* (0.83 ns at 600 MHz) before the next rising edge of in (runts 0 at tt, ss and ff).
XIen_p en s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIen_n en s2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- output gate and driver ---------------------------------------------------------------------
* NAND(ai, en) -> g: ai on the top nfet (nearest the output, the fast input), en at the bottom.
* Series nfets 10 um each (about a 5 um inverter's pull-down), pfets 18 um: g's fall and rise
* through the NAND were 52 and 76 ps with 12/15 um, 59 and 66 ps now. It drives I4 (about
* 170 fF); its ai input is about 45 fF, fanout 3.5 from I2.
XNg_p1 g ai vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XNg_p2 g en vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XNg_n1 g ai ng1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNg_n2 ng1 en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* I4: the driver of the 0.5 pF tree: 26 um nfet and 74 um pfet (P/N 2.85, the kit's mobility
* ratio) give 10-90 % edges of about 96 ps at tt and 120 ps at ss (row: 150 ps) with rise and
* fall within 15 ps of each other; power at 600 MHz about 1.5 mW (row: 3 mW), most of it the
* load's C V^2 f (1 mW).
XI4_p out g vdd vdd sky130_fd_pr__pfet_01v8 w=74 l=0.15 ad=21.46 as=21.46 pd=148.58 ps=148.58
XI4_n out g vss vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58

* ---- estimated wires (undrawn leaf; 0.1 fF/um) --------------------------------------------------
* ai: about 20 um from I2 to the NAND and the two flops.
Cw_ai ai vss 2f
* g: about 15 um from the NAND to the wide driver's gate fingers.
Cw_g g vss 1.5f
* en: about 10 um from the enable inverter to the NAND.
Cw_en en vss 1f
* out: about 20 um inside the leaf to its output pin (the tree beyond is the bench's load).
Cw_out out vss 2f
.ends outbuf
