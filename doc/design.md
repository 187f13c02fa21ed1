# Logara: the design as built

Logara is a fractional-N digital PLL IP in SKY130. From a 50 MHz reference it makes the 400 to
600 MHz fabric clock of a network-on-chip, at 1.8 V ±5 % over -40 to 125 °C (the
specification). A bang-bang detector compares the reference with the divider's output after a
digital-to-time converter (DTC) has delayed it. The DTC cancels the residue of the first-order
accumulator that dithers the divide ratio. A digital proportional-integral filter tunes a
ring oscillator (DCO) through a coarse band and three fine stages. The analog blocks are
hand-written SPICE on the kit's devices, the logic is synthesisable SystemVerilog, and the
benches are plain ngspice decks driven by Python.

Figures below name the run or file that gave them. Design values are marked as such. "Sign-off
run" means the sign-off run of commit f55927f (blocks bench at tt, ss and ff). That run came
before junction geometry was added to every device, and it has not been rerun since.

## Loop numbers

| quantity | value | source |
|---|---|---|
| reference | 50 MHz, one decision a reference cycle | specification |
| ratio N | N_INT + FRAC / 2^16, 8.0 to 12.0 (N_INT 8..12, 12 only with FRAC 0) | `rtl/regs.sv`, commit check |
| test points | N = 9.375 (468.75 MHz, FRAC 24576); N = 9 + 1/64 (FRAC 1024) | specification; register reset values |
| loop bandwidth | 1.5 MHz | specification |
| detector jitter used for the gains | σ = 8 ps, K_bb = 0.8 / σ | design value (review R12) |
| proportional step | 1.9 ps of edge movement a decision | design value, from 2π·BW / (f_ref·K_bb) |
| integral step | Ki = Kp/16 to Kp/32 | design range. The loop bench sets it from the fitted F3 step |
| F3 LSB | 0.44 / 0.54 / 0.36 ps of period (tt / ss / ff) | blocks bench, DCO part, development runs of 2026-12-22 (F3 on n4) |
| coarse step | 112 / 144 / 87 ps of period (tt / ss / ff) | sign-off run |
| DTC LSB | 2.34 / 3.11 / 1.78 ps (tt / ss / ff) | sign-off run |
| DTC range | 5.40 / 7.15 / 4.10 ns (tt / ss / ff) | sign-off run |
| latency | decision used two reference edges after the edge it judged | `rtl/` timing, below |

## Blocks

Leaves are one subcircuit a file in `spice/`. `spice/dco.sp` and `spice/logara.sp` hold
instances only. Buses are written `name_i` in the netlists.

| leaf | ports | what it is |
|---|---|---|
| `dco_coarse` | `en fb out cdis_0..46 s1_0..7 s2_0..5 vdd vss` | NAND enable, 47 OR2 cells, 48 taps through 6 × 8:1 then 6:1 transmission-gate selectors. Band k selects tap k; `cdis_i` = 1 holds cell i high. `en` = 0 stops the ring with every node high |
| `dco_fine` | `in out f1_0..3 f2_0..31 f3_0..15 vdd vss` | F1: 4 hysteresis cells. F2: 32 NOR varactors. F3: 16 tri-state varactors. Thermometer codes, and each bit set lengthens the period |
| `mmd` | `clk rst p_0 p_1 p_2 out clk2 vdd vss` | three TSPC 2/3 cells, N = 8 + 4·p_2 + 2·p_1 + p_0. `clk2` comes from its own ÷2 flop. A ratio written at R_k sets cycle k+1 |
| `dtc` | `in out dsel1_0..8 dsel2_0..7 dcap_0..4 vdd vss` | 72-tap loaded inverter line, 9 × 8 selector (tap = 8·row + column), 5-bit switched MIM fine load. Code = 32·tap + fine, 0..2303 |
| `bbpd` | `ck ref late vdd vss` | StrongARM sense amplifier fired by `ck`, armed once a cycle, SR latch, flop on the reference's falling edge. `late` = 1 means the divider edge came after the reference |
| `outbuf` | `in oe out vdd vss` | `oe` retimed on the ring's own clock (glitch-free gate), tapered inverters into 0.5 pF |

The top level `logara_analog` (`spice/logara.sp`) gives each block its own supply
(`vdd_dco vdd_mmd vdd_dtc vdd_pd vdd_buf`), so a bench can read each block's power.

### `dco` and `logara_analog`

`dco` is the ring: `dco_coarse` (NAND enable, OR chain and its selector) feeds `dco_fine` at
node `csel`, and the fine stage's output closes the ring at the NAND's second input and is the
oscillator's output `out`. Every code bit set to 1 lengthens the period: band k (`cdis`, `s1`,
`s2`) and the fine thermometers.

In `logara_analog` the ring clocks the divider and the output buffer. The divider's output goes
through the converter to the detector, which samples the reference. All blocks share `vss`. The
0.5 pF clock-tree load on `clk_out` belongs to the bench, not to this level.

### Floorplan sketch and routes

No block but the fine stage is drawn, so the wires between the blocks are estimates from this
sketch, at 0.2 fF/um (a minimum-width metal 1 or metal 2 wire with neighbours on both sides and
its contacts). The same capacitors load every bench that holds a block alone
(`logara/routes.py`, which a test holds equal to `spice/logara.sp`).

```
            +-----------------------------+
            |  logic (logara_ctrl)        |   about 60 um below the analog row
            +-----------------------------+
  +--------------------+ +---------+ +--------+ +------------------+ +------+
  | dco_coarse         | |dco_fine | | mmd    | | dtc              | | bbpd |
  | 47 OR cells, 6x8   |-|F1 F2 F3 |-|--------|-| 72 taps, 9x8 sel|-|      |
  | selector column    | |      out|-| outbuf |-> clk_out          +------+
  +--------------------+ +---------+ +--------+ +------------------+
```

| block | footprint (um, estimate) | beside |
|---|---|---|
| `dco_coarse` | 40 × 45 | the fine stage's input at its selector column; the NAND at the chain's corner next to the fine stage's output end |
| `dco_fine` | 45 × 20 | the divider and the buffer at its `out` end |
| `mmd` | 20 × 15 | the ring's `out`, the converter's input |
| `outbuf` | 20 × 12 | the ring's `out`; its driver at the clock-tree pin |
| `dtc` | 90 × 60 | the divider's output, the detector |
| `bbpd` | 20 × 15 | the converter's output, the reference's buffer |

| net | route | length | capacitance |
|---|---|---|---|
| `dco_out` | fine stage `out` to the divider's clock input; to the buffer's input | 15 um; 10 um | 5 fF |
| `fdiv` | divider `out` to the converter's input; to the logic's reference monitor (and a flop's pin, about 2 fF) | 20 um; 60 um | 18 fF |
| `clk2` | divider to the logic's band-search counter (and a flop's pin) | 60 um | 14 fF |
| `ck` | converter `out` to the detector's `ck` | 15 um | 3 fF |
| `late` | detector to the logic's input flop (and its pin) | 60 um | 14 fF |
| `ref` | the reference's buffer to the detector | 20 um | 4 fF |

Wires inside a block are in its leaf, each capacitor with its length beside it. The code buses
from the logic keep the leaves' estimates. `clk_out`'s wire is part of the specification's
0.5 pF clock-tree load.

### `dco_coarse`

The path is NAND(`en`, `fb`) → `tap_0` → 47 OR2 cells in a chain (`tap_k` is the output of
cell k−1) → a tap inverter at each of the 48 taps → six 8:1 transmission-gate selectors (`s1`
one-hot, shared by the six groups) → six group inverters → a 6:1 selector (`s2` one-hot) →
`out`. Band k = 8·group + index selects `tap_k`. The selector holds two inversions (tap inverter
and group inverter), so `tap_k` → `out` does not invert and the ring's one inversion is the
NAND. `out` is the 6:1 trunk itself, and the fine stage's input inverter restores its edge.

`cdis_i` = 1 holds OR cell i high. Cells past the selected tap are held, so they neither toggle
nor load the ring. `en` = 0 holds `tap_0` high and the ring stops with every node high, which is
the state in which band codes may change. The period is
T = 2·(t_nand + t_cells(k) + t_selector + t_fine), and one OR cell adds its rising plus its
falling delay to it.

- **Length.** Every signal-path device is minimum length. An OR cell is two inverting stages,
  and no speed is left to trade for longer channels. The code inverters, off the signal path,
  are 0.3 um long.
- **OR cell.** NOR2(a, dis) then an inverter. The disable PMOS sits on the supply side of the
  stack, so its node m is precharged while a is high and helps the rising edge, and a small NMOS
  holds m low while disabled (a floating m charged up over many periods and drifted the
  period). The NOR's pull-down is 2 um: in chain runs at tt, wider cells added input load about
  as fast as drive (Design failures, section Coarse ring). The output inverter's PMOS, 4.4 um
  (4.0 um in cell 0, whose input comes from the NAND), balances the cell's two delays: cells
  within 2.04 ps of each other between rising and falling edges at band 47, tt (sizing runs).
