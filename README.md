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

This release starts from reset with the registers' reset values. The logic is whole (band
search, acquisition, tracking, hold, open loop, reference monitor, slip counting, LMS); a
behavioural model fitted to the blocks at each corner measures lock from reset and the spur;
the sign-off run measures the loop's rows at every corner from two runs side by side. What is
not met or not built yet is in `signoff/pending`, with its reason.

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
| `rtl/` | the logic, top `logara_ctrl` (modules in `doc/design.md`, Logic); `rtl/logara_cosim.sv` wraps it for ngspice's d_cosim |
| `model/dco.va`, `model/model_top.sv` | the behavioural model: the oscillator's phase and the edges it sets (Verilog-A), the logic with the divider's counts (d_cosim) |
| `model/loop_top.sv` | the loop bench's co-simulated top: the logic, and the fitted stand-ins of its start-up run |
| `logara/` | benches (`bench.py`): blocks (`part_*.py`), loop, model, logic; the loop deck and fits (`loopdeck.py`) |

## Results

Every figure of the table comes from the sign-off run of fa60428 (section Sign-off, a clean
clone, 2026-12-25); the block rows read the same in the sign-off runs of 98e9279, 78214c1,
0300254 and d5b3d9f. "16 samples" is the worst of the 16 mismatch samples at tt (for duty,
their spread).

| specification row | limit | tt | ss | ff | 16 samples | state |
|---|---|---|---|---|---|---|
| F1 range over largest coarse step, less one | ≥ 25 % | 50.0 % | 47.3 % | 62.3 % | 35.7 % | met |
| F2 range over largest F1 step, less one | ≥ 25 % | 69.7 % | 65.3 % | 57.1 % | 53.2 % | met |
| F3 range over largest F2 step, less one | ≥ 25 % | 84.9 % | 81.4 % | 87.5 % | 73.5 % | met |
| lowest frequency (slowest code) | ≤ 400 MHz | 124.2 | 96.6 | 160.6 | | met |
| highest frequency (fastest code) | ≥ 600 MHz | 874.9 | 675.5 | 1165.6 | | met (186 ps to spare at ss) |
| duty cycle at 0.5 pF, 400 MHz | 40-60 % | 51.0 | 50.3 | 50.7 | 50.4 to 51.4 | met |
| duty cycle at 0.5 pF, 600 MHz | 40-60 % | 51.8 | 50.1 | 52.1 | 50.9 to 52.4 | met |
| converter range | ≥ 2.75 ns | 5.40 | 7.15 | 4.10 | | met |
| converter INL after gain trim | ≤ 8 ps | 1.35 | 2.19 | 1.98 | 6.76 | met |
| converter fine span over its tap (the project's row `dtc_span`) | 0.95 to 1.05 | 1.024 | 1.034 | 0.959 | | met |
| converter fine codes' INL (the project's row `dtc_fine_inl`) | ≤ 1 ps | 0.40 | 0.40 | 0.45 | | met |
| RTL bench failures / cases | 0 / ≥ 10 | 0 / 115 (2 listed misses) | | | | met |
| loop locks at 468.75 MHz (settling runs on the model's deck and the transistor run) | 1 | 1 | 1 | 1 | | met |
| supply power at 468.75 MHz, buffer included (transistors) | ≤ 24 mW | 3.50 | | | | met |
| lock from reset at 9.375 / 9 + 1/64, reset values (model) | ≤ 30 µs | 13.9 / 16.6 | 16.2 / 17.0 | 13.3 / 17.1 | | met |
| the same at 9 + 1/1024 and 9 + 1/256 / 8 + 1/64 (model) | ≤ 30 µs | 17.2 / 18.4 | 17.0 / 18.9 | 17.7 / 22.8 | | met |
| worst fractional spur at 9 + 1/64 after LMS (model, from reset) | ≤ -35 dBc | -51.7 | -42.1 | -49.2 | | met (stretch -40 too) |
| LMS removes the reset gain's offset (+5.6 / +40 / -20 % of the fit; the project's row `lms_converged`) | ≥ 75 % | 96.6 | 98.2 | 98.7 | | met |
| model against transistor loop after a phase step (share of the step, 8-cycle means) | ≤ 20 % | 6.1 | 1.8 | 2.5 | | met |
| integrated jitter 10 kHz to 25 MHz | ≤ 15 ps | not built | | | | open |
| logic flow: slack, DRC, LVS, antennas | | not built | | | | open |

