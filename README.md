# Logara

Logara is a fractional-N digital PLL IP in SKY130 that makes the 400 to 600 MHz fabric clock
of a network-on-chip from a 50 MHz reference, at 1.8 V ±5 % over -40 to 125 °C. A sense-amplifier
bang-bang detector compares the reference with the divided oscillator, delayed by a
digital-to-time converter (DTC) that cancels the fractional accumulator's residue; a digital
proportional-integral filter tunes a digitally controlled ring oscillator (coarse OR chain with a
transmission-gate selector, then three fine stages); a true-single-phase-clock divider divides
by 8 to 12, and an inverter buffer drives the 0.5 pF clock tree. The analog blocks are
hand-written SPICE on the kit's devices; the logic is synthesisable SystemVerilog; the benches
are plain ngspice decks driven by Python.

This release closes the loop on first-cut transistor circuits: every leaf carries its junction
geometry, the fine stage's units have no memory, and the sign-off run measures the loop's rows
at every corner from two runs side by side (below). What is not met or not built yet is listed,
with its reason, in `signoff/pending`.

## Block diagram

```
 ref 50 MHz ─────────────────────────────────┬─────────────────────► logic clock clk_ref
                                             │
 fdiv ─► DTC ─ ck ─► BBPD (sense amp, SR latch, retiming flop) ─ late ─► logic (rtl/):
  ▲       ▲ dsel1, dsel2, dcap                                           PI filter, ΣΔ on F3,
  │       └──────────────────────────────────────────────────────────── accumulator, DTC map,
  │ p[2:0], rst                      dco_en, cdis, s1, s2, f1, f2, f3    LMS, lock, sequencer,
 MMD ◄── DCO: NAND ─► 47 OR cells ─► 6×8:1 + 6:1 TG selector ─►         registers
  │       ▲          F1 (4 hysteresis) ─► F2 (32 NOR varactors) + F3 (16 tri-state varactors) ─┐
  │       └──────────────────────────────────────────────────────────────────────────────────────┤
  └ clk2 (÷2, band search)                                             oe ─► outbuf ─► clk_out (0.5 pF)
```

| file | block |
|---|---|
| `spice/dco_coarse.sp` | NAND enable, 47 OR2 cells, 48-tap two-level selector |
| `spice/dco_fine.sp` | F1 hysteresis cells, F2 NOR varactors, F3 tri-state varactors |
| `spice/mmd.sp` | three TSPC 2/3 cells (N = 8..12), reset, separate ÷2 flop for `clk2` |
| `spice/dtc.sp` | 72-tap loaded inverter line, 9×8 selector, MIM fine loads |
| `spice/bbpd.sp` | StrongARM sense amplifier, SR latch, retiming flop |
| `spice/outbuf.sp` | glitch-free `oe` gate, tapered inverters |
| `spice/dco.sp`, `spice/logara.sp` | the levels above the leaves (instances only) |
| `rtl/` | the logic, top `logara_ctrl`; `rtl/logara_cosim.sv` wraps it for ngspice's d_cosim |
| `model/loop_top.sv` | the loop's co-simulated top: the logic and behavioural stand-ins used while closing the loop |
| `logara/` | benches (`bench.py`), loop bench (`loop.py`), measurements (`measure.py`) |

## Results

Figures from the sign-off run of commit f55927f (a clean clone, `signoff run
signoff/logara.toml -j 7`, 2026-12-21): blocks bench at tt, ss and ff; "16 samples" is the
worst of the 16 mismatch samples at tt (for duty, their spread). The logic's figures are from its RTL bench in the same
run. Rows marked open are in `signoff/pending` with their reasons.

| specification row | limit | tt | ss | ff | 16 samples | state |
|---|---|---|---|---|---|---|
| F1 range over largest coarse step, less one | ≥ 25 % | 102 % | 64 % | 149 % | 85 % | met |
| F2 range over largest F1 step, less one | ≥ 25 % | 85 % | 111 % | 40 % | 70 % | met |
| F3 range over largest F2 step, less one | ≥ 25 % | -7 % | -15 % | 29 % | 19 % | open |
| lowest frequency (slowest code) | ≤ 400 MHz | 156 | 123 | 196 | | met |
| highest frequency (fastest code) | ≥ 600 MHz | 957 | 747 | 1228 | | met |
| duty cycle at 0.5 pF, 400 MHz | 40-60 % | 49.4 | 48.2 | 50.2 | 48.7 to 49.5 | met |
| duty cycle at 0.5 pF, 600 MHz | 40-60 % | 49.6 | 47.1 | 50.7 | 48.4 to 49.8 | met |
| converter range | ≥ 2.75 ns | 5.40 | 7.15 | 4.10 | | met |
| converter INL after gain trim | ≤ 8 ps | 1.38 | 2.31 | 2.05 | 7.17 | met |
| RTL bench failures / cases | 0 / ≥ 10 | 0 / 30 | | | | met |
| loop locks at 468.75 MHz (transistors) | 1 | see below | | | | open |
| supply power, 468.75 MHz (transistors) | ≤ 24 mW | see below | | | | open |
| model agreement, jitter, spur, lock time | | not built | | | | open |
| logic flow: slack, DRC, LVS, antennas | | not built | | | | open |