- **Tap inverters.** `s1` is shared by the six groups, so in band 8G+J the taps 8g+J of the
  groups g < G, ahead of the selected tap and toggling, also drive their own dead-ended 8:1
  trunks. Hung straight on the chain, those trunks made every step across a group boundary
  larger. With a small inverter at every tap each tap sees the same load in every band (the next
  cell's input, the tap inverter and a short wire; `tap_47` gets a held dummy cell), and every
  band step is one cell.
- **NAND.** The `fb` device is next to the output, the static `en` device next to ground and
  wide, so the stack costs little. Its pull-down is about the cell inverter's, so `tap_0`
  switches like any other tap and the first band step equals the others. Larger NANDs load the
  fine stage's output and slow it more than they gain.
- **Selector sizes.** Tap inverters 2.1/4.75 um drive their 8:1 trunk through a 1.05/3.25 um
  pair; group inverters 3.5/7.7 um drive the 6:1 trunk through 0.7/2.1 um pairs. The trunks
  carry the longest wires of the ring (the selector held 41 % of the former ring's period at
  band 0, ss, in a review's run), and each doubling of the tap inverters adds about 13 ps to the coarse step at ss (the sizes are
  the compromise, Design failures, section Coarse ring).
- **Wires.** The block is not drawn. Ring wires are estimated capacitors at 0.2 fF/um over the
  lengths of the floorplan sketch (47 cells in six rows of eight at 4.4 um pitch with the
  selector column beside them): taps about 3 um, the 8:1 trunks about 38 um (7.6 fF), the 6:1
  trunk about 40 um (8 fF). Static code buses stay at 0.1 fF/um.

### `dco_fine`

The path has six inversions, so `out` follows `in`:
`in` → inv0 → n0 → inv1 → n1 → inv2 → n2 → inv3 → n3 → inv4 → n4 → inv5 → `out`. The ring's
edge crosses the stage once each half period, so a delay change d here moves the period by 2d.

- **F1, hysteresis cells on n0..n3.** Cell i is the inverter driving n_i, opposed by a tri-state
  inverter t1_i (enable `f1_i`) whose input m_i is the output of a small sense inverter s1_i on
  n_i. Enabled, t1_i holds n_i at its old level until the driver has pulled n_i past s1_i's
  threshold, which slows the transition by one F1 step. s1_i is 0.42/0.5 um and 0.5 um long, a
  small load and slow enough that t1_i keeps fighting while n_i passes mid-rail. t1_i's enable
  pair sits next to n_i, so a disabled cell loads the node with those two drains only, and its
  input pair is weak, so that the step comes from the enable pair's drive and holds from hot
  to cold (a step made mostly by the keeper's fight lengthened by 22 % at ss and -40 °C). Each
  cell's enable widths are trimmed for equal steps and then widened 8 % for the F1 margin at
  ss: steps 69.7 / 66.8 / 66.3 / 69.8 ps at ss (sizing runs). inv0 is as wide as inv1 against
  the 6:1 trunk's slow edge, and inv1..inv3 grow by 1.4× a stage so that inv4 can drive the F2
  bank.
- **F2, NOR varactors on n4.** 32 NOR2 gates with inputs n4 and `f2b_i` = not `f2_i`. With
  `f2_i` = 1 the NOR inverts n4, and its PMOS on n4 forms and loses its channel every cycle:
  more capacitance, longer delay. With `f2_i` = 0 the output is held low and that PMOS's source
  is parked at `vss`, so its channel never forms and no unit keeps charge from one code to the
  next. The node PMOS is 0.3 um long for more switched capacitance per fixed load. Its width is
  graded from 2.58 um (unit 0) to 2.16 um (unit 31) because a unit's step grows with the number
  already on, and this makes the 32 steps even at tt (3.30 to 3.50 ps, blocks bench at tt). The
  source inverter's PMOS is 0.84 um because it feeds the channel charge at every edge: at
  minimum width the source sagged and the step shrank.
- **F3, tri-state varactors on n4.** F3 sits on n4 beside F2, on the same node and driver, so an
  F3 unit is a fixed fraction of an F2 unit and F3's range follows the F2 step across corners.
  16 minimum tri-state inverters with input n4 are enabled by `f3_i`. Enabled, the output swings
  and the PMOS on the node forms its channel. Disabled, that PMOS's source and the output are
  parked at `vss`. The NMOS on the node sits next to `vss`, so its channel forms in both states
  and only its small Miller share switches. 16 units span about twice the largest F2 step.
- **Drivers.** inv4's PMOS sets n4's rising edge, which carries most of the banks' switched
  capacitance, so its width sets the F2 range. Its NMOS, 5.6 um, sets n4's falling edge on the
  node's 18 fF of wire. inv5 (9.1/7.8 um) drives `out` with the divider, the buffer and their
  route; its wide NMOS offsets n4's slow rise.
- **Sizes.** Fast-path devices are minimum length. A device whose scaled width would fall below
  the kit's 0.42 um keeps 0.42 um and grows in length instead (same W/L). The n4 wire runs along
  the 32 NOR varactors in two rows of 16 at about 3 um pitch, then the 16 tri-state varactors at
  about 1.5 um pitch, about 75 um, with drops to the drivers and the 96 gates: 18 fF at
  0.2 fF/um. Each F1 node carries about 10 um (2 fF).

Every F2 and F3 unit parks its internal nodes when off, so the period settles within two periods
of a code change (`f2_settle_ps`). Figures from the blocks and dco benches
(`signoff sim signoff/logara.toml blocks dco --corner C --samples 0`, 2026-12-23: blocks at tt
and ss on 6e6943b, at ff on 840dcdf; the dco bench at tt, ss and ff on 840dcdf, whose accuracy
decks read F2's steps before F1 moves; the blocks figures equal at all three):

| figure | tt | ss | ff |
|---|---|---|---|
| T_min (ns) / fmax (MHz) | 1.143 / 874.9 | 1.480 / 675.5 | 0.858 / 1165.6 |
| F1 / F2 / F3 margin | 50.0 / 69.7 / 84.9 % | 47.3 / 65.3 / 81.4 % | 62.3 / 57.1 / 87.5 % |
| F3 LSB (ps of period) | 0.378 | 0.447 | 0.307 |
| `f2_settle_ps` | 0.009 ps | 0.020 ps | 0.032 ps |
| ring supply sensitivity (ppm/mV, band nearest 468.75 MHz) | -866 | -869 | -786 |

The measured F2 step over the F3 LSB (K23) is 8.03 at tt, and one F1 step is 18.0 to 18.7 F2
steps on average (mean F1 step over mean F2 step, sizing runs at tt, ss, ff), the logic's
nominal `K12` of 18.

### `mmd`

Three true-single-phase-clock (TSPC) 2/3 cells in the cascaded modulus-extend arrangement
(design review R3, R13). Cell i is clocked by ck_i (ck_0 the buffered input clock, ck_1 = q1_0,
ck_2 = q1_1) and holds two flops: F1_i, q1 ← not(q1 or (p_i and m_i)), the 2/3 prescaler, and
F3_i, m ← mod_in and q1, where mod_in is m of cell i+1 and cell 2's is tied high. m_i is high for
one ck_i period per output cycle, so each cell swallows at most one extra input period per
output cycle: N = 8 + 4·p_2 + 2·p_1 + p_0 (8..12 used, 13..15 also divide).

- **Output.** A separate flop FO on the input clock retimes m_0 by one more input period, and
  `out` is FO's output through two inverters. The pulse is one input period wide (2.13 ns at
  468.75 MHz) and its rising edge comes straight from an input-clock edge.
- **Ratio sampling.** `p_0..p_2` are sampled by a 3-flop register clocked on the falling edge of
  q1_2, which comes 4 input periods before the rising edge of `out` for every ratio. The ratio
  sampled there sets the length of the next output cycle. The cells read the register only at
  the input edge that makes `out` rise.
- **`clk2`** is `clk` / 2 from its own TSPC toggle flop, not from cell 0, which divides by 3
  once a cycle when p_0 = 1.
- **Reset** (asynchronous, active high) pulls every flop's stage-2 node y low and cuts its
  precharge PMOS, so every flop holds 0 with the clock running or stopped at either level. After
  `rst` falls, `out` rises on the 9th rising edge of `clk`, and every output cycle from there on
  has the right length.
- **Flop.** Positive-edge TSPC: stage 1 is a complex gate x = not g(inputs), transparent while
  ck is low. Stage 2 precharges y while ck is low and evaluates y = not x at the rising edge.
  Stage 3 gives qb = not y, held while ck is low. Cell 2 and the ratio register, whose clock
  phases last 2 to 8 input periods, use the back end with keepers (`mmd_back_k`): at the slowest
  bands, fast process and 125 °C their bare nodes drift. The keepers are long (l = 1 or 2), 5× to
  15× weaker than the device that must overturn each of them. Cells 0 and 1, FO and the `clk2`
  flop are bare TSPC, since keepers in cell 1 cost a third of the top frequency (the path
  ck → q1_0 → m_1 → F3_0 must settle within one input period).

Measured (blocks bench, part mmd): the divider works up to 2.6 GHz at tt, 2.05 GHz at ss and
3.55 GHz at ff, 2.4× to 2.6× the DCO's fastest band. At ff and 125 °C (a sweep corner) it works
down to 150 MHz and fails at 100 MHz (cell 1 leaks), below the slowest band (about 250 MHz,
T_max ≥ 4 ns, design value).

### `dtc`

`in` is the divider's output pulse (1.5 to 4 ns wide, one rising edge per 20 ns, design value),
and only its rising edge is timed. `out` is a delayed copy of the same polarity and clocks the
detector. `dsel1_r` (row 0..8) and `dsel2_c` (column 0..7) are one-hot and select tap
t = 8·r + c. `dcap_i` is the binary fine load, LSB first. Code = 32·t + fine, 0..2303, and the
delay rises with the code. The complements of all code bits are made inside.

The signal path for a rising `in`:

| from | through | to |
|---|---|---|
| `in` | I1, then F (three line inverters) | fine node f, which rises. The five fine bits hang on f |
| f | 72 taps, each two line inverters with one MIM unit on each node | tap nodes. Every tap passes one rising and one falling edge. A last line inverter loads tap 71 |
| tap node | tap buffer, column switch (`dsel2`) | row node, 8 a row |
| row node | row buffer, row switch (`dsel1`) | final node, then O1, O2, `out` |

The tap and row buffers isolate the line from the selector. A selected switch loads only its
buffer, never a line node, so the tap delays do not depend on the code.

- **Fine loads track the tap (review R8).** A tap is about two thirds transistor delay and one
  third MIM load, and the MIM moves far more between corners than the transistors do, so a fine
  load of MIM alone would stray from one tap across corners. A fine unit is therefore a
  transmission gate, one MIM unit (the same 1 × 1 um unit as the tap loads) and a MOS gate load
  (nfet 0.55 um plus pfet 1.1 um gates), on a fine node that rises for a rising input. The gate
  load's corner trend opposes the MIM's. f is driven by three parallel copies of the line
  inverter, so the fine steps scale with the line's own device, and eight units are always in
  as a base load, which moves the fine codes onto the straighter part of delay against load.
  Measured (fine-code runs of the blocks bench, 10 ps step): the full fine span (32 LSB) over one
  tap is 0.998 / 1.016 / 0.975 at tt / ss / ff, and the fine codes are linear to 0.29 / 0.49 /
  0.25 ps peak.
- **Binary weights.** Bit i is 2^i units: 2^i fingers of each unit device and 2^i MIM units, with
  2^i-fold gate drivers. A fine switch couples f's edge into its own gates, and with drivers
  that did not grow with the bit the large bits' gates bounced more and weighed less than their
  units. With a share of driver for every unit, every unit sees the same bounce.
- **Mismatch.** The selector paths are the largest part, so the tap buffer (2.0/5.6 um), column
  switch (2.0 um), row buffer (3.0/8.4 um) and row switch (3.0 um) are sized for it. The line
  inverter is 2.0/5.6 um for the same reason, since threshold mismatch adds up along the line.
  Its PMOS is 2.8× its NMOS, so a pulse keeps its width along the line although only the tap
  node carries a tap buffer.
- **Devices.** Only the kit's `nfet_01v8`, `pfet_01v8` and `cap_mim_m3_1`. The MIM bottom plate
  (metal3) is on `vss` everywhere, so its parasitic is shorted. Wires are estimated capacitors
  at 0.1 fF/um (undrawn block).

### `bbpd`

`ck` is the delayed divider edge from the converter, and its rising edge fires the sense
amplifier. `ref` is the 50 MHz reference, whose level the sense amplifier samples at the `ck`
edge. `late` is the decision, retimed on the reference's falling edge (R + 10 ns) and held until
the next one. `late` = 1 means the divider edge came after the reference rising edge.

- **Reference buffer.** ref → rb (complement) → rt (true). The StrongARM compares rt with rb,
  so its threshold is the crossing of the buffered reference with its local complement, with no
  bias. The sampling instant lies after `ck`'s edge by the clock gate and the input pair's
  integration window, so the reference is delayed by about as much through two inverters whose
  delay tracks the clock path over corners. Their length (0.24 um) places the flip near zero
  ck-to-ref timing, which the blocks bench checks as `bbpd_offset_ps`.
- **One decision a cycle (review R4).** An arm latch (NOR SR) is set by a short pulse on the
  reference's falling edge and reset by `done` once the sense amplifier has resolved. The sense
  amplifier's clock is ck AND arm, so only the first `ck` edge after a reference falling edge
  makes a decision.
- **StrongARM latch** with a tail, an input pair, cross-coupled inverters and four precharge
  switches. Two shunts beside the input pair, switched a short delay after the clock, give both
  sides a path to the tail, so the latch regenerates from what the inputs built up even when
  the reference crosses during evaluation. Without them a near-flip decision hung, and the
  decision latch kept the previous cycle's bit.
- **No memory of the last decision.** The decision latch (NOR SR) hangs behind two equal
  inverters, whose outputs are low at every precharge. The flop's clocks come from their own
  branch off the `ref` port, because their load depends on the stored bit. Both changes removed
  a shift of the flip with the previous decision.
- **Retiming flop.** Negative-edge master-slave flop with static transmission gates, clocked by
  the reference. The output inverter drives the wire to the logic's input flop with edges far
  inside the 10 ns retime window.

All gates are near minimum: the block is slow logic at 50 MHz.

### `outbuf`

`in` is the ring's node, and the buffer puts one small inverter on it (the output buffer's first
stage is at most 5 fF). `oe` is the asynchronous output enable from the 50 MHz logic. `out` is
the clock output, and the 0.5 pF clock tree lives in the bench.

- **Glitch-free gate (review R11).** I1 (small) then I2 restore the ring's edge. `oe` is retimed
  on the ring's own clock: F1 captures it on the rising edge of `in` and F2 takes F1 on the
  falling edge, half a period later. `en` therefore changes only just after a falling edge of
  `in`, while `in` is low, so the gate can neither cut nor start a pulse and the output never
  shows a runt. F2's hold margin is about three gate delays. The flops are static
  transmission-gate flops, because the ring may stand stopped and `oe` may stay low for
  microseconds at 125 °C.
- **Isolation.** I3 and I3b lie between `ai` and the NAND. With the NAND on `ai` the ring read
  1.4 ps of period longer with `oe` low than high (its gate loaded `ai` differently when its
  output could not swing); with the two inverters the difference is 0.27 ps at tt (ring runs of
  41 periods, Design failures).
- **Output.** NAND(ag, en) then the driver I4: `out` = `in` and `en`, resting low when disabled.
- **Taper.** The path effort (500 fF / 2.4 fF) × 4/3 for the NAND is 280 over four stages, about
  4 a stage: I1 2.4 fF → I2 about 13 fF → NAND about 45 fF → I4 about 170 fF → 500 fF. I1's
  2.4 fF is the charge drawn over an edge (blocks bench, `outbuf_cin_ff`). The P/N ratios are
  trimmed so that rising and falling edges cross the chain in nearly equal times.

**Stopping the ring under the gate.** The ring parks with its output high, and the gate closes
only on a falling edge of the ring, so `oe` must fall while the ring still runs. The outbuf bench
holds two decks of the real ring at band 6 and mid fine (2.169 ns at tt) with the buffer whole
(commit 4bb4092, 2026-12-24, at tt). In `outbuf_stop`, `oe` and the ring's enable fall within
15 ps of each other, once after each of eight starts, an eighth of a period apart. In
`outbuf_order`, `oe` falls at four phases a quarter of a period apart, and the enable falls two
reference cycles (40 ns) after the last.

| deck | runts at `clk_out` | `clk_out` after the stop | ends high | most edges after `oe` fell | phases |
|---|---|---|---|---|---|
| `outbuf_stop` (together) | 1 (0.77 ns at phase 0.11) | 1.80 V | 8 of 8 | 3 | 8 of 8 |
| `outbuf_order` (new order) | 0 | 0.5 uV | 0 of 1 | 3 | 4 of 4 |

Only the new order stops cleanly (Design failures). The two decks cost 69 s of ngspice CPU at tt.

## Logic

The logic runs on `clk_ref` (50 MHz) with the asynchronous active-low reset `rst_n`. Two
small parts run on clocks from the divider leaf: the band-search counter on `clk2` (the ring
divided by two) and the reference monitor on `fdiv` (the divider's output). The top is
`logara_ctrl`, and `logara_cosim` wraps it for ngspice's d_cosim. Its input vector has 26
nodes, `clk2` at index 24 and `fdiv` at 25 (`logara/ctrl_ports.py`).

| module | job |
|---|---|
| `regs` | register port and settings, the N_INT/FRAC pair checked at commit, range checks, sticky errors, the live values of read page 1 |
| `seq` | start-up and mode sequencer: `dco_en`, `oe`, `mmd_rst` and the datapath's enables |
| `band_search` | binary search over the 48 bands by counting `clk2` over 24 reference cycles, and the open-loop count |
| `pi_filter` | saturating PI filter on the fine word W (Q16.8 in F3 LSBs) with a gear shift: the gains start 2^gear higher and halve every 32 decisions. W = clamp(I + S ± (Kp + Ki) << gear), the integral I = clamp(I + S ± Ki << gear); without a decision W = I. A gear kick acts a cycle after it is given |
| `dco_map` | W to the F2/F3 thermometer codes. F2:F3 are joined by K23 and a first-order ΣΔ puts W's fraction onto F3. Band to `cdis`, `s1`, `s2`. F1 count, stepped in acquisition |
| `arith` | parallel-prefix adds and carry-save steps shared by the modules |
| `frac_acc` | 16-bit first-order accumulator. `p` carries the next cycle's carry. It runs the calibration FRAC while the gain is learnt at a long pattern (Long patterns, below) |
| `dtc_map` | code = clamp((g·acc >> 20) + DTC_OFFSET, 0, 2303), launched on the falling edge |
| `lms` | sign-sign trim of the DTC gain g, each decision paired with the residue that coded its edge (a zero residue moves nothing); steps of MU << max(gear, LMS gear). The LMS gear starts at 5 after band search or a commit (0 at a start from stored codes) and follows windows of 64 updates outside long runs (32 on the calibration pattern): down one when their net move is zero or turns against the last window's, up one when it is 48 or more (24). At LMS gear 0, MU/4 once the net move over a window of 256 updates in lock at gear 0 is within 2·MU, full again on a lock fall, a commit, a mode change or a load. At a pattern over 16 cycles it updates in LOCKED alone, but on the calibration pattern. RTL cases `lms_gear`, `lms_switch`, `lms_conv_*` |
| `gain_scale` | the gain learnt on the calibration pattern carried to the ratio's period, g·(1 − Δ / (2^16·(N_INT + α))), and the integral's estimated move, −Δ·0.82 / (N_INT + α)² F3 LSBs, Δ being FRAC less the calibration FRAC: serial multiplies by tables on N_INT and FRAC's top two bits, 30 cycles. RTL case `gain_scale` |
| `lock_det` | lock over a window of decisions. Lock is lost on a saturated integral, a counted slip or a run of 4 × LOCK_R equal decisions with the loop closed (not in hold); `oe` falls at the same edge |
| `ref_mon` | reference edges counted in each divider cycle: a lost reference, and cycle slips with their direction |
| `f1_cal` | K1, the F1 step in F3 LSBs, measured from the integral's move after an F1 step taken from lock |

**Fine map in tracking.** F1 stays frozen. f2 = min(⌊Wint / K23⌋, 32) and
f3 = min(Wint − f2·K23 + d, 16), where d is the ΣΔ bit. The tracking range is Wint = 0 to
32·K23 + 16. Each step of Wint adds one F3 LSB, and at each multiple of K23 one F2 cell
replaces K23 F3 cells. For a true F2/F3 ratio within K23 ± 1, the period therefore never
steps back by more than one F3 LSB (RTL bench case `dco_map_tracking`). No division is made:
the filter registers each candidate word's integer part as a sum and a carry vector, computed
from the next integral, shift and gain, and `dco_map` compares both candidates (and W without a
decision) with all 32 multiples of K23 at once; the compares are the F2 thermometer and the one
multiple below W gives the remainder (case `dco_map_split_ref`, exact against integers for
K23 1 to 16). The multiples are registered a cycle after K23 is applied.

**Band search.** Each trial stops the ring, loads the band with F1 = 2 and W at the middle of
the tracking range (16·K23 + 8), releases the divider, runs the ring for exactly 24 reference
cycles while a 10-bit counter counts `clk2`, and stops the ring. The count is read on
`clk_ref` one cycle later, when the ring has stopped, so it needs no synchroniser. The counter
is cleared while the ring is stopped. The target is 12·N (24 cycles of 20 ns against two ring
periods a count), so one count is 1/(12·N) of the period, 0.9 % at N = 9.375. Band 0 is the
fastest, so a count above the target moves the search to slower bands. The search keeps the
trial band whose count is nearest the target. A 48-band binary search tries at most 6 bands,
plus band 47 when every trial was too fast. A trial takes 28 cycles, and a trial's error is compared with the best a cycle after it, so
the search takes 170 cycles (3.4 µs) in the RTL bench (sign-off run of 1bad4c8, 2026-12-24). It fails with a named cause when a count is below 16 (no
ring) or when the nearest band is more than 1/16 of the target away (the target is outside
every band). The counter is timed at the fastest band's `clk2` at each corner, about 750 MHz
at ff.

**Acquisition.** After band search the loop starts at gear 7 from the mid-fine codes. F1 is
live: when the integral comes within 1/8 of a rail of the tracking range, F1 steps one cell
that way and the integral moves back by K1 F3 LSBs, the F1 step as measured (below); an F1
cell is 18.0 to 18.7 F2 steps (section `dco_fine`). The F1 cell and the integral's shift act
together at the decision two cycles after the step is decided, as does a slip's shift. F1 steps at most
once in 8 decisions. A bang-bang detector alone pulls in only a small frequency error, so
the reference monitor's slips also act: each slip moves the integral by 2·K23 << (gear/2)
F3 LSBs towards the reference (a divider cycle with no reference edge means the ring is fast)
and kicks the gear back to 4. Acquisition ends at gear 0 after 32 decisions with no F1 step,
no slip and no run of equal decisions longer than LOCK_R (`quiet` clears on every decision
of a run beyond LOCK_R). A run beyond LOCK_R that ends moves the integral back by half its
move over the run, to the midpoint of the swing, with the integral shifts' timing; a run with
an F1 step or a slip counts from where that shift landed. A run beyond twice LOCK_R raises the
gear by one every 16 decisions, up to 6. Without both, a cold start swung at gear 3 with runs
of up to 300 decisions and errors of 8 ns (failure notes, Logic). LMS runs in acquisition from
gear 3 down, and lock is not declared while the LMS gear is above 2, but at FRAC 0, where no
residue moves the gain (RTL case `reset_lock_0_100`). F1 then freezes and tracking starts. An F1 step taken in acquisition
drops lock and `oe` at that edge: an F1 step other than K1 makes the phase run away, by over
100 ps a cycle with the true step 45 % above K1; the ring keeps running. An integral within 1/8 of a rail with F1 at its end on
that side for 64 decisions means the band cannot reach the target: band search runs again
(case `commit_9375_to_10`). A later rail stop without a lock between ends in FAIL with cause 4
only when the search before it kept the band it left, or the band is the end band on the side
the integral presses (47 at the top rail, 0 at the bottom), or four searches have run since
the last lock (case `rail_watchdog_fail`: band 0 twice). Otherwise band search runs again, so a
supply droop that moves the ring while a search runs still relocks. Four searches cover a 5 %
supply move, 7.8 % of the period, which is 2.6 of the bench's 3.0 % bands and 1.5 of the ring's
110 ps coarse steps at tt, with one spare. In the RTL bench (run of 2026-12-22, its behavioural ring and detector) a start from
reset at N = 9.375 locks 432 cycles (8.6 µs) after RUN, band search included (case
`lock_from_reset`). It takes as long with the coarse, F1 and F3 steps measured at tt, ss and
ff, the reset gains, and targets up to half a band from a mid-fine period (case
`cold_lock_corner_steps`). Most of it is the gear schedule: 7 gears of 32 decisions.

**Long patterns.** At a FRAC whose pattern is longer than 16 cycles (not a multiple of 4096)
the residue ramps slowly, and a gain error mostly ramps the converter's delay, which the
integral follows as a frequency offset: the decisions stay balanced, and the gain shows only
in the recovery from a wrap. A cold start or a commit at such a FRAC therefore runs the
accumulator on the calibration FRAC, FRAC rounded to the nearest multiple of 4096 (1/16 to
15/16: a pattern of at most 16 cycles, at most 0.8 % of frequency away), through acquisition
and tracking with LMS windows of 32 updates until the LMS gear is 0, with lock held back. Then
`gain_scale` carries the gain to the ratio's period and estimates the integral's move there,
taking the F3 LSB as 0.37 ps of period (0.31 to 0.45 ps over the corners in the model's fits);
at its end the accumulator takes FRAC, the LMS gain is loaded with the LMS gear at 0, the
integral shifts, and acquisition restarts at gear 3 (`GEAR_CAL`). At such a FRAC LMS skips
acquisition after that: a transient's runs there meet residues of one sign and walked the gain
off (failure notes, Logic). Model bench (figures, below): lock from reset at 9 + 1/1024,
9 + 1/256, 9 + 1/64 and 8 + 1/64 within 30 µs at each corner, two wraps after the lock at the
longest. RTL cases `reset_lock_64_*`, `reset_lock_256_125`, `reset_lock_8_1024_140`,
`reset_lock_11_65472_056` and `reset_lock_8_1_140` start at 0.56 to 1.40 times the reset gain
with the bench's F3 LSB of 0.2 ps.

**Drift after lock.** The RTL bench ramps its ring's period linearly after lock at 9.375 in band
24. A supply step of 90 mV (5 %) at -866 ppm/mV moves the period +77940 ppm down and -77940 ppm
up. A temperature-like drift of 1 % a millisecond runs 1.5 ms, which takes the integral past a
rail zone of the F2:F3 range (about 1 % from its middle) but not past a band. Each case counts
every cycle with `oe` high and the detector error above 100 ps, and must end locked without
FAIL. RTL bench on 26a13b8 (2026-12-24):

| case | period ramp | bands | searches | F1 steps | largest error with `oe` high | end |
|---|---|---|---|---|---|---|
| `droop_5pct_100us` | +77940 ppm in 100 µs | 24, 23, 22 | 2 | 7 | 58.3 ps | locked from cycle 5474 |
| `droop_5pct_1ms` | +77940 ppm in 1 ms | 24, 23, 22 | 2 | 7 | 50.8 ps | locked from cycle 50372 |
| `rise_5pct_100us` | -77940 ppm in 100 µs | 24, 26 | 1 | 6 | 72.6 ps | locked from cycle 5119 |
| `drift_temp_up` | +15000 ppm in 1.5 ms | 24 | 0 | 1 | 52.2 ps | locked from cycle 52495 |
| `drift_temp_down` | -15000 ppm in 1.5 ms | 24 | 0 | 1 | 51.8 ps | locked from cycle 47684 |

`oe` was never high with the error above 100 ps. These are the logic's half of the drift: the
ring's own tables at both ends of a supply or temperature ramp are not measured yet.

**Reset order.** `rst_n` is asynchronous and active low. It clears `oe` and the rest of the
logic at once, except the ring's enable and the coarse codes. `dco_en` has no reset of its own:
at the first rising edge of `clk_ref` after `rst_n` falls it keeps its value, and at the second
it takes the sequencer's, which is 0 in OFF. The coarse codes (`cdis`, `s1`, `s2`) clear to
band 0 at the third edge, a whole cycle after the ring stopped. So the ring runs while the
buffer's gate closes on the ring's own edges, and the coarse codes never change in a running
ring. A flop cleared by `rst_n` and two plain flops behind it on `clk_ref` make the delay. A
pulse between two edges also keeps the ring to the second edge, and it leaves the coarse codes
as they were. The term that holds the enable is two gates from that first flop, while the
sequencer's own enable falls through its state decode, so the flow must keep the first path the
shorter. At power-up the plain flops are unknown until they fill: `dco_en` is unknown (and with
it STATUS bit 6) until the second rising edge of `clk_ref` after `rst_n` first falls, and the
coarse codes until the third, whether or not `rst_n` has risen by then; `oe` is 0 from the
start. In silicon the ring may therefore run for up to two reference cycles at power-up, with
unknown codes and `oe` low. The rest of the logic leaves reset at once when `rst_n` rises, as
before. RTL bench case `reset_in_lock` on 26a13b8 (2026-12-24): `oe` low 0.01 ns after `rst_n`,
`dco_en` 39.01 ns after (19 ring periods), the coarse codes 59.01 ns after. Case `reset_no_x`
checks every output from the first edge with reset applied, `dco_en` from the second and the
coarse codes from the third. The model bench's trace starts at the third edge for the same
reason; at tt it read a lock time of 8.77 µs and a spur of -46.46 dBc with this reset (model
bench on fb6e1b0, 2026-12-24).

**F1 step measurement.** K1 starts at K12 · K23 F3 LSBs (K12 = 18 F2 steps, the F1 cells
measure 18.0 to 18.7) and is measured from the loop's own codes (`rtl/f1_cal.sv`). An F1 step
taken in an acquisition entered from lock near a rail, with no slip before it, records the
integral just before the step. F1 may not step back the other way while this measurement runs.
When the acquisition ends (gear 0, 32 quiet decisions), the integral's move since the step is
the true step, and K1 takes it, clamped to K12 · K23 / 2 at the least and the top of the range
less a rail zone at the most (72 to 238 at K23 = 8). For example, with the true step 45 %
large, the step from F1 2 to 1 at integral 32 shifts the integral to 176, the loop settles at
243, and K1 becomes 211. Slips during the measurement are the loop's own correction and keep it
valid. A commit, a hold, a stop or 1023 decisions without the end abandon it. Steps after band
search or a commit start from an integral far from its lock point, so they are not measured. A
K23 write is applied in OFF, with the ring stopped, before the next load or band search, and
K1 returns to K12 · K23. Two rules use K1. An F1 step is taken only where the integral
lands clear of the other rail zone: with the true step 45 % large, 210 F3 LSBs against the 204
between the zones, F1 would otherwise hunt between them. And while K1 is not measured, an F1
step kicks the gear to 6, so an error of tens of F3 LSBs is pulled in before the phase slips (at
gear 4 it ran to half a reference period). On read page 1, address 11 reads K1.

RTL bench on 899ac15 (2026-12-24), with the bench's true F1 step in fine-word LSBs:

| case | true step | K1 measured | first step: error peak, lock back | next step with the measured K1 |
|---|---|---|---|---|
| `f1_measure_nominal` (F1 2 → 3 → 4) | 144.6 | 146 | 196.5 ps, 225 cycles | 49.6 ps, 129 cycles |
| `f1_measure_large` (F1 2 → 1 → 0) | 209.6 | 211 | 247.8 ps, 225 cycles | 51.9 ps, 129 cycles |

The tolerance is 3 F3 LSBs: the bench's F2 step is 8.3 F3 LSBs against K23 = 8, and the
integral dithers at gear 0. With the true step 45 % large and a drift, `f1_step_large_after_lock`
locks again 257 cycles after the step and `f1_step_large_near_rail` 225 cycles after it, each
with one F1 step and `oe` low while the error exceeds 200 ps (before the measurement these took
4625 cycles and 15 steps, and near the rail F1 hunted).

**Reference monitor.** A 3-bit Gray count of reference edges steps on the reference's falling
edge and is sampled at each divider edge. In lock the divider edge leads the reference's
rising edge by the DTC's delay, a few ns, so it samples the count about 10 ns away from its
steps. One sample flop gives it a whole divider period to settle. One reference edge in a
divider cycle is good. None means the divider ran fast, two that it ran slow, and either is a
slip. The slip counts cross to `clk_ref` as Gray counts. Two empty divider cycles in a row
set `ref_lost` at the fourth divider edge after the reference's last edge, counting the edge
that sampled it as the first. `ref_lost` drops `locked` and `oe` at once, with no synchroniser
(the reference clocks the rest of the logic, so a stopped reference would freeze them), and
the sequencer holds. 64 reference edges counted end it. Two empty divider cycles in a row
restart that count. The monitor runs only in TRACK, LOCKED, ACQ and a hold with the ring
running, where the divider runs near the reference's rate. In the RTL bench (run of
2026-12-22) `locked` and `oe` were low 80 ns after the reference stopped at its falling edge
(case `ref_lost`, which looks every 10 ns): the first divider edge comes about 8 ns after it
and three more follow, up to 21.3 ns apart while the accumulator stands.

### Timing of the logic

`make timing` (`logara/timing.py`, with `flow/synth.tcl` and `flow/logara.sdc`) synthesises
`logara_ctrl` with Yosys on each slow Liberty file of the kit's `sky130_fd_sc_hd` (`synth
-flatten`, `dfflibmap`, `abc -D 20000`, no buffering or resizing) and times it in OpenSTA with
a 5 % late derate. `clk_ref` has a 20 ns period; `clk2` and `fdiv` are their own clocks at the
ss fastest band (675.5 MHz) divided by 2 and by 8, asynchronous to `clk_ref` (the count is
read after the ring has stopped). `late` arrives 1 ns after the falling edge. The SDC states
what each analog leaf needs from its outputs. The runner prints the worst setup slack of
full-cycle and half-cycle paths. It is not part of the sign-off run.

| commit (run of 2026-12-24) | Liberty file | full cycle | half cycle | cells | flops |
|---|---|---|---|---|---|
| f98102a | ss_100C_1v60 | -41.87 ns | 1.29 ns | 6749 | 751 |
| f98102a | ss_n40C_1v76 | -30.76 ns | 2.63 ns | 6749 | 751 |
| cb7aeb3 | ss_100C_1v60 | -41.18 ns | 1.54 ns | 6803 | 757 |
| cb7aeb3 | ss_n40C_1v76 | -29.02 ns | 2.85 ns | 6803 | 757 |
| 786044a | ss_100C_1v60 | -41.41 ns | 0.76 ns | 6797 | 774 |
| 786044a | ss_n40C_1v76 | -30.60 ns | 2.01 ns | 6797 | 774 |
| e30e0b6 | ss_100C_1v60 | +0.98 ns | 2.96 ns | 10528 | 1123 |
| e30e0b6 | ss_n40C_1v76 | +1.45 ns | 3.17 ns | 10528 | 1123 |
| 64a5e5f | ss_100C_1v60 | +1.04 ns | 1.67 ns | 10668 | 1123 |
| 64a5e5f | ss_n40C_1v76 | +1.47 ns | 2.88 ns | 10668 | 1123 |
| 31dc564 (2026-12-25) | ss_100C_1v60 | +1.05 ns | 2.96 ns | 11116 | 1188 |
| 31dc564 (2026-12-25) | ss_n40C_1v76 | +1.48 ns | 3.17 ns | 11116 | 1188 |
| 813bf19 (2026-12-25) | ss_100C_1v60 | +0.98 ns | 2.61 ns | 12120 | 1364 |
| 813bf19 (2026-12-25) | ss_n40C_1v76 | +1.45 ns | 2.92 ns | 12120 | 1364 |

At cb7aeb3 the worst endpoints at ss_100C_1v60 were `f3` and `f2` (-41.2 and -40.1 ns), the
filter's W (-21.7 ns), the DTC code (-12.6 ns), the integral (-11.9 ns) and band search's
evaluation (-8.3 ns). The synthesis maps a plain add to a ripple chain of full adders, about
1 ns a bit at ss_100C_1v60, and a net of 60 loads costs about 5 ns without buffering. Since
e30e0b6 every path meets at both files (813bf19: +0.98 ns at ss_100C_1v60, +1.45 ns at
ss_n40C_1v76); the logic keeps every cycle's arithmetic short, at the cost of 57 % more cells
and 50 % more flops:

- adds and compares in one cycle are parallel-prefix trees (`rtl/arith.sv`), after at most two
  carry-save steps; simulators take the plain sums, synthesis (SYNTHESIS defined) the trees, and
  a test holds the unit bench's results equal in both forms;
- the F2:F3 split is a bank of compares with the 32 registered multiples of K23, fed by each
  candidate word's integer part as registered sum and carry vectors (Logic, fine map);
- the filter's controls (force, decide, hold, the forced word) are flops set from the next
  state, and the gains at the gear are registered; a gear kick acts a cycle after it is given,
  an F1 step and its integral shift two cycles after the decision;
- K23's multiples, the range's bounds and the F1 step's landing bounds are registered;
- band search registers its target and compares each trial's error with the best a cycle
  later (a search ends a cycle later, 170 cycles);
- the lock detector's drift is three parallel differences;
- the DTC code comes from the accumulator's residue registered a cycle ahead (`acc_ahead`), its
  product as sixteen carry-save rows and one prefix add; en only selects the offset. In the
  cycle after a commit that changes FRAC the code uses the old FRAC, as the divider's carry of
  that cycle does.

With these, at tt: the RTL bench 102 cases, 0 failures (run of 0b3dec9's RTL); the model bench
and the loop bench read as before within their scatter (runs of e30e0b6, `doc/benches.md`). At
ss the model bench's co-simulation then lost one decision in a spur run and printed no figure;
the deck now passes each decision to the logic 5 ns after its edge (failure notes, Bench and
simulator).
Two trials of a mixed-radix F2:F3 word and one of carry-select blocks came before this one
(failure notes, Logic).

## Timing at the reference edges

R_k is a reference rising edge. The falling edge R_k + 10 ns launches the DTC controls.

| edge | what happens |
|---|---|
| R_k | `p` for cycle k+1 registered (the divider's one-cycle latency). acc_k registered. The DTC code g·acc_k + offset, computed during cycle k−1, registered. f2 and f3 from the decision taken at this edge |
| R_k + 10 ns | DTC code for the edge that ends cycle k launched. The edge that ended cycle k−1 has left the line, and the next one is at least 4 ns away |
| about R_(k+1) | divider edge ending cycle k passes the DTC and is judged by the detector |
| R_(k+1) + 10 ns | decision retimed by the detector's flop |
| R_(k+2) | decision used: PI filter, and LMS paired with acc_k (the accumulator delayed one more register) |

`late` reaches the logic only 10 ns before the rising edge. Both possible next words are
therefore computed from registers, and `late` only selects between them, both in `pi_filter`
and in `dco_map`. A DTC_OFFSET write sampled at R_k enters the code registered at R_(k+1):
the first delayed cycle is the one after the write's (RTL bench case `dtc_offset_write`).

## Registers

Writes are sampled at the rising edge of `clk_ref`. `reg_rdata` is combinational from the
address. Unlisted bits read 0 and are ignored on write. A refused write keeps the old value and
sets the sticky `err_range`. With CTRL's read page bit set, the addresses in the second table
read live values. Writes never depend on the page. The reset values are design values.

| addr | name | bits | meaning | reset |
|---|---|---|---|---|
| 0 | CTRL | [1:0] mode | 0 integer, 1 fractional, 2 hold, 3 open-loop test | 1 |
| | | [2] start_stored | command, reads 0: load BAND, F1, INTEG, GAIN and start tracking, no band search | 0 |
| | | [3] commit | command, reads 0: apply the N_INT and FRAC shadows together if the pair is valid | 0 |
| | | [4] run | 0 stops the ring. Raising it without start_stored is a cold start: band search, then acquisition | 0 |
| | | [5] lms_en | DTC gain trim, fractional mode only | 0 |
| | | [6] measure | command, reads 0: in open loop, one 24-cycle count at the present codes (page 1, address 7) | 0 |
| | | [7] page | read page: 1 reads the live values below | 0 |
| 1 | N_INT | [3:0] | shadow of the ratio's integer part. Any value is accepted | 9 |
| 2 | FRAC | [15:0] | shadow of the fraction, α = FRAC / 2^16. Any value is accepted | 24576 |
| 3 | BAND | [5:0] | stored coarse band 0..47. Above 47 is refused. In open loop a write restarts the ring | 24 |
| 4 | F1 | [2:0] | stored F1 count 0..4. Above 4 is refused | 2 |
| 5 | INTEG | [15:0] | stored integral, the integer part of W in F3 LSBs. Clamped to the tracking range when loaded. 136 is the middle of the range 0..272 at K23 = 8 (F2 at 17 cells) | 136 |
| 6 | GAIN | [15:0] | stored DTC gain g, 4 fraction bits (g/16 DTC codes a DCO period) | 16000 |
| 7 | KP | [15:0] | proportional step, 1/256 F3 LSB a decision, 1..4095. 0 and above 4095 are refused. 118 gives 1.9 ps of edge movement a decision at N = 9.375 with the F3 LSB of 0.44 ps at tt: 256·1.9 / (9.375·0.44) | 118 |
| 8 | KI | [15:0] | integral step, same unit, 0..1023. Above 1023 is refused. 7 is KP/16 | 7 |
| 9 | LOCK_W | [7:0] | lock window in decisions, 1..255. 0 is refused | 32 |
| 10 | LOCK_R | [7:0] | longest run of equal decisions allowed in a window, 1..255. 0 is refused. At 8, runs of 9 to 12 decisions from the residue's ramp at 9 + 1/64 kept acquisition from ending | 16 |
| 11 | K23 | [4:0] | F2 step in F3 LSBs, 1..16. Other values are refused. Reads return the written value. It is applied only in OFF, with the ring stopped, before a load or band search, and K1 returns to K12 · K23. Until then the F2:F3 join, the range and K1 keep the applied value (RTL cases `k23_9_in_lock`, `k23_16_in_lock`) | 8 |
| 12 | MU | [7:0] | LMS step in LSBs of g, 0..255. Above 255 is refused | 2 |
| 13 | STATUS | read | [0] locked, [4:1] sequencer state, [5] oe, [6] dco_en, [7] integral at a rail, [8] err_pair, [9] err_range, [10] lock_lost, [11] sat_seen, [12] ref_lost now, [13] ref_lost seen, [14] slip seen, [15] err_cal (8..11 and 13..15 sticky) | |
| | | write | a 1 in bits 8..11 or 13..15 clears that bit. Clearing bit 15 also clears the cause | |
| 14 | DTC_CODE | read [11:0] | the DTC code now launched | |
| 14 | DTC_OFFSET | write [15:0] | signed phase-step offset in DTC LSBs. It is added to g·acc before the clamp, in every mode, from the cycle after the write's | 0 |
| 15 | GEAR | [2:0] | gear at a start from stored codes, 0..7: Kp, Ki and μ start 2^GEAR higher and halve every 32 decisions. Above 7 is refused | 0 |

Read page 1 (CTRL[7] = 1). Other addresses read as on page 0.

| addr | reads |
|---|---|
| 3 | [5:0] the band in use (the search's or the stored one) |
| 4 | [2:0] the F1 cells in use |
| 5 | [15:0] the integral now, integer part in F3 LSBs |
| 6 | [15:0] the DTC gain g now |
| 7 | [9:0] the last count of band search or of an open-loop measurement |
| 11 | [9:0] K1, the F1 step in F3 LSBs: K12 · K23 until measured (Logic, F1 step measurement) |
| 15 | [2:0] the cause of `err_cal`: 1 target outside every band, 2 no count from the ring, 3 LMS gain at a rail, 4 the fine range cannot reach the target: a repeated band search kept the band it left or an end band, or four searches ran without a lock |

Commit check. Only the pair is checked: N_INT must be 8..12, and 12 needs FRAC = 0. An invalid
pair refuses the whole commit and sets `err_pair`, and the active pair stays. To go from 9.375
to 12.0, write N_INT = 12, then FRAC = 0, then commit (RTL bench cases `commit_pair` and
`commit_refused`). Range refusals of the gains: RTL bench case `reg_range_gains`.

## Modes and sequencer states

| mode | what runs |
|---|---|
| integer | α = 0. The DTC code is DTC_OFFSET alone and the LMS is off |
| fractional | accumulator, DTC cancellation, and the LMS when `lms_en` is set. A change between integer and fractional takes effect as a ratio commit: re-acquisition at gear 7 with `oe` low until lock returns (case `integer_mode_in_lock`) |
| hold | integral, W, gain and F1/F2 frozen. The ΣΔ keeps dithering F3. Divider and accumulator run. The lock detector reports but never declares lock. `oe` stays high after a lock with the present band and ratio while the phase drifts freely. When the drift slips a cycle (at about 10 ns of error, 108 µs into a hold at 100 ppm) the slip is counted, and `locked` and `oe` fall for the rest of the hold. The codes stay frozen, with no band search and no relock. Leaving hold enters ACQ from the held codes at gear 4 (gear 7 after a commit in hold), with the integral live and `locked` and `oe` low until lock returns. A hold entered during band search stops the ring. A hold entered during band search or the first acquisition keeps `oe` low and runs band search again on leaving |
| open-loop test | codes from the registers (W = INTEG, F1 live), `oe` high. A BAND write goes through stop, change, start. CTRL measure counts `clk2` over 24 cycles with `oe` low and the ring stopped before the count is read, then returns to OPEN. Integer or fractional mode written with RUN stops the ring and makes a cold start, or starts from the stored codes when START is in the same write. Hold written with RUN stops the ring and waits in OFF, and a closed mode written then makes a cold start |

| code | state | ring | `oe` |
|---|---|---|---|
| 0 | OFF: after reset (the ring stops at the reset's second edge) and after every stop. Leaves on `run` with open loop, a pending start_stored, or a pending cold start (RUN raised, or a closed mode written in open loop; not in hold mode) | stopped | 0 |
| 1 | BSEARCH: band search owns `dco_en` and `mmd_rst`. Done: LOAD. Failed: FAIL | trials | 0 |
| 2 | LOAD: band and F1 loaded at the edge entering it (from the registers, or after a search the search's band and F1 = 2), then INTEG (or mid-range W) and GAIN | stopped | 0 |
| 3 | START: divider in reset, then the gear is loaded (GEAR, 7 after a search, 4 after a lost reference) | running | 0 |
| 4 | TRACK: loop closed, F1 frozen. The first 3 decisions after the divider starts are not used. A slip, a committed ratio or the integral within 1/8 of a rail that F1 can relieve goes to ACQ. On the calibration pattern it waits for the LMS gear 0, then hands over to FRAC and ACQ (Logic, Long patterns) | running | 0 |
| 5 | LOCKED: as TRACK. Loss of lock (saturated integral, slip, or a run of 4 × LOCK_R equal decisions) goes back to TRACK with `oe` low. A committed ratio or mode, or the integral near a rail, goes to ACQ. A run longer than LOCK_R kicks the gear up to 3 (a 0.1 ns reference step keeps lock; a 1 ns step drops it and the ring runs on: case `phase_step`) | running | 1 |
| 6 | HOLD: mode 2, or a lost reference. Left for ACQ, for START after a lost reference, or for a cold start after a hold of the first acquisition | running, or stopped when entered from BSEARCH | 1 only after a lock with the present band and ratio, with the reference present and no slip since |
| 7 | STOP: one cycle before every stop of a running ring | running | 0 |
| 8, 9, 10 | OL_LOAD, OL_START, OPEN: open-loop test | stopped, running, running | 1 in OPEN |
| 11 | ACQ: loop closed, F1 live, slips move the integral. Entered after band search (gear 7), on a ratio or mode commit (gear 7), near a rail or on a slip in TRACK (gear 4), on leaving hold (gear 4, or 7 after a commit in hold; `locked` cleared), at the hand-over from the calibration pattern (gear 3). Ends at gear 0 after 32 quiet decisions. Near a rail with F1 at its end for 64 decisions: band search again, or FAIL with cause 4 when the last search kept the band it left, the band is the end band on that side, or four searches ran without a lock | running | 1 only if entered from LOCKED, lock holds and F1 has not stepped |
| 12 | FAIL: a calibration that cannot succeed (target outside every band, no count, LMS gain at a rail, a fine range that cannot reach the target from its band, as in ACQ). STATUS err_cal and its cause are set. Leaves on `run` = 0 or start_stored | stopped | 0 |
| 13 | OL_MEAS: the open-loop count | trial | 0 |

Coarse codes change only while `dco_en` and `oe` have been low for a whole cycle: at the edge
from OFF into LOAD or OL_LOAD, at each band-search trial, at the edge from BSEARCH into LOAD,
and at the third edge of a reset (RTL bench case `coarse_only_stopped` watches every case,
resets included). `run` = 0 stops from any state.
A start_stored command or open-loop mode in a running closed-loop state stops first.

A lost reference forces HOLD from TRACK, LOCKED or ACQ. When it ends, the divider is restarted
in START (its phase has drifted without a reference) and acquisition runs at gear 4 (case
`ref_lost`: locked again 263 cycles after the reference came back, RTL bench at 5b1bedd).

RTL bench at 5b1bedd (2026-12-24), the bench's ring, divider and detector, lock at 9.375:

| case | what is done | result |
|---|---|---|
| `hold_exit_drift_1000`, `_1300`, `_1500`, `_2000` | hold, the ring's period ramped by that many ppm over 150 cycles, fractional mode written with the drift kept | error at the exit 1471 / 1911 / 2207 / 2962 ps; lock and `oe` back 257 / 289 / 321 / 417 cycles after it; largest error with `oe` high 5.9 / 8.1 / 6.4 / 7.5 ps |
| `hold_exit` | the same after 2000 cycles of hold at 100 ppm, drift back at 0 | error 3659 ps at the exit, lock back after 417 cycles, largest error with `oe` high 7.1 ps |
| `hold_commit_exit` | 9.375 to 9.5 committed in hold, then fractional mode | ACQ at gear 7, lock back 509 cycles after the exit, largest error with `oe` high 2.4 ps |
| `open_loop_mode_writes` | from OPEN: fractional, integer, fractional with START, hold then fractional | lock 433, 433, 135 and 431 cycles after the write; one band search each but with START; `oe` low until lock |
| `ref_step_grid` | the whole reference (`clk_ref` with it) 5 ns later in lock, then back | listed miss: `locked` and `oe` fall only at the run of 4 × LOCK_R, 29 and 30 cycles after the steps, with up to 5.0 ns of error (7.1 ns for the step back). The ring runs on, no band search, lock back after 499 and 498 cycles |
| `ref_runt_return` | reference stopped 5 µs, back with a 1 ns runt | no X, no FAIL: the runt clocks the logic once, hold for 66 cycles, lock back 263 cycles after the runt |
| `hold_200us_100ppm` | 10000 cycles of hold, ring 100 ppm slow | codes frozen (F3 4..5), ring running, no band search. First slip counted at cycle 5417 (108.3 µs), where `locked` and `oe` fall for good; 561 slips in all, as the divider edge dithers across the reference's falling edge |
| `hold_drift_oe_100ps` | `oe` against the error in that run | listed miss: the error passes 100 ps with `oe` high 60 cycles (1.2 µs) into the hold, up to 10 ns before the slip. `hold_freezes_codes` requires `oe` kept over 2000 cycles of hold at 100 ppm |

## Behavioural model

The model bench (`python3 -m logara.bench model`, `make model CORNER=..`) fits the blocks at its
own corner on transistors and runs the whole PLL from reset with the RTL in the loop.

- **Fit.** The ring with its loads (divider, buffer into 0.5 pF, the converter's input stage,
  the route capacitors of `spice/logara.sp`) in three decks whose fine codes and `oe` step
  inside the run (an XSPICE sequencer clocked by the ring, one unread period after each change,
  `logara/loopdeck.py`): band 47 at mid fine code, whose tap crossings give every cell's delay and
  so every band's period against the band nearest the target, measured in the second deck with
  F1 at 0, 2 and 4 (1 and 3 halfway) and the F2 step over F2 12 to 20; the third, at 5 ps, reads
  the buffer's enable shift and the F3 step over F3 8 to 16, scaled to the 20 ps reading by the
  mid code's period at both steps. The first two run at a 20 ps step, which reads the ring
  about 1 % long (tt): the model's absolute frequencies carry that, its loop dynamics do not
  depend on it. The loop bench's own fits run at its 10 ps step. The converter's delay of
  every code comes from the blocks bench's converter decks (fine and scan runs), the
  detector's offset from its part.
- **Oscillator** (`model/dco.va`, compiled by OpenVAF): the phase in ring cycles is the
  integral of 1/T while enabled, parked just below a rising edge while stopped. The divider's
  edge, the converter's output and `clk2` are steep continuous functions of the phase minus the
  counts the logic sets; the detector's decision is the sign of the error at the reference's
  edge, with the converter's table and the detector's offset. No judged edge passes an
  adc_bridge; the time step is bounded ahead of the divider's and the converter's edges, not
  the ring's, so `ck` crosses where the phase says within 0.1 ps (test of `model.ck_edges`).
- **Logic** (`model/model_top.sv` around `rtl/logara_cosim.sv`, Icarus under d_cosim): the RTL
  as it is, the divider's counts with the one-cycle ratio latency, and the period T(codes) and
  the converter's delay as numbers from the fitted tables.
- **Figures.** Every run starts from reset as a user starts the IP: N_INT and FRAC written, a
  commit, then fractional mode with RUN and LMS; every other register keeps its reset value
  (GAIN 16000, KP 118, KI 7, K23 8, LOCK_W 32, LOCK_R 16, MU 2). Lock time is the later of the
  lock flag rising and holding to the run's end and the timing error staying within 50 ps, with
  no cycle slip after it; the largest error with `oe` high is printed beside it. Runs:
  `lock_9375_time_us` at N = 9.375 and `lock_8p64_time_us` at 8 + 1/64 (2000 cycles; at ff the
  reset gain lies 29 % below the fit there), `lock_9p1024_time_us` and `lock_9p256_time_us` at
  9 + 1/1024 and 9 + 1/256 (3200 cycles, two wraps of the longer pattern after the lock), and
  `lock_frac64_time_us` from the spur run at 9 + 1/64; `lock_time_us` is the latest (the
  project's rows `lock_reset_*`, the specification's `lock_time`). The spur run lasts 5120
  reference cycles, again 10240 when the LMS gain still moves; `spur_dbc` is the worst harmonic
  of 781.25 kHz in the phase over its last three windows of 512 cycles (bins of 97.7 kHz, eight
  between harmonics), once the gain has come within a fifth of its start's offset from where it
  ends before those windows begin and its window means lie within 0.1 % of the last. Beside it:
  the time from reset to that convergence (`spur_lms_converge_us`), the end gain against the
  fitted 16·T/LSB (`spur_lms_gain_err_pct`) and the share of the reset gain's offset LMS removed
  (`spur_lms_removed_pct`, the project's row `lms_converged`: at least 75 %). The reset gain
  lies 5.6 % above the fit at tt, 40 % above at ss and 20 % below at ff. Model bench on 813bf19
  (`signoff sim`, 2026-12-25), tt / ss / ff: lock 13.85 / 16.23 / 13.31 µs at 9.375,
  16.59 / 16.99 / 17.05 µs at 9 + 1/64, 17.23 / 16.99 / 17.69 µs at 9 + 1/1024 and 9 + 1/256,
  18.39 / 18.85 / 22.77 µs at 8 + 1/64, at most 28.5 ps of error with `oe` high after any lock;
  96.6 / 98.2 / 98.7 % of the offset removed, ending +0.19 / -0.73 / -0.26 % from the fit; spur
  -51.7 / -42.1 / -49.2 dBc. A model run with the LMS bit off keeps its gain, and so fails that
  row (`tests/test_model_lms.py`). No noise source is in the model yet, so its runs are
  deterministic.

- **Agreement with the transistor loop** (loop bench, `logara/loop.py`, `model_agreement`).
  The loop bench runs the same model, with the table read on the transistor run's own deck as
  the ring (its band alone, F1 folded in, the F2 and F3 steps around the stored word, the
  period at the stored code from the deck's open-loop run with `oe` high), the enable's shift
  the transistor ring ran with in that run's own open-loop cycles (the codes as at the start,
  `oe` low, before the first decision), its divider timing and a linear converter, on the
  transistor run's start: the same codes, gains, gear 3, lock window 2 and a step of 5.2
  settle bands (three proportional steps at gear 3, about 45 ps; the step about 240 ps)
  written at cycle 6. Both runs' errors are taken in the detector's frame (the transistor
  run's `ck` - ref less the detector's offset, measured beside it on its own part), and the
  model's reference is placed so that its first judged error equals the transistor run's;
  decisions start two cycles later. The two responses are compared in means over 8 cycles,
  from the step's first edge (cycle 8) to the run's end (cycle 35), undershoot included: the
  figure is the largest difference of those means as a share of the step. Beside it: the
  floor (the model against itself with 1 ps of detector offset, `model_floor_pct`) and the
  model with Kp doubled against the nominal one (`model_kp2_pct`), over the same means.
- **Settling runs** (loop bench, `logara/loop.py`, `settle_run`). The loop bench's three
  settling runs are runs of this model's deck, with the loop bench's own table as the ring
  (as fitted, and shifted by +B and -B), its converter line and its detector offset measured on
  transistors beside them: from the stored codes, placed by the model's start-up run (its first
  converter edge timed from the model's phase), a 150 ps step written at cycle 6, lock window 32,
  until the gear has come down to the tracking gear and made 32 decisions there (8 + 32 × the
  start gear + 32 cycles). A run locks when the flag rises and holds over those last 32
  decisions, every timing error over them is within 50 ps, no reference cycle has other than
  one divider edge, and every decision has the sign of the error. About 7 s a run.

## Not built

The pending list (`signoff/pending`) gives each with its reason. Not built: the noise budget,
the logic's flow, the drawn fine stage, the sweeps and the datasheet; in the model, its noise
sources.

## Where the build departs from the first design values

- **Coarse step about 110 ps of period at tt, not 60-70 ps.** An OR2 cell is two inverting
  stages. Chains at tt gave about 100 ps of period a cell at the least, whatever the widths
  (Design failures, section Coarse ring). The fine stages are sized against the measured step. F1 spans 226 ps
  at tt, 2.0 coarse steps, and is still 64 % over the row's floor at ss (sign-off run).
- **Fine stage fixed delay 645 ps of period and T_min 1.04 ns at tt**, against the design
  values of 260 ps and 1.0 ns. The 645 ps comes from a development run of the fine stage alone
  at tt with all codes 0, and the 1.04 ns from the sign-off run. Six loaded inverting stages
  are the least this structure takes. 600 MHz is still reached at ss with 328 ps to spare
  (sign-off run).
- **The divider applies a ratio one cycle after it is written**, so `frac_acc` writes the next
  cycle's carry. The DTC code and the LMS pairing stay on cycle k.
- **`clk2` comes from its own divide-by-two flop**, not from the first 2/3 cell (review S1).
- **Register 15 is GEAR**, the gear at a start from stored codes. **Register 14 writes
  DTC_OFFSET** (review R17).
- **Commit checks the N_INT and FRAC pair**, not each write (review S5).
- **The loop bench's settling runs have a behavioural converter and detector.** With both on
  transistors (and the ring and divider as stand-ins) a run took 20 to 25 minutes, three a
  corner, and the sign-off run no longer finished within CI's two hours (Design failures,
  section Bench and simulator). They run on the model's deck, with the converter and the
  detector's offset measured at the corner; the transistor run keeps every block on
  transistors.
- **The transistor loop runs outside the sign-off run.** At about 1900 transistors it ran at
  about 10 ns of circuit time a minute on one core, which is over two hours a corner (benches,
  The whole transistor loop).

Further departures, from the measured circuits: F3 sits beside F2 on one node and its LSB is
0.38 ps at tt, not 0.25 ps, since F3's PMOS is at the kit's minimum; the output buffer has two
inverters between the ring's load and its gate, whose enable moved the ring's period; the
loop bench's transistor run is 30 cycles long rather than ten, so that a step five times the
settle band and its whole response fit after the divider's start; in acquisition a counted
cycle slip also moves the integral towards the reference, since the bang-bang decisions alone
did not pull in the 1 to 3 % frequency error that band search leaves (RTL bench); and the
reference monitor declares the reference lost at the fourth divider edge after its last edge,
so that `locked` and `oe` fall within 100 ns (80 ns in the RTL bench). A start from reset
with the register's reset gain needs the converter's gain learnt before lock: LMS runs in
acquisition with its own gear, a long run's integral returns to its midpoint, a very long run
raises the gear, and LOCK_R resets to 16 (section Logic, Acquisition). At a FRAC whose pattern
is longer than 16 cycles the gain is learnt on the nearest pattern of 16 cycles or fewer and
carried to the ratio's period, with the integral's estimated move, before the ratio is acquired
(section Logic, Long patterns): at the ratio itself LMS saw the gain only at the wraps.
