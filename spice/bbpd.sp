* bbpd: sense-amplifier bang-bang phase detector with a retiming flop.
* The architecture, section Blocks (row bbpd) and section Interfaces and timing; design review R4.
*
* ck   delayed divider edge (DTC output); its rising edge fires the sense amplifier.
* ref  50 MHz reference; the sense amplifier samples its level at the ck edge.
* late decision, retimed on the reference's falling edge (R + 10 ns), held until the next one.
*      late = 1: the divider edge came after the reference rising edge (ref already high).
*
* Structure
*  - ref buffer: ref -> rb (complement) -> rt (true). The StrongARM compares rt with rb, so its
*    threshold is the crossing of the buffered reference with its local complement (no bias).
*  - arm latch (NOR SR): set by a short pulse on the reference's falling edge, reset by `done`
*    (the sense amplifier has resolved). The sense-amplifier clock is ck AND arm, so only the
*    first ck edge after a reference falling edge makes a decision: one decision a cycle.
*  - StrongARM latch (tail, input pair, cross-coupled inverters, four precharge switches), with
*    two delayed shunts beside the input pair so it regenerates even when the reference moves
*    during evaluation (see XM7/XM8).
*  - decision latch (NOR SR behind two buffer inverters) holding the result after precharge.
*  - negative-edge master-slave flop (static, transmission gates) clocked by the reference.
* Power: all nodes switch at most once or twice per 20 ns cycle; tens of uW at 50 MHz.
*
* Sizes: L = 0.15 um (minimum) everywhere except the pulse-stretch inverters; the block is slow
* logic at 50 MHz, so gates are near minimum. The ck path (NAND + inverter to the sense-amp
* clock) and the ref path (two inverters) are sized so that the decision flips near zero
* ck-to-ref timing (the figure bbpd_offset_ps of the blocks bench checks it).

.subckt bbpd ck ref late vdd vss