Other figures of the same run (tt / ss / ff): coarse step 112 / 144 / 87 ps (the plan asked
60-70 ps at tt; an OR2 cell is two inverting stages and took about 100 ps of period at the least
in this process), F3 LSB 0.24 / 0.25 / 0.27 ps, T_min 1.04 / 1.34 / 0.81 ns, divider top
frequency 2603 / 2047 / 3549 MHz (ratio errors 0, `clk2` exactly the input over two, clean
restart after 10 us stopped at 125 °C), converter LSB 2.34 / 3.11 / 1.78 ps and fine span over
tap 1.02 / 1.03 / 0.95, detector offset 2.5 / -3.5 / 0.5 ps, output edges 97 / 117 / 78 ps,
block powers at tt: buffer 1.50 mW at 600 MHz, converter 0.79 mW, divider 0.13 mW, detector
0.02 mW.

**The transistor loop.** The loop bench (`make loop CORNER=tt`) closes the whole loop on
transistors with the logic under d_cosim. Here it ran at about 10 ns of circuit time a minute
on one core, so its 76 reference cycles take over two hours a corner: more than CI allows for
the whole sign-off, so the bench runs only when asked for and its rows stand open. Two transistor runs at tt have not locked yet (`doc/failures.md`): the first started
with the ring 1.5 % fast, because ngspice tightens its truncation tolerance when XSPICE devices
are present while the fits had run without them; the second, with that fixed, started 150.7 ps
off as designed and crossed zero at cycle 5, then ran away at about 30 ps a cycle (-314 ps at
cycle 20, the last record written when this release was cut), because the fit's reading of the
F3 step left the ring about 3 ps off its target period and the integral gain is too small to
absorb that. `doc/plots/lock_transient_transistor_tt.png` shows its first cycles.
The same loop with every analog block a behavioural stand-in (`python3 -m logara.loop`,
`model/loop_top.sv`, plan numbers) locked at tt: lock detector at cycle 37.9 of 76, 600
oscillator cycles in the last 64 reference cycles.

## Differences from the plan

Measured circuits moved the build away from the plan in these places (details and figures in
`doc/design.md`): the coarse step is about 110 ps of period at tt, not 60-70 ps, and the fine
stages are sized against it; the fine stage's fixed delay is 645 ps of period (the stage alone
at tt, a development run); the divider
applies a ratio one cycle after it is written, so the logic writes the next cycle's carry;
`clk2` comes from its own divide-by-two flop; register 15 sets the gear of a start from stored
codes; a commit checks the N_INT and FRAC pair; and the transistor loop runs outside the
sign-off run, since it takes over two hours a corner here.

## Use

Two commands do all set-up on a fresh machine of this project's kind (Debian with the EDA
tools and the SKY130 kit in `$PDK_ROOT`, as `env` describes):

```
make loop CORNER=tt     # installs the Python packages, then runs the transistor loop at tt
make test               # installs, runs pytest, then the whole sign-off run
```

`make blocks CORNER=tt` and `make logic` run the other benches alone. `make model`, `make budget`,
`make layout`, `make sweeps` and `make datasheet` are not built yet: each fails with a message and
has its row in `signoff/pending`.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace (on `PATH` on the project's
machines). `signoff run signoff/logara.toml` judges every row of the customer's specification
(`signoff/logara.limits.toml`, a locked copy); its last line is the verdict. Only `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means every failure is listed in `signoff/pending`, which CI
prints; this release ends OPEN.

## Documents

- `doc/design.md`: the design as built, its blocks, logic, timing, registers and modes.
- `doc/design_review.rst`: every design-review finding and second-review case, its fix, the
  test that covers it and its last result.
- `doc/failures.md`: every design failure met, its cause and its fix.
- `doc/plots/`: generated by `logara/plots.py`. `dco_tuning_tt.png` is the tuning curve at tt
  from the sign-off run's blocks bench (`python3 -m logara.plots BLOCKS_DATA_JSON`);
  `lock_transient_behavioural_tt.png` is the behavioural loop's detector timing error
  (`python3 -m logara.loop`, 76 cycles); `lock_transient_transistor_tt.png` is the first
  cycles of the second transistor run (loop bench at tt, not locked), from its partial record.
