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

This release starts from reset: the logic is whole (band search over the 48 bands, acquisition
over the three fine stages, tracking, hold, open loop, a reference monitor and slip counting),
a behavioural model fitted to the blocks at each corner measures lock from reset and the
fractional spur, and the sign-off run measures the loop's rows at every corner from two runs
side by side (below). Every leaf carries its junction geometry. What is not met or not built yet
is listed, with its reason, in `signoff/pending`.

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
| `rtl/` | the logic, top `logara_ctrl` (sequencer, band search, PI filter, DCO map with ΣΔ, accumulator, DTC map, LMS, lock detector, reference monitor, registers); `rtl/logara_cosim.sv` wraps it for ngspice's d_cosim |
| `model/dco.va`, `model/model_top.sv` | the behavioural model: the oscillator's phase and the edges it sets (Verilog-A), the logic with the divider's counts (d_cosim) |
| `model/loop_top.sv` | the loop bench's co-simulated top: the logic, and the fitted stand-ins of its start-up run |
| `logara/` | benches (`bench.py`): blocks (`part_*.py`), loop (`loop.py`), model (`model.py`), logic (`logic.py`); the loop deck, ring fits and registers the loop and model benches share (`loopdeck.py`); measurements (`measure.py`) |

## Results

Every figure of the table comes from the sign-off run of 98e9279 (section Sign-off, a clean clone, 2026-12-24), but the RTL bench, lock, spur and LMS rows, which come from that of 1bad4c8 (clean clone, 2026-12-24); the block rows read the same
to the digits given in the runs of 6e6943b and the sign-off runs of 78214c1, 0300254 and
d5b3d9f. "16 samples"
is the worst of the 16 mismatch samples at tt (for duty, their spread). Rows marked open are in
`signoff/pending` with their reasons.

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
| RTL bench failures / cases | 0 / ≥ 10 | 0 / 101 (2 listed misses) | | | | met |
| loop locks at 468.75 MHz (settling runs on the model's deck and the transistor run) | 1 | 1 | 1 | 1 | | met |
| supply power at 468.75 MHz, buffer included (transistors) | ≤ 24 mW | 3.50 | | | | met |
| lock from reset, band search included (model) | ≤ 30 µs | 8.79 | 8.63 | 8.33 | | met |
| worst fractional spur at 9 + 1/64 after LMS (model, worse of the two starts) | ≤ -35 dBc | -43.4 | -43.3 | -51.7 | | met (stretch -40 too) |
| LMS removes a 5 % start offset, from above and below (the project's row `lms_converged`) | ≥ 75 % | 89.3 | 87.3 | 96.2 | | met |
| model against transistor loop after a phase step (share of the step, 8-cycle means) | ≤ 20 % | 6.2 | 14.1 | 4.0 | | met |
| integrated jitter 10 kHz to 25 MHz | ≤ 15 ps | not built | | | | open |
| logic flow: slack, DRC, LVS, antennas | | not built | | | | open |

Other figures of those runs (tt / ss / ff): T_min 1.143 / 1.480 / 0.858 ns; F3 LSB 0.378 /
0.447 / 0.307 ps; the period error two periods after 16 F2 units switch off
0.009 / 0.020 / 0.032 ps; the ring's supply sensitivity at the band nearest 468.75 MHz -866 / -869 / -786 ppm/mV;
the converter's 1.87 ps/mV over the span used at 468.75 MHz (dtc bench at tt, 2026-12-23). The
divider works up to 2407 / 1750 / 3035 MHz with no ratio error, `clk2` exactly its input over
two and a clean restart after 10 µs stopped at 125 °C (sign-off run); the detector's offset is
7.3 / 1.2 / 6.3 ps with every decision beyond 20 ps right (bbpd bench at tt and ff, crossing C,
whose detector sees ss, for ss). Every input of every
bench comes through the kit buffer's output resistance and edge, measured at the bench's
corner, or through the upstream block's output stage. `doc/crossings.md` gives the blocks at
four other pairings of process, supply, temperature and passives, run once: every block row
met, fmax 656.2 MHz with ss transistors at -40 °C.

**Benches.** One bench a block, each listing the cells its decks hold, so that mismatch samples
and planted faults rerun only what their rows need. The sign-off run makes only the benches
whose figures a row reads; `dco`, `dtc_detail`, `bbpd` and `outbuf` print figures no row reads
and run through `make block-benches`. CPU at tt is the bench's own with every process it
started, from the sign-off run of 0631930 (clean clone, 2026-12-23) or the one named in its
row where it ran there, else from development runs alone on the machine the same day:

| bench | what it runs | rows | CPU at tt |
|---|---|---|---|
| `blocks` | the ring at band 0 (coarse leaf pruned to the band, the loads' input stages) over every F1 and F2 code and F3's ends; the whole ring at band 47; the buffer's duty at 400 and 600 MHz; the converter's fine and scan decks | the locked block rows, at tt, ss, ff and in 16 samples | 171 s (141 s a sample) |
| `dco` | F3 every code and F2's switch-off at reltol 1e-5; the band nearest 468.75 MHz and its supply step; the whole ring with whole loads against the pruned one; the blocks decks' settings against a quarter of their step | none (printed) | 166 s (development run) |
| `dtc` | the converter's fine and scan decks at their step | `dtc_span`, `dtc_fine_inl` (and the planted converter faults) | 41 s |
| `dtc_detail` | the same at a quarter of the step; extra edges; the supply step | none (printed) | 148 s (development run) |
| `mmd` | ratios 8 to 12, `clk2`, the top frequency, a restart | `mmd_clk2` | 68 s |
| `bbpd` | the timing sweep, re-arm, power | none (printed) | 17 s (development run) |
| `outbuf` | runts and the enable's phases with the real divider load; duty at 20 ps against 5 ps | none (printed) | about 150 s (runs of 6e6943b) |
| `loop` | fit, the transistor deck open loop at 10 and 2.5 ps, three settling runs on the model's deck, 30 reference cycles on transistors, the model on the same step | `lock`, `lock_typical`, `power`, `model_*` | 3288 s (98e9279) |
| `model` | fit, lock from reset, the spur run from 5 % above and below the fit | `lock_time`, `spur`, `lms_converged` | 1537 s (1bad4c8) |
| `logic` | the RTL bench (101 cases) | `logic_*` | 314 s of Icarus (1bad4c8) |

Each run's accuracy is matched to its figure and printed with it by the dco, dtc_detail and
outbuf benches: at tt the band-0 decks (20 ps, reltol 3e-5) read the F2 step within
0.12 ps (0.25 ps at ss) and fmax within 0.026 % of a run at a quarter of the step and reltol 1e-5, the
band-47 deck (10 ps, 3e-5) the coarse steps within 0.18 ps; F3's every code and F2's
switch-off run at reltol 1e-5 (0.02 ps). The mismatch samples judge margins, duty and INL only.

**The loop bench** makes, at each corner, two runs side by side after a fit:

- the fit runs the ring (transistors, with the divider and the buffer into 0.5 pF as its loads)
  at a few codes and the converter at four codes. It chooses the band, F1 and the fine word W
  for 468.75 MHz, the gains (proportional step 1.9 ps of edge a decision, Ki = Kp/16, the start
  gear from the bound B = 2 F3 LSB), and a table of the ring's period around W;
- the transistor run's own deck, every leaf on transistors, held in the open-loop test mode at
  the table's code, beside the transistor run: at the run's 10 ps step it gives the table's
  period with `oe` high and the enable's shift (so the step's error is common to the table and
  the run); at 2.5 ps and reltol 1e-4, with `oe` raised as the ring starts, it gives the
  deck's accuracy. The 10 ps step reads the ring 6.3 / 2.8 / 11.5 ps long at tt / ss / ff,
  and a reference cycle's mean scatters 0.11 / 0.01 / 0.09 ps, against B/2 = 0.37 / 0.45 /
  0.32 ps (at the former 20 ps step 0.36 / 0.18 / 1.65 ps, sign-off run of d5b3d9f);
- three settling runs on the model's deck (below): the ring and the divider from that table,
  the converter's fitted line, the detector with its offset measured on transistors beside
  them, the logic under d_cosim; from the stored codes, the start placed from the model's phase,
  a 150 ps phase step through the converter offset register at cycle 6, with the table as
  read and shifted by +B and -B, until the gear has come down to the tracking gear and made
  32 decisions there. A run locks when the lock detector asserts and holds over those 32
  decisions with the timing error within 50 ps, one divider edge a reference cycle and every
  decision of the error's sign;
- the transistor run: every leaf on transistors for 30 reference cycles from the fit's codes,
  a lock window of 2 so that `oe` rises and the buffer drives its load, and a phase step of
  5.2 settle bands written at cycle 6 (first judged at cycle 8, as decisions start) at gear 3:
  a settle band is three proportional steps (about 45 ps), the step about 240 ps. In every
  cycle the divider's count must equal 8 + p written a reference cycle before, exactly one
  `ck` edge must fall within half a reference period of the reference edge, the detector's
  decision must match the sign of the measured `ck` - ref error less its offset beyond 5 ps,
  and the fine word must move against it; the error must shrink after the step and end within
  50 ps; every cycle's mean period must lie within B of the table, judged only where a cycle's
  mean is accurate to B/2. Supply power is read over whole reference cycles with `clk_out`
  toggling;
- the model (below) on the transistor run's start and step, with the table as its ring and the
  enable's shift the transistor ring ran with in the run's own open-loop cycles: the two runs'
  errors (in the detector's frame) in means over 8 cycles from the step's first edge to the
  run's end, undershoot included; the largest difference as a share of the step
  (`model_error_pct`), its floor and the model with Kp doubled against the nominal one.

The row `lock` reads the bench's `locked`, 1 only when both runs hold: the settling runs on the
model's deck and the transistor run. In the sign-off run of 98e9279 (a clean clone, `.ci/run`, 2026-12-24), at tt / ss / ff: the settling runs locked at
cycle 71.1 at 0, +B and -B at every corner and held within 13.3 ps; the transistor runs counted
every divider cycle right, matched every detector sign and fine move, made one `ck` edge a
cycle, took the step at 246 / 235 / 245 ps and ended within 17.9 / 20.1 / 20.8 ps; their ring's cycles lay within
0.43 / 0.07 / 0.28 ps of the table (B = 0.75 / 0.90 / 0.64 ps): `locked` reads 1 / 1 / 1. Power
3.50 / 3.15 / 4.24 mW. The model's agreement reads 6.2 / 14.1 / 4.0 %, its floor 0.42 / 0.42 / 0.42 % and
the model with Kp doubled 31.3 / 24.5 / 30.1 % (the project's rows `model_floor`, at most 5 %,
and `model_kp_doubled`, at least 20 %). The bench took 3288 / 3177 / 3401 s of CPU, 2452 / 2144 / 2428 s of wall time.

**The model bench** fits the blocks at its corner on transistors (the ring at its bands and fine
steps, the converter's delay of every code, the detector's offset), then runs the PLL from reset
on the model (`model/dco.va`, the RTL under d_cosim): lock at N = 9.375, band search included,
and 5120 reference cycles at N = 9 + 1/64 for the spur, with the converter gain started 5 %
above the fit and LMS at MU 4, again with 15360 when the LMS gain still moves in the last
windows (doc/design.md, section Behavioural model). In the sign-off run of 98e9279 at tt / ss / ff: lock from reset
8.77 / 8.61 / 8.31 µs; LMS came within a fifth of its start's offset 26.8 / 17.9 / 24.9 µs
after reset, removed 92.5 / 92.0 / 94.7 % of it and ended 0.37 / -0.40 / 0.27 % from the fit,
its window means within 0.05 % of each other; the spur at 781.25 kHz and its harmonics
-46.5 / -46.3 / -49.7 dBc, within 5120 cycles at every corner. The model has no noise source
yet. `doc/plots/lock_from_reset_tt.png` shows the run at tt of that sign-off run.

**The whole transistor loop** (`make loop CORNER=tt`, the same command run on the tree of
0537d1e with the enable's pair at a 5 ps step, 2026-12-22; 62 minutes of simulation on one core,
100 reference cycles after the start): the fit chose band 6, F1 1 and W = 138; the loop took
the 150 ps phase step at cycle 6, its lock detector asserted at cycle 70.0 and held to the end,
with 600 ring cycles in the last 64 reference cycles and 3.39 mW of supply power over the 27
cycles with `clk_out` toggling. After `oe` rose the error walked to -132 ps by cycle 87 at the
low final gear and came back to -6 ps by cycle 99, so the error over the last 16 cycles exceeds
the bench's 50 ps bound for a held lock and the run reads `locked` = 0 (`signoff/pending`, key
`make_loop`). A third attempt, a gear kick to 3 when `oe` rose (29807a4 with the kick, the same
command, 2026-12-22), held the lock from cycle 70.0 with 600 ring cycles in the last 64 and
3.38 mW, but the error jumped about 50 ps in the cycle after `oe` rose and swung by up to
62.0 ps at gear 3 over the last 16 cycles: `locked` 0, and the kick was taken out. The walk is the ring's period moving by about 1 ps when the buffer starts, as the
loop's 20 ps step reads a deck with every block in it (`doc/failures.md`).
`doc/plots/lock_transient_full_tt.png` shows it. The loop's step is now 10 ps, at which the
transistor run's open-loop cycles read the enable's shift within 0.15 ps; `make loop` has not
been run to its end at that step yet (`signoff/pending`, key `make_loop`).

## Differences from the first design

Measured circuits moved the build away from the first design values in these places (details
in `doc/design.md` and `doc/failures.md`): the coarse step is about 120 ps of period at tt, not
60-70 ps, and the fine stages are sized against it; F3 sits beside F2 on one node and its LSB is
0.44 ps at tt, not 0.25 ps, since F3's PMOS is at the kit's minimum; the divider applies a ratio
one cycle after it is written, so the logic writes the next cycle's carry; `clk2` comes from its
own divide-by-two flop; register 15 sets the gear of a start from stored codes and a write to
address 14 injects a phase step; a commit checks the N_INT and FRAC pair; the output buffer has
two inverters between the ring's load and its gate, whose enable moved the ring's period; the
whole transistor loop runs outside the sign-off run (`make loop`), whose loop rows come from
the settling and transistor runs above, the transistor run 30 cycles long rather than ten so
that a step five times the settle band and its whole response fit after the divider's start,
and the
settling runs on the model's deck with the fitted converter and detector (with both on
transistors three runs a corner kept the sign-off run beyond CI's two hours); in acquisition a counted cycle slip also moves the
integral towards the reference, since the bang-bang decisions alone did not pull in the 1 to
3 % frequency error that band search leaves (RTL bench); and the reference monitor declares the
reference lost at the fourth divider edge after its last edge, so that `locked` and `oe` fall
within 100 ns (80 ns in the RTL bench).

The benches depart from the plan's one bench a block in one place: the specification binds its
block rows (the fine margins, fmin, fmax, duty, the converter's range and INL) to a bench named
`blocks`, so that bench keeps exactly those figures, at every corner and in every mismatch
sample, and each block's own figures sit in a bench of its own (`dco`, `dtc`, `dtc_detail`,
`mmd`, `bbpd`, `outbuf`). The ring's decks in `blocks` load its output with the divider's and
the buffer's first two inverters and the rest of each as one capacitor, not the whole leaves:
the whole divider cost 28 % of a band-0 deck's CPU (216 against 155 s) and its stand-in moved the
band-0 periods by 0.03 ps (development
runs at tt), and the dco bench holds these decks to the whole ring with whole loads. The ring
keeps its 48 bands. The logic's nominal F1 step is 18 F2 steps, as the rebuilt F1 cells
measure, not 16, and the logic measures the true step from the integral's move after an F1
step taken from lock (design, Logic, F1 step measurement). Lock and `oe` also fall at an F1 step
taken in acquisition, besides on the plan's long run and slip: with the F1 step 45 % off, the
phase ran away by over 100 ps a cycle, faster than any run of decisions can show (RTL bench).
A long run kicks the gear to 3, not 1, so that a 0.1 ns reference step keeps lock under the
4 × LOCK_R rule. The loop's decks run at a 10 ps step, not 20 ps: at 20 ps single periods
scattered 18 ps at ff, too much to judge the ring at B. The loop bench reads its table's period
and the enable's shift on the transistor run's own deck, open loop, since the fit's decks at
the 20 ps step read the enable's shift 0.4 to 8.7 ps apart from it (sign-off run of d5b3d9f).
LMS takes quarter steps once the gain's net move over 256 updates in lock at gear 0 is within
2·MU, not after a count of updates (design, Logic).

## Use

Two commands do all set-up on a fresh machine of this project's kind (Debian with the EDA
tools and the SKY130 kit in `$PDK_ROOT`, as `env` describes):

```
make loop CORNER=tt     # installs the Python packages, then runs the whole transistor loop at tt
make test               # installs, runs pytest, then the whole sign-off run
```

`make loop` took about an hour and a quarter at tt on one core at the former 20 ps step (at
10 ps the transistor run's cycles cost about a third more CPU) and ends with the figures of
its run; signoff then reports the rows it cannot judge from that run (`power` is printed, the
model's agreement is not), so its exit status is not zero. `make loop-bench CORNER=tt`
runs the loop bench as the sign-off run makes it, `make blocks CORNER=tt` the block rows'
bench, `make block-benches CORNER=tt` one bench a block, `make logic` the RTL bench, `make model CORNER=ss` the model bench at one corner (fit, lock from reset and
the spur run; about 18 minutes at tt on two cores), and `make plots` the plots from those runs.
`make budget`, `make layout`, `make sweeps` and `make datasheet` are not built yet: each fails
with a message and has its row in `signoff/pending`.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace (on `PATH` on the project's
machines). `signoff run signoff/logara.toml` judges every row of the customer's specification
(`signoff/logara.limits.toml`, a locked copy); its last line is the verdict. Only `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means every failure is listed in `signoff/pending`, which CI
prints; this release ends OPEN. On a clean clone with 8 cores and an empty HOME, `.ci/run` of
1bad4c8 took 66 minutes and 305.3 core-minutes of CPU (2026-12-24: pytest 275 passed, spec
checks 3499 s, planted faults 4 of 4 caught in 456 s, SIGNOFF OPEN), over the 200
core-minutes CI is held to (`ci_core_minutes` in `signoff/pending`); the model bench's spur run
from both sides of the fit added about 50 core-minutes at the three corners, the loop bench,
at a 10 ps step with a 30-cycle transistor run, is about 170. That of 98e9279 took 49 minutes
and 261.3 core-minutes. That of 811aa11, with the loop at 20 ps and 18 cycles, took 28
minutes and 172.7 core-minutes. A 2-core machine would need at least 153 minutes (305.3
core-minutes over two cores: an estimate, not run on two cores), beyond the 120 CI allows.
A bench runs at
most two ngspice at once (about 1 GB each with the kit's models), and the machine at most one
ngspice run a core, whatever the number of benches signoff runs at once: each deck waits for a
free core (`logara/spice.py`; `LOGARA_CORES` sets the count) and prints its wait. Before that
limit, sixteen runs shared eight cores and CI took
66 minutes and 346.4 core-minutes (1a12661) with the benches of then.

## Documents

- `doc/design.md`: the design as built, its blocks, logic, timing, registers and modes.
- `doc/design_review.rst`: every design-review finding and second-review case, its fix, the
  test that covers it and its last result.
- `doc/failures.md`: every design failure met, its cause and its fix.
- `doc/crossings.md`: the blocks at four crossings of process, supply, temperature and passives
  outside the sign-off corners, run once.
- `doc/plots/`: generated by `logara/plots.py` (`make plots`) from the runs named in each
  title: `dco_tuning_tt.png`, the tuning curve at tt from the blocks bench run of 6e6943b;
  `lock_transient_tt.png`, the detector timing error of the settling and transistor runs of a
  loop bench run at tt; `step_model_tt.png`, the transistor run and the model (nominal and
  Kp doubled) on the same phase step at tt; `lock_transient_full_tt.png`, the whole transistor
  loop of `make loop` at the former 20 ps step; `lock_from_reset_tt.png`, the model bench's lock
  from reset at tt (band search, acquisition, lock).