Other figures, each bench's CPU and the whole transistor loop's run: `doc/benches.md`.

## Differences from the first design

Measured circuits moved the build from the first design here (`doc/design.md`, section Where
the build departs from the first design values; `doc/failures.md`):

- the coarse step is about 120 ps of period at tt, not 60-70 ps, and the fine stages are sized
  against it; F3 sits beside F2 on one node, with a 0.38 ps LSB at tt, not 0.25 ps;
- the divider applies a ratio a cycle after it is written; `clk2` has its own divide-by-two flop;
- the whole transistor loop runs outside the sign-off run (`make loop`); the sign-off run's loop
  rows come from settling runs on the model's deck and a 30-cycle transistor run started in lock;
- in acquisition a counted cycle slip moves the integral towards the reference; lock and `oe`
  fall at an F1 step taken in acquisition; a long run kicks the gear to 3;
- the nominal F1 step is 18 F2 steps, and the logic measures the true one from lock;
- LMS takes quarter steps once its gain has stopped moving, not after a count of updates;
- a cold start learns the converter's gain in acquisition (LMS with a gear of its own, lock
  waiting for it); at a fractional pattern over 16 cycles it learns it on the nearest shorter
  pattern and carries it to the ratio's period; a long run's integral returns to its midpoint,
  a very long run raises the gear, and LOCK_R resets to 16;
- the logic meets 50 MHz at the slow Liberty files with short arithmetic each cycle: no
  division, carry-save candidate words, prefix adds, the DTC product from a residue registered
  a cycle ahead (`make timing`);
- one bench a block stands beside the specification's `blocks` bench; the ring's decks load it
  with the divider's and buffer's input stages.

## Use

Two commands do all set-up on a fresh machine of this project's kind (Debian with the EDA
tools and the SKY130 kit in `$PDK_ROOT`, as `env` describes):

```
make loop CORNER=tt     # installs the Python packages, then runs the whole transistor loop at tt
make test               # installs, runs pytest, then the whole sign-off run
```

Tools it needs: ngspice 45, Icarus Verilog, Yosys and OpenSTA (`make timing`), Python 3 with
numpy, scipy and pytest (`requirements.txt`), and `signoff`. `make loop` takes over an hour on
one core (`doc/benches.md`). `make loop-bench`, `make blocks`, `make block-benches`, `make model`
(each with `CORNER=`), `make logic`, `make timing` and `make plots` run one part each. `make
budget`, `make layout`, `make sweeps` and `make datasheet` are not built yet: each fails with a
message and has its row in `signoff/pending`.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace (on `PATH` on the project's
machines). `signoff run signoff/logara.toml` judges every row of the customer's specification
(`signoff/logara.limits.toml`, a locked copy); its last line is the verdict. Only `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means every failure is listed in `signoff/pending`, which CI
prints; this release ends OPEN. `.ci/run` on a clean clone of fa60428 (8 cores, empty HOME,
2026-12-25) took 87 minutes and 470.6 core-minutes, over the 150 CI is held to before the
layout, budget and flow join (`ci_core_minutes`; `doc/benches.md`, CI time).

## Documents

- `doc/design.md`: the design as built, its blocks, logic, timing, registers and modes.
- `doc/benches.md`: the benches, their runs and CI's time.
- `doc/design_review.rst`: every design-review finding, its fix, its test and last result.
- `doc/failures.md`: every design failure met, its cause and its fix.
- `doc/crossings.md`: the blocks at four crossings outside the sign-off corners, run once.
- `doc/plots/`: made by `logara/plots.py` (`make plots`) from the runs their titles name.