* ---- reference buffer and complement --------------------------------------------------------
* The sense amplifier's inputs rb and rt load nothing else, so no other node's state reaches
* them. I0, I1: matching delay. The sense amplifier's sampling instant lies some 80-100 ps after
* ck's edge (clock gate, then the input pair's integration window), so the reference is delayed
* by about as much through two inverters whose delay tracks the clock path over corners (same
* devices, same edges). I0 and Ic are the loads on the ref port (about 4 fF); l = 0.24 trims the
* flip to +2.5 ps at tt, -3.5 ps at ss and +0.5 ps at ff (1 ps sweep; 0.01 um of l is ~4 ps).
XI0_p n0 ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.24 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XI0_n n0 ref vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.24 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XI1_p n1 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.24 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XI1_n n1 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.24 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* Ia: 1.26/0.64 um drives rb's load (Ib and one sense-amp input gate, about 4 fF) with a
* fast edge, so the sense amplifier sees a steep reference.
XIa_p rb n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XIa_n rb n1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* Ib: drives only the sense amplifier's positive input (about 1.5 fF); small, and sized so
* rt lags rb by one short inverter delay (the decision threshold sits at their crossing).
XIb_p rt rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb_n rt rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Ic, Id: flop clock pair (fb = ref complement, ft = ref true), a branch of its own from the
* ref port: the flop's transmission gates load their clock by an amount that depends on the
* stored bit, and hung on rb (the first try) that load shifted the sense amplifier's threshold
* with the previous decision (about 5 ps in a mismatch sample). Each drives four
* transmission-gate gates and the pulse chain (about 5 fF) at 50 MHz: minimum devices, p/n = 2.
XIc_p fb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIc_n fb ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XId_p ft fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XId_n ft fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Ie, If: pulse-stretch delay for the arm pulse; long channels (l = 1) make each about 0.2 ns
* so the set pulse (ft low while d2 still low) lasts about 0.5 ns at ff, ample for the latch.
XIe_p d1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIe_n d1 fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIf_p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIf_n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* setp = NOR(ft, d2): a pulse after the reference's falling edge only. Minimum NOR (series
* pfets at 2x width) driving one NOR input of the arm latch.
XNs_p1 ns1 ft vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNs_p2 setp d2 ns1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNs_n1 setp ft vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNs_n2 setp d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- arm latch: arm = NOR(done, armb), armb = NOR(setp, arm) ------------------------------------
* Minimum NOR gates (series pfets 0.84 um); they drive one gate input each (< 2 fF).
XNa_p1 na1 done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNa_p2 arm armb na1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNa_n1 arm done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNa_n2 arm armb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNb_p1 nb1 setp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNb_p2 armb arm nb1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNb_n1 armb setp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNb_n2 armb arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- sense-amp clock gate: sclk = ck AND arm ----------------------------------------------------
* NAND: ck sees one 0.64 um nfet and one 0.84 um pfet gate (about 2 fF on the DTC output);
* series nfets 0.64 um give a fall similar to the single 0.84 um pfet rise.
XGn_p1 ng ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGn_p2 ng arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGn_n1 ng ck gn1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XGn_n2 gn1 arm vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* clock driver: loads are the tail (1.5 um) and four precharge pfets (4 x 0.42 um), about
* 6 fF with wire; 1.26 um pfet gives a rising edge of about 40 ps at tt, so the tail turns on
* crisply and the sampling instant is sharp.
XGi_p sclk ng vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XGi_n sclk ng vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* sclkd: sclk delayed by two minimum inverters (about 40 ps at tt) for the shunts below; the
* delay sets the sampling window and tracks the clock path over corners.
XGd1_p sclkb sclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGd1_n sclkb sclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGd2_p sclkd sclkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XGd2_n sclkd sclkb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* ---- StrongARM sense amplifier ----------------------------------------------------------------
* tail: 1.5 um so evaluation starts within tens of ps of sclk; larger gains nothing since the
* inputs are full-swing except during the reference edge.
XM0 tail sclk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* input pair: full-swing inputs, so a 10 mV mismatch offset is well under 1 ps of timing (rt - rb
* slews tens of mV/ps); 0.84 um keeps the load on rt and rb small. (The offset's spread over the
* 16 mismatch samples, -3.5 to +8.5 ps, comes from the delays of the two paths, not the pair.)
XM1 xn rt tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM2 xp rb tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* shunts: the inputs are full-swing and keep moving while the latch regenerates; when the
* reference crosses during evaluation, one input device turns fully off and its side could no
* longer fall (at first, a near-flip decision hung for hundreds of ps and the decision latch kept
* the previous cycle's bit: a 3-5 ps hysteresis in mismatch samples). After a short delay (sclkd,
* two inverters behind sclk) these equal devices give both sides a path to the tail, so the
* latch regenerates from the difference the inputs built up in the first ~50 ps. 1.5 um: a
* path as strong as an input device plus margin.
XM7 xn sclkd tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM8 xp sclkd tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* cross-coupled pair: nfets 0.84 um (regeneration), pfets 0.84 um (restore the high side).
XM3 outn outp xn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM4 outp outn xp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM5 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM6 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* precharge switches: minimum width; they have a whole reference cycle to restore the nodes.
XS1 outn sclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2 outp sclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3 xn sclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4 xp sclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- decision latch ------------------------------------------------------------------------
* The sense-amp outputs first drive two identical inverters (Bp, Bn) and the done NAND; the latch
* hangs behind the inverters. A latch gate straight on the outputs loads them according to the
* previous decision (a NAND input's capacitance depends on its other input); with the NAND latch
* there, the flip at tt moved by 1-2 ps with the previous cycle's decision, and the inverters
* removed that. The inverter outputs are low during every precharge whatever the history, so
* both sides see the same load each cycle.
* Minimum inverters (0.42/0.84 um): each drives one NOR input (about 1.5 fF).
XBp_p opb outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBp_n opb outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBn_p onb outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBn_n onb outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NOR SR latch: q = NOR(opb, qb), qb = NOR(onb, q). outn low (ref was high at ck) makes onb = 1,
* so qb = 0 and q = 1 (late); outp low makes q = 0. Both low (precharge) holds.
* Minimum NORs (series pfets 0.84 um); they drive each other and the flop's input (< 3 fF).
XLq_p1 lq1 opb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLq_p2 q qb lq1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLq_n1 q opb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLq_n2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLb_p1 lb1 onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLb_p2 qb q lb1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLb_n1 qb onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLb_n2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* done = NAND(outp, outn): high once either output has fallen (the amplifier has resolved); it
* loads both outputs alike and sees the same precharged state every cycle. Series nfets 0.64 um
* so done rises within about one gate delay of the decision.
XLd_p1 done outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLd_p2 done outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLd_n1 done outp ld1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLd_n2 ld1 outn vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* ---- retiming flop, captures q on the reference's falling edge ----------------------------------
* master transparent while ref is high (ft = 1), slave while ref is low. Transmission gates and
* inverters at minimum size: 50 MHz, a few fF each node. Keeper inverters (mb -> mk, sb -> sk)
* are long-channel (l = 0.5) so the transmission gates overpower them without a fight.
XTm1_n q ft m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTm1_p q fb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIm_p mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIm_n mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKm_p mk mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKm_n mk mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTm2_n mk fb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTm2_p mk ft m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTs1_n mb fb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTs1_p mb ft s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIs_p sb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIs_n sb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKs_p sk sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKs_n sk sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTs2_n sk ft s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTs2_p sk fb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter (s = not q): drives the wire to the logic's input flop (about 20 fF at the
* hard macro edge); 1.68/0.84 um gives edges under 0.2 ns, far inside the 10 ns retime window.
XIo_p late s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XIo_n late s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- estimated wires (undrawn leaf; 0.1 fF/um) --------------------------------------------------
* rb and rt: about 10 um each from the reference buffer to the sense-amp input pair.
Cw_rb rb vss 1f
Cw_rt rt vss 1f
* sclk: about 10 um from the clock driver to the tail and the four precharge switches.
Cw_sclk sclk vss 1f
* sense-amp outputs: about 5 um each to the latch and done gates (kept equal for balance).
Cw_outp outp vss 0.5f
Cw_outn outn vss 0.5f
* done -> arm latch -> clock gate loop: about 10 um in all, 5 um each net.
Cw_done done vss 0.5f
Cw_arm arm vss 0.5f
* flop clocks ft, fb: about 15 um each along the four transmission gates.
Cw_ft ft vss 1.5f
Cw_fb fb vss 1.5f
.ends bbpd
