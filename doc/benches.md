# Logara: benches and their runs

The benches behind the results table of the README, what each runs, and the figures of their
runs beside those in the table. Every figure names its run.

## Other figures of the table's runs

Figures of the runs that the README's results table names (tt / ss / ff): T_min 1.143 / 1.480 / 0.858 ns; F3 LSB 0.378 /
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

## Benches

One bench a block, each listing the cells its decks hold, so that mismatch samples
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
| `model` | fit, lock from reset at 9.375, 8 + 1/64, 9 + 1/1024 and 9 + 1/256, the spur run from reset at 9 + 1/64 | `lock_time`, `lock_reset_*`, `spur`, `lms_converged` | 837 to 873 s (813bf19) |
| `logic` | the RTL bench (101 cases) | `logic_*` | 314 s of Icarus (1bad4c8) |

Each run's accuracy is matched to its figure and printed with it by the dco, dtc_detail and
outbuf benches: at tt the band-0 decks (20 ps, reltol 3e-5) read the F2 step within
0.12 ps (0.25 ps at ss) and fmax within 0.026 % of a run at a quarter of the step and reltol 1e-5, the
band-47 deck (10 ps, 3e-5) the coarse steps within 0.18 ps; F3's every code and F2's
switch-off run at reltol 1e-5 (0.02 ps). The mismatch samples judge margins, duty and INL only.

## Loop bench

The loop bench makes, at each corner, two runs side by side after a fit:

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

In the sign-off run of 0c8e4a4 (a clean clone, `.ci/run`, 2026-12-25), at tt / ss / ff:
`locked` 1 / 1 / 1, power 3.50 / 3.15 / 4.24 mW, the model's agreement 6.1 / 1.8 / 2.5 %, its
floor 0.42 / 0.42 / 0.42 %, Kp doubled 31.3 / 24.5 / 30.1 %; 3824 / 3767 / 4054 s of CPU.

## Model bench

The model bench fits the blocks at its corner on transistors (the ring at its bands and fine
steps, the converter's delay of every code, the detector's offset), then runs the PLL from reset
on the model (`model/dco.va`, the RTL under d_cosim), as a user starts it: the ratio, a commit,
then fractional mode with RUN and LMS, every other register at its reset value. Lock at
N = 9.375 and 8 + 1/64 in 2000 reference cycles, band search included; at 9 + 1/1024 and
9 + 1/256 in 3200, two wraps of the longer pattern after the lock; and 5120 cycles at
N = 9 + 1/64, again 10240 when the LMS gain still moves in the last windows, for its lock and
the spur (doc/design.md, section Behavioural model). Beside each lock it prints the largest
timing error with `oe` high. The deck passes each decision to the logic 5 ns after its
reference edge, away from the logic's clock (failure notes, Bench and simulator). Model bench
on 813bf19 (`signoff sim`, 2026-12-25; the sign-off run of fa60428 read the same), tt / ss / ff: lock 13.85 / 16.23 / 13.31 µs at 9.375,
16.59 / 16.99 / 17.05 µs at 9 + 1/64, 17.23 / 16.99 / 17.69 µs at 9 + 1/1024 and at 9 + 1/256,
18.39 / 18.85 / 22.77 µs at 8 + 1/64; after lock at most 28.5 ps of error with `oe` high (8 + 1/64
at tt) and 17.1 ps at the long patterns, with the gain within 0.64 % of the fit; LMS came within
a fifth of the reset gain's offset 10.6 / 7.7 / 6.8 µs after reset, removed 96.6 / 98.2 / 98.7 %
of it and ended +0.19 / -0.73 / -0.26 % from the fit; the spur at 781.25 kHz and its harmonics
-51.7 / -42.1 / -49.2 dBc, within 5120 cycles at every corner; every decision against the
error's sign right; 837 / 857 / 873 s of CPU, 485 / 491 / 517 s of wall time. The model has no
noise source yet. `doc/plots/lock_from_reset_tt.png` shows the run at 9.375 at tt.

## The whole transistor loop

The whole transistor loop (`make loop CORNER=tt`, the same command run on the tree of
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

## Benches against the first design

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

## CI time

`.ci/run` of fa60428 on a clean clone (8 cores, empty HOME, 2026-12-25): exit 0, pytest 279
passed, spec checks 4451 s (34 of 40 items; open: the six unbuilt budget and flow rows), planted
faults 4 of 4 in 710 s, SIGNOFF OPEN; 87 minutes and 470.6 core-minutes. Bench CPU there: loop
5292 / 5044 / 5440 s at tt / ss / ff (the same decks took 3290 to 3533 s in the run of 673876e),
model 824 / 826 / 863 s, logic 635 s (115 cases, 708 s of wall time). The figures of every row
equal those of the bench runs named in this document and in README to the digits given. The run
of ea3240c (the logic bench held to 10 minutes) ended SIGNOFF FAIL after 83 minutes and 428.0
core-minutes: the logic bench overran (failure notes, Bench and simulator).

`.ci/run` of 673876e on a clean clone (8 cores, empty HOME, 2026-12-25): exit 0, pytest 277
passed, spec checks 2737 s (31 of 37 items; open: the six unbuilt budget and flow rows), planted
faults 4 of 4 in 396 s, SIGNOFF OPEN; 53 minutes and 268.1 core-minutes. Bench CPU there: loop
3429 / 3290 / 3533 s at tt / ss / ff, model 378 / 380 / 373 s, logic 378 s (108 cases). That of
0c8e4a4, the same figures with 107 RTL cases, took 64 minutes and 299.9 core-minutes. The model bench's
two runs from reset cost about a third of its former three. That of 75017ca (with other runs
beside it) took 67 minutes and 315.0 core-minutes.

On a clean clone with 8 cores and an empty HOME, `.ci/run` of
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

## Plots

Generated by `logara/plots.py` (`make plots`) from the runs named in each title:
`dco_tuning_tt.png`, the tuning curve at tt from the blocks bench run of 6e6943b;
`lock_transient_tt.png`, the detector timing error of the settling and transistor runs of a
loop bench run at tt; `step_model_tt.png`, the transistor run and the model (nominal and Kp
doubled) on the same phase step at tt; `lock_transient_full_tt.png`, the whole transistor loop
of `make loop` at the former 20 ps step; `lock_from_reset_tt.png`, the model bench's lock from
reset at tt (band search, acquisition, lock).
