Logara: review table
====================

This table lists the design-review findings R1 to R41, R44, R46 to R49 and R53, and every case of the second review,
S1 to S5. Each row gives the failing case in short, its severity, the fix as built or the
reason there is none, the test or run that covers it, and that test's last result. A key in
``signoff/pending`` means the test is not built yet or its figure is not met, and the reason
is given there.

Severity. R14 to R41 carry the review's own grading. For R1 to R13 and S1 to S5 the grading
comes from the failing case's effect. **High** means a binding row fails, or the loop does not
lock, or a row cannot be measured. **Medium** means a figure or a case is wrong without failing
a binding row by itself.

Runs named in the table:

- **sign-off run of 78214c1**: ``.ci/run`` on a clean clone, 2026-12-23, 8 cores: every
  bench at tt, ss and ff, the blocks bench's 16 samples, the four planted faults (all
  caught); SIGNOFF FAIL, since ``lock`` at ff had no pending row then. README's results and doc/benches.md.
- **runs of 6e6943b**: ``signoff sim signoff/logara.toml B --corner C --samples 0`` on commit
  6e6943b and its successor 840dcdf (no change to the benches these runs used), 2026-12-23:
  ``blocks`` and ``dco`` at tt, ss and ff, ``model`` at tt, ss and ff, ``logic``; the loop
  bench at tt on a6306c9 (the same ring and loop bench, the logic's F1 step at 16 F2 steps).
  README's results and doc/benches.md.
- **crossing runs of 2026-12-23**: the block benches at four other pairings of process,
  supply, temperature and passives, on 6e6943b (``doc/crossings.md``).

- **sign-off run of 77f6019**: ``.ci/run`` on a clean clone, 2026-12-22: every bench at tt, ss
  and ff and the blocks bench's 16 samples, then the four planted faults; the blocks' figures
  equal those of c7ae6c0's run to the digits given. README's results and doc/benches.md.
- **sign-off run**: ``.ci/run`` (``signoff run signoff/logara.toml -j 8``) of commit c7ae6c0
  on a clean clone, 2026-12-22: the blocks bench at tt, ss and ff and 16 mismatch samples at
  tt, the loop bench at tt, ss and ff, the RTL bench and the planted fault. Its figures are in
  README's results and doc/benches.md.
- **RTL bench**: ``python3 -m logara.logic bench`` on commit 0537d1e, 2026-12-22: 0 failures
  of 61 cases (the sign-off run of c7ae6c0 ran 34).
- **make loop**: the whole transistor loop at tt, 100 reference cycles, on 0537d1e with the
  enable's pair at a 5 ps step, 2026-12-22 (an earlier run on cb1baf5 is in the failure notes) (benches,
  The whole transistor loop).
- **model bench runs of 2026-12-22**: ``signoff sim signoff/logara.toml model --corner C`` on
  28dad2d at tt, ss and ff; README's results and doc/benches.md.
- **runs of this change**: the loop bench at tt, ss and ff on its tree (18-cycle transistor
  run), the transistor run and the model at each corner with 24 cycles, the planted faults'
  runs, and the sign-off run of de1ba78 (24-cycle transistor run: lock row failed at tt);
  README's results and doc/benches.md.
- **loop bench runs of 2026-12-22**: ``signoff sim signoff/logara.toml loop --corner C`` on the
  tree of a47f522 at ss and ff, and at tt on 0537d1e with the buffer's enable pair at a 5 ps
  step (the first half of a47f522's change); README's results and doc/benches.md.

.. list-table::
   :header-rows: 1
   :widths: 5 20 7 25 20 23

   * - No.
     - Failing case
     - Severity
     - Fix as built, or why none
     - Test or run
     - Last result
   * - R1
     - Oscillator range has no margin at the corner ends: ``fmax`` fails at ss, ``fmin`` at ff
     - high
     - 47 OR2 cells and 48 taps through a 6 × 8:1 then 6:1 selector (``spice/dco_coarse.sp``)
     - blocks: ``fmin_mhz``, ``fmax_mhz``, ``t_min_ns``, ``t_max_ns``, ``spare_600_ps``,
       ``spare_400_ps`` at tt, ss, ff
     - Sign-off run: met. fmin 136 / 106 / 175 MHz and fmax 793 / 603.0 / 1046 MHz (tt / ss /
       ff). 8.2 ps to spare beyond 600 MHz at ss, 3211 ps below 400 MHz at ff
   * - R2
     - The fine ladder cannot give a 0.25 ps LSB with 25 % margins
     - high
     - F1 of 4 hysteresis cells, F2 of 32 NOR varactors with graded widths and F3 of 16
       tri-state varactors, sized against the measured coarse step
     - blocks: ``f1/f2/f3_range_ps``, ``_step_max_ps``, ``f3_lsb_ps``, ``f1/f2/f3_margin_pct``
       at every corner and sample
     - Sign-off run: met. F1 84 / 50 / 126 %, F2 83 / 116 / 42 %, F3 100 / 93 / 108 % (tt / ss
       / ff); worst samples F1 65 %, F2 65 %, F3 90 %. F3 LSB 0.44 / 0.54 / 0.36 ps, above the
       0.25 ps first aimed at (F3's PMOS is at the kit's minimum)
   * - R3
     - Band search is too slow, and a count error can leave the target outside the fine range
     - high
     - Binary search over the 48 bands (``rtl/band_search.sv``): each trial stops the ring, sets
       the band with the fine codes at mid, counts ``clk2`` over exactly 24 reference cycles
       and reads the count with the ring stopped; the nearest count is kept; then acquisition
       moves F1. ``clk2`` from its own ÷2 flop (S1)
     - RTL bench ``band_search_unit``, ``bs_9375``, ``bs_8000``, ``bs_1199``,
       ``cold_lock_corner_steps`` (target swept across half a band with the step sizes of tt,
       ss and ff), ``lock_from_reset``. Model at ss and ff
     - RTL bench: pass, 6 trials in 169 cycles (3.38 µs), the nearest band at N = 9.375, 8.0
       and 11.99, lock 431 cycles (8.62 µs) after RUN. Model bench runs: band search 3.38 /
       2.82 / 2.82 µs, lock from reset 8.87 / 8.31 / 8.31 µs at tt / ss / ff. The target swept
       across one coarse step in the model at ss and ff: not run (``review_R3_sweep``)
   * - R4
     - DTC codes change while the judged edge is still in the line: late decisions, lock fails
     - high
     - Codes computed a cycle ahead and launched on the reference's falling edge
       (``rtl/dtc_map.sv``). The sense amplifier is armed once a cycle (``spice/bbpd.sp``)
     - RTL bench ``dtc_launch``. blocks ``dtc_extra_edges`` (launch at 10 ns) and
       ``dtc_extra_edges_early``. Loop ``ck_edges_per_ref``, ``late_share``
     - RTL bench: pass. Sign-off run: 0 extra edges at the 10 ns launch at tt and ff.
       Loop bench: one detector clock edge a reference cycle in every run (settling runs 1.01 with the edge before the first counted reference)
   * - R5
     - The LMS update diverges, and a one-register slip in the pairing flips its sign
     - high
     - g ← g − μ·s(late)·s(acc_j − 2^15), with acc_j the residue that coded the judged edge
       (``rtl/lms.sv``)
     - RTL bench ``lms_24576_high/low``, ``lms_1024_high/low``, ``lms_unit``. Planted fault
       ``tests/faults/lms_old_sign.patch`` must fail ``logic_failures``
     - RTL bench: pass. Planted fault: caught in the sign-off run (``faults`` check)
   * - R6
     - Carries between overlapping fine stages step the period backwards: slips, loss of lock
     - high
     - Acquisition moves F1:F2:F3, then F1 freezes and tracking moves F2:F3 joined by K23
       (``rtl/dco_map.sv``); F2 within 1/8 of a rail re-enters acquisition from the present
       codes with the ring running (``rtl/seq.sv``)
     - RTL bench ``dco_map_tracking``, ``dco_map_f1_step``, ``acq_moves_f1``,
       ``reacq_near_rail``. blocks ``backstep_max_lsb``. Model ramp run
     - RTL bench: pass; backward step 0 LSB with K23 off by one; F1 stepped in acquisition and
       frozen after; F1 2 to 3 near the rail with the ring running. Sign-off run:
       ``backstep_max_lsb`` 0 / 0 / 0 LSB. Model ramp run: not run yet (``review_R6_ramp``)
   * - R7
     - The agreement figure measures noise, not the step response
     - medium
     - The model has no noise source yet, so its runs are deterministic. The loop bench runs it
       on the transistor run's start and step; the figure compares 8-cycle means over the whole
       response (R34), so the transistor run's cycle-to-cycle scatter averages out
     - ``model_agreement``; its floor run ``model_floor`` (the model against itself with 1 ps
       of detector offset)
     - Sign-off run of 98e9279 (clean clone, 2026-12-24): agreement 6.2 / 14.1 / 4.0 %, floor 0.42 / 0.42 / 0.42 % at tt / ss / ff
       (10.4 % and 1.0 % at tt, about 100 % at ss and no response at ff in the runs of this
       change)
   * - R8
     - DTC range and INL budgets collide
     - high
     - 72 taps (9 × 8, 12-bit code). Each fine unit is a switch, a MIM unit and a MOS gate load
       on a node driven by copies of the line inverter, with 8 units always in
       (``spice/dtc.sp``)
     - blocks ``dtc_range_ns``, ``dtc_inl_ps``; dtc bench ``dtc_span_ratio`` (row
       ``dtc_span``) and ``dtc_fine_inl_ps`` (row ``dtc_fine_inl``). Planted fault
       ``tests/faults/dtc_fine_unit.patch``: fine unit scaled by 1.15 must fail ``dtc_inl``,
       and fails ``dtc_span``. Planted fault ``tests/faults/dtc_msb_driver.patch`` (the fine
       MSB driver wired to bit 3), held against ``dtc_fine_inl``
     - Sign-off run of 78214c1: range 5.40 / 7.15 / 4.10 ns, INL 1.35 / 2.19 / 1.98 ps and
       6.76 ps in the worst sample, span 1.024 / 1.034 / 0.959, fine INL 0.40 / 0.40 / 0.45 ps;
       fine-unit fault: span 1.101 / 1.110 / 1.086, caught; MSB-driver fault: fine INL 37.2 /
       50.1 / 27.5 ps, caught. Sign-off run of 77f6019: met. Range 5.40 / 7.15 / 4.10 ns, INL 1.33 / 2.27 / 1.78 ps
       and 6.83 ps in the worst sample, span over tap 1.02 / 1.04 / 0.96 (the project's row
       ``dtc_span``, 0.95 to 1.05). Fine-unit fault (every load element of the unit 15 %
       large): INL 3.87 / 5.72 ps at tt / ss, under the 8 ps row, so ``dtc_inl`` does not
       catch it (``fault_dtc_fine_unit``); span over tap 1.10 / 1.11, and the fault is held
       against ``dtc_span``: caught in the sign-off run of 77f6019 (1.10 / 1.11 / 1.08 at tt /
       ss / ff on the patched tree). MSB-driver fault: ``dtc_inl`` 38.9 / 52.1 / 29.3 ps at tt /
       ss / ff in that run's fault runs, caught;
       in the model bench spur -47.3 / -46.2 dBc at tt / ss (not a catch of ``spur``,
       ``fault_dtc_spur``) and no lock from reset within 40 us at ss
   * - R9
     - Loss of lock stops the clock for small disturbances, and a lost reference is missed
     - high
     - Loss of lock only on a saturated integral or a counted slip. A long run kicks the gear
       with the ring running, and hold never relocks (``rtl/lock_det.sv``, ``rtl/seq.sv``). A
       reference monitor on the divider's clock (``rtl/ref_mon.sv``) sets ``ref_lost`` at the
       fourth divider edge after the last reference edge, gates ``locked`` and ``oe`` directly
       and forces hold; 64 good edges end it; a divider cycle with no or two reference edges is
       a slip, counted into the lock detector
     - RTL bench ``phase_step``, ``hold_freezes_codes``, ``hold_exit``, ``hold_before_lock``,
       ``ref_mon_unit``, ``ref_lost``, ``slip``
     - RTL bench on 786044a (2026-12-24): pass. 0.1 and 1 ns steps keep the ring; reference
       stopped 5 µs: ``locked`` and ``oe`` low at once, codes kept, relock from hold after it
       returns; one missing reference edge: a slip, lock lost and regained. ``ref_runt_return``
       (a 1 ns runt as the reference returns): pass, lock back 263 cycles after it.
       ``hold_200us_100ppm``: pass, codes frozen, no band search, the first drift slip at
       108 µs drops ``locked`` and ``oe`` for the rest of the hold. ``ref_step_grid`` (5 ns step
       of the whole grid, ``clk_ref`` too): listed miss, ``oe`` high 32 cycles through up to
       5.0 ns before the run of 4 × LOCK_R drops it (``rtl_ref_step_grid``)
   * - R10
     - The transistor loop does not fit CI
     - high
     - The sign-off run's loop bench makes a settling and a transistor run side by side (R19);
       the whole transistor loop is ``make loop``
     - Loop bench prints each run's ``seconds``, ``sim_ns`` and ``points_per_ref``. CI wall time
     - Sign-off run of 77f6019: the loop bench took 31 / 30 / 35 minutes at tt / ss / ff
       beside the other benches; the transistor run 845 / 800 / 1077 s for 420 ns, each
       settling run about 3 s. ``make loop``: 62 minutes for 100 cycles at tt
   * - R11
     - The output carries every band tried, and runts
     - medium
     - Glitch-free ``oe`` gate in the output buffer (``spice/outbuf.sp``). ``oe`` is high only
       in LOCKED, OPEN and a valid HOLD (``rtl/seq.sv``)
     - RTL bench ``oe_low_before_lock``. blocks ``outbuf_runts`` (``oe`` toggled at 8 phases)
     - RTL bench: pass. Sign-off run: 0 runts at every corner
   * - R12
     - The loop gain was set for the wrong jitter
     - medium
     - The loop bench sets Kp for 1.9 ps of edge movement a decision at σ = 8 ps, from the
       fitted F3 step (design values)
     - ``budget``: σ, the bandwidth and each source
     - not run yet (``budget``, ``logara:spec:jitter``)
   * - R13
     - Divider and register edge cases: fastest band above the divider, a ratio passing
       out of range between writes, leaking TSPC nodes
     - medium
     - The divider has a reset and keepers in its slow cells (``spice/mmd.sp``). A commit bit
       applies N_INT and FRAC together, and out-of-range writes are refused with a sticky
       error (``rtl/regs.sv``)
     - blocks ``mmd_fmax_mhz``, ``mmd_restart_ok``, ``mmd_ratio_errors``. RTL bench
       ``commit_pair``, ``commit_refused``, ``reg_range``
     - Sign-off run: met. Divider top frequency 2407 / 1750 / 3035 MHz against the ring's
       793 / 603 / 1046 MHz, 0 ratio errors, clean restart after 10 µs at 125 °C. RTL bench: pass
   * - R14
     - Schematics simulated without junction capacitance
     - high
     - Built: ``ad as pd ps`` on every MOS device of every leaf
     - ``tests/test_spice_leaves.py``. blocks ``fmax_mhz``, ``t_min_ns`` and the spare range at
       ss
     - pytest: pass. Sign-off run: T_min 1.261 / 1.658 / 0.956 ns, fmax at ss 603.0 MHz with
       8.2 ps to spare (1.04 ns and 957 MHz at tt without junctions, Design failures)
   * - R15
     - F2 units have memory, and F3 is too narrow
     - high
     - Each F2 unit parks its PMOS source when off; F3 moved beside F2 on n4 and sized for
       twice the largest F2 step (``spice/dco_fine.sp``)
     - dco bench ``f2_settle_ps``. Rows ``f3_margin``, ``f3_margin_mc``. Planted fault
       ``tests/faults/dco_f2_unit_width.patch`` (one F2 unit's PMOS typed 25.8 um for 2.58 um)
       must fail ``f3_margin``
     - dco bench, runs of 6e6943b and 840dcdf: ``f2_settle_ps`` 0.009 / 0.020 / 0.032 ps at tt
       / ss / ff. Sign-off run of 78214c1: F3 margin met, 84.9 / 81.4 / 87.5 % and 73.5 % in
       the worst sample; planted fault: ``f3_margin`` 5.7 / 0.4 / 8.3 %, caught
   * - R16
     - The transistor loop ran away from a 3 ps preset error
     - high
     - Memoryless units (R15); the fit chooses F1 for mid-F2 and takes its table around the
       stored word, the buffer's enable pair at a 5 ps step (the loop's 20 ps step read a
       numerical 2 ps there); start gear from B; Ki = Kp/16
     - Loop bench settling runs with the table shifted by ±B (R22). ``make loop CORNER=tt``
     - Sign-off run of 77f6019: the settling runs (model deck) locked at tt, ss and ff at 0,
       +B and -B (cycle 71.1 / 39.1 / 71.1, within 18 ps), from start errors of +133 / -201 /
       -60 ps that the model's start placement leaves (``doc/failures.md``). ``make loop`` (0537d1e): lock detector at cycle 70.0,
       held, 600 cycles in the last 64, but the error walked to -132 ps after ``oe`` rose:
       ``locked`` = 0 by the 50 ps bound (``make_loop``)
   * - R17
     - Each run needs a start-up run to time its phase step
     - medium
     - Built: register DTC_OFFSET (address 14 on write) adds a signed offset to the DTC code
       from the cycle after the write (``rtl/regs.sv``, ``rtl/dtc_map.sv``)
     - RTL bench ``dtc_offset_unit``, ``dtc_offset_write``, ``dtc_offset_loop``,
       ``lock_window_2``. The loop bench uses the register in every run
     - RTL bench: 0 failures of 34 cases. Loop bench: every run takes its phase step through
       it at cycle 6
   * - R18
     - Behavioural edges through an adc_bridge jitter by a time step
     - medium
     - The model's divider, converter and ``clk2`` edges are continuous functions of the
       oscillator's phase (``model/dco.va``); the detector's decision is the sign of the error
       at the reference's edge; no judged edge passes an adc_bridge
     - ``tests/test_model.py``: divider edges against the phase's crossings within 0.1 ps, the
       decision against the sign at the reference edge
     - pytest: pass
   * - R19
     - The transistor loop takes over two hours a corner, so its rows cannot run in CI
     - high
     - The loop bench's runs side by side, one worker each: settling runs on the model's deck
       (ring and divider from the fit's table, the converter's fitted line, the detector's
       offset measured on transistors), and 18 reference cycles on transistors. The plan put
       the converter and detector on transistors in the settling runs where they fit; at about
       21 minutes a run, three a corner, they did not
     - Rows ``lock``, ``lock_typical``, ``power``, ``model_agreement`` in every sign-off run
     - Sign-off run of 78214c1 (README's results, doc/benches.md): ``locked`` 1 / 1 / 0 at tt / ss / ff
       (``logara:spec:lock``), power 3.56 mW at tt; ``model_agreement`` 24.5 % at tt, no
       figure at ss and ff
   * - R20
     - Benches drive codes from ideal sources
     - medium
     - Every input comes through the kit buffer's output resistance and edge, measured at the
       bench's corner (``logara/drive.py``), or through the upstream block's output stage; the
       ring benches' codes and enable too, stepped by a sequencer of analog elements
     - Read in review. The blocks' figures rerun
     - Runs of 6e6943b: every blocks row met at tt, ss and ff with the drivers
   * - R21
     - Files point to work outside the project (tickets, first design notes, task wording),
       and there are two document folders
     - medium
     - One folder ``doc/``, with this table and "Logara: the design as built". Short headers
       and no such mentions in the project's files; the leaves open with one line and their
       design notes are in "Logara: the design as built"
     - Read in review; ``git grep`` for such words in the project's files
     - Read of this change: none left outside this table and the failure notes' history
   * - R22
     - The lock row could pass on a loop that runs away
     - high
     - The transistor run compares the ring's mean period with the table's at each cycle's
       codes and ``oe``; ``locked`` needs it within B; the settling runs repeat at ±B; a held
       lock keeps the error within 50 ps over its last 16 cycles
     - ``tests/test_loop.py``: a table planted 3 ps off must give ``locked`` = 0
     - pytest: pass. Sign-off run of 78214c1: the ring read -0.07 / -0.03 / 1.82 ps from
       the table at tt / ss / ff against B = 0.77 / 0.91 / 0.64 ps: missed at ff
       (``logara:spec:lock``)
   * - R23
     - Agreement over seven transistor cycles cannot see a wrong gain
     - high
     - The transistor run's step is taken at gear 3 as decisions start, 5.2 settle bands large,
       and the run is 30 cycles long so that its slew and undershoot fit in it (R34); the
       responses are compared in 8-cycle means over all of it
     - Row ``model_kp_doubled``: the model with Kp doubled must read over 20 % against the
       nominal one over the same response
     - Sign-off run of 98e9279 (clean clone, 2026-12-24): 31.3 / 24.5 / 30.1 % at tt / ss / ff (64.5 % at tt and no figure at ff in the
       runs of this change). The whole response at the tracking gear from ``make loop``: not
       made (``review_R23_make_loop``)
   * - R24
     - The CI budget did not add up
     - medium
     - The loop bench's runs side by side; its settling runs on the model's deck (R19); fits
       that run each ring deck only as long as a period measured nearby needs; the blocks
       bench's converter and detector parts beside its oscillator part, and band 0 in two
       decks; at most two ngspice runs a bench at once (memory); planted faults on blocks and
       logic rows only
     - Every bench prints its seconds and circuit time. CI's wall time within its 120 minutes
     - Sign-off run of de1ba78: spec checks 6118 s and planted faults 2449 s, beyond CI's
       7200 s. Sign-off run of 77f6019 (clean clone, 8 cores): spec checks 3450 s, planted
       faults 1264 s, ``.ci/run`` 79 minutes in all (SIGNOFF OPEN, every failure listed)
   * - R25
     - The model's divider ignored the one-cycle ratio latency
     - medium
     - The settling runs' divider stand-in and the model's divider (``model/model_top.sv``)
       take the ratio for the cycle after the next edge, as the transistor divider
     - Count per cycle against the RTL's ratio delayed one cycle, in the transistor run
     - Loop bench runs of 2026-12-22: 0 wrong of 10 divider cycles at tt, ss and ff
   * - R26
     - Power was to be measured with the buffer idle
     - medium
     - Lock window 2 in the transistor run; power over whole cycles after ``oe`` rose
     - The run prints ``clk_out`` edges in the power window (about 9.4 a reference cycle)
     - Sign-off run: 9.25 ``clk_out`` edges a reference cycle over the power window; 3.33 mW at tt, buffer 1.32 mW
   * - R27
     - The ring has no speed margin left for its layout: fmax 603.0 MHz at ss, 599.8 MHz at ss
       and -40 °C
     - high
     - Tap inverters 2.1/4.75 um, 8:1 pairs 1.05/3.25 um, group inverters 3.5/7.7 um, 6:1 pairs
       0.7/2.1 um, inv0 1.7/3.4 um, inv1 to inv3 1.2 times, inv4's NMOS 5.6 um, inv5 9.1/7.8 um;
       the F1 cells rebuilt with their enable pair next to the node, s1 at 0.42/0.5 um, a weak
       input pair and trimmed enable widths. 48 bands kept (fmin 160.6 MHz at ff; fewer bands
       were not tried)
     - Row ``fmax`` at ss; the crossings rerun (``doc/crossings.md``)
     - Runs of 6e6943b: fmax 874.9 / 675.5 / 1165.6 MHz at tt / ss / ff (T_min at ss
       1480.5 ps, 186 ps to spare beyond 600 MHz); margins met. Crossing runs: 656.2 MHz at ss
       and -40 °C, F2 margin 45 % there
   * - R28
     - Wire budgets lowest where the ring is most sensitive; the ring's loads stand-ins
     - high
     - Every ring wire at 0.2 fF/um over the lengths of a floorplan sketch (F1 nodes 2 fF, n4
       18 fF, 8:1 trunks 7.6 fF, the 6:1 trunk 8 fF); the routes between blocks from the sketch
       (``doc/design.md``, section Floorplan sketch and routes) in ``spice/logara.sp`` and
       every bench (``logara/routes.py``); the ring's output loaded by the divider and the
       buffer: whole in the dco bench's whole-ring deck and the buffer's duty decks, by their
       first two inverters and the rest as a capacitor in the other ring decks
     - ``tests/test_routes.py`` holds the benches' routes to ``spice/logara.sp``; the dco bench
       holds the pruned decks to the whole ring with whole loads (``dco_agree_*_ps``)
     - pytest: pass. Runs of 6e6943b: the blocks' rows met on these loads; the pruned decks
       read 1.44 to 1.61 ps short of the whole ring at tt (``dco_agree_*``), the divider's
       input stage alone 0.03 ps (development run)
   * - R29
     - The divider's output stage is sized for half its load
     - medium
     - A second output stage, 4/8 um after the 1.26/2.52 um one; the divider and converter
       benches load ``out`` alike (the converter's input stage and the 18 fF ``fdiv`` route)
     - ``mmd`` bench pulse and rise; the converter's INL rerun
     - Divider bench at tt: ``out`` rises in 77 ps and falls in 56 ps into the real load
       (211 ps before); runs of 6e6943b: converter INL 1.35 / 2.19 / 1.98 ps
   * - R30
     - The converter's and the ring's supply sensitivities are unknown
     - medium
     - The dtc_detail bench prints ``dtc_supply_ps_per_mv`` (span from code 0 to the tap used
       at 468.75 MHz, the converter's supply 10 mV up); the dco bench prints
       ``dco_supply_ppm_per_mv`` (the band nearest 468.75 MHz, the ring's supply 10 mV up)
     - The printed figures
     - dtc bench at tt (2026-12-23, the converter as now): 1.87 ps/mV; dco bench, runs of 6e6943b: -866 ppm/mV at tt.
       The datasheet's ripple allowance is not written (``datasheet``)
   * - R31
     - The loop deck's time step is coarser than the bound it checks
     - high
     - The loop's step is 10 ps, not 20 ps, for the fits and every loop deck (at 20 ps single
       periods scattered 18 ps at ff). The loop bench runs the transistor run's own deck open
       loop at the stored code, at that step and at a quarter of it (2.5 ps) with reltol 1e-4,
       each at every corner. The table's period with ``oe`` high and the enable's shift come from
       the 10 ps run, so the step's error is common to the table and the transistor run
       (``logara/loop.py``, ``table_on_loop_deck``, ``deck_accuracy``)
     - The loop bench prints ``acc_step_err_ps`` (10 ps against 2.5 ps), ``acc_spread_ps`` and
       ``acc_spread_q_ps``, ``acc_cycle_noise_ps`` (a reference cycle's mean at 10 ps) against
       ``acc_b_ps``; ``locked`` judges the period at B only where ``acc_cycle_noise_ps`` is under
       B/2
     - Sign-off run of 98e9279 (clean clone, 2026-12-24), tt / ss / ff: the 10 ps step reads the ring 6.3 / 2.8 / 11.5 ps long against
       2.5 ps; a cycle's mean scatters 0.11 / 0.01 / 0.09 ps at 10 ps (under 0.01 ps at 2.5 ps)
       against B/2 = 0.37 / 0.45 / 0.32 ps: the check at B stands at every corner (1.65 ps at
       ff with the 20 ps step, sign-off run of d5b3d9f)
   * - R32
     - ``locked`` can read 1 on a transistor run that drifts
     - high
     - ``locked`` also needs exactly one ``ck`` edge within half a reference period of each
       judged reference edge, the largest error over the last three judged cycles under the
       largest over the first three after the step and within 50 ps, and every cycle's mean
       period within B of the table (not only the mean over the run)
     - ``tests/test_loop.py``: a table 3 ps off, a detector sign inverted in every cycle, an
       error drifting 20 ps a cycle and a second ``ck`` edge in a cycle each read 0; a cycle
       beyond B and a deck whose cycle means scatter by B/2 read 0
     - pytest: pass. Sign-off run of 98e9279 (clean clone, 2026-12-24): ``locked`` 1 / 1 / 1 at tt / ss / ff; the error 246 / 235 / 245 ps after
       the step, 17.9 / 20.1 / 20.8 ps over the last three cycles; the largest cycle's period 0.43 / 0.07 / 0.28 ps from
       the table against B = 0.75 / 0.90 / 0.64 ps
   * - R33
     - The settling runs start 60 to 200 ps off and are judged before the tracking gear
     - high
     - ``model/dco.va`` bounds its step ahead of the converter's edge as ahead of the
       divider's; the start is placed from the model's phase (``model.ck_edges``); a settling
       run lasts until the gear has come down to the tracking gear and made 32 decisions there
       (8 + 32 × the start gear + 32 cycles), and the hold is judged over those 32
     - ``tests/test_model.py``: the model's ``ck`` edges against the times its phase gives
       within 0.1 ps
     - pytest: pass. Sign-off run of d5b3d9f: the settling runs (136 to 168 cycles) locked at
       cycle 71.1 at 0, +B and -B at every corner and held within 10.9 ps
   * - R34
     - The agreement figure measures the table's frequency error over three cycles
     - high
     - The transistor run takes a step of 5.2 settle bands (three proportional steps at gear 3,
       about 45 ps; the step about 240 ps) and runs 30 cycles, through the response's slew and
       undershoot. The model runs with the table read on the transistor run's own deck (its
       open-loop periods with ``oe`` high) and the enable's shift the ring ran with in the
       transistor run's own open-loop cycles, placed on the run's first error; the two are
       compared in 8-cycle means from the step's first edge to the run's end
       (``logara/loop.py``, ``model_agreement``, ``open_period``, ``cycle_means``). A frequency
       step to exercise the integral path is not made: the run holds no room for it
     - Rows ``model_agreement``, ``model_kp_doubled``, ``model_floor`` at every corner;
       ``tests/test_loop.py``: the 8-cycle means, a limit cycle's phase alone reading 0, the
       open-loop period, the step at least five bands
     - pytest: pass. Sign-off run of 98e9279 (clean clone, 2026-12-24), tt / ss / ff: agreement 6.2 / 14.1 / 4.0 %, floor 0.42 / 0.42 /
       0.42 %, Kp doubled 31.3 / 24.5 / 30.1 %. A first build that shifted every period of the
       model by the open-loop cycles' reading read 25.0 % at tt (``doc/failures.md``)
   * - R35
     - Lock and ``oe`` stay high through nanoseconds of error; the F1 step is fixed at 16 F2
       steps
     - high
     - Lock falls on a run of 4 × LOCK_R equal decisions with the loop closed, on a slip, and
       at an F1 step taken in acquisition; ``oe`` falls at the same edge; ``quiet`` clears on
       every decision of a run beyond LOCK_R; a long run kicks the gear to 3
       (``rtl/lock_det.sv``, ``rtl/seq.sv``). The F1 step K1 is measured from the codes
       (``rtl/f1_cal.sv``): K12 · K23 (18 F2 steps) until an F1 step taken from lock, then the
       integral's move from before that step to the end of its acquisition, clamped to
       K12 · K23 / 2 .. the range less a rail zone; F1 does not step back while it is
       measured, a step lands clear of the other rail zone, and an unmeasured step kicks the
       gear to 6. K1 reads on page 1, address 11
     - RTL bench ``lock_loss_run``, ``lock_fall_long_run``, ``f1_step_large_after_lock``,
       ``f1_step_large_near_rail``, ``f1_measure_nominal``, ``f1_measure_large``,
       ``acq_moves_f1``, ``lost_drops_oe_acq_hold``, ``phase_step``
     - RTL bench on 899ac15 (2026-12-24): pass, 72 cases, no listed miss. K1 measured 146
       against the bench's true step of 144.6 fine-word LSBs and 211 against 209.6 with it
       45 % large (tolerance 3); the next F1 step with the measured K1 peaks at 49.6 and
       51.9 ps of error against 196.5 and 247.8 ps at the first. With the step 45 % large,
       lock came back 257 cycles after the step after lock and 225 near a rail, with one F1
       step each (4625 cycles and 15 steps before, and F1 hunting near the rail). Model bench
       at tt on 899ac15 (2026-12-24): lock 8.77 µs from reset, spur -41.6 dBc, 87.0 % of the
       LMS offset removed, as before the measurement
   * - R36
     - A ratio change beyond the fine range hangs; a mode write changes the ratio with ``oe``
       high
     - high
     - A change between integer and fractional mode is a commit (``rtl/regs.sv``). An integral
       within 1/8 of a rail with F1 at its end for 64 decisions runs band search again; a
       second time without a lock ends in FAIL with cause 4 (``rtl/seq.sv``)
     - RTL bench ``commit_9375_to_10``, ``commit_9375_to_12``, ``integer_mode_in_lock``,
       ``rail_watchdog_fail``
     - RTL bench (2026-12-23): pass. 9.375 to 10 locks 842 cycles after the commit, to 12 in
       590, integer mode in 1775 (each with a band search), ``oe`` low until then; a target
       out of every band's reach ends in FAIL, cause 4, after two searches
   * - R37
     - LMS starts at its answer
     - high
     - Spur run from reset, gain 16000; LMS from acquisition; a pattern over 16 cycles learns
       the gain on the nearest shorter one, then carries it to the ratio
     - ``lms_converged``, ``lock_reset_*``; ``tests/test_model_lms.py``; RTL ``lms_gear``,
       ``gain_scale``, ``reset_lock_*``
     - Model bench on 813bf19: 96.6 / 98.2 / 98.7 % removed (tt / ss / ff); lock from reset at
       five ratios within 22.8 µs
   * - R38
     - The filter is set for neither 1.5 MHz nor a modelled jitter
     - medium
     - Not built yet (needs the budget bench, R12)
     - The budget bench
     - not run yet (``review_R38``)
   * - R39
     - CI takes 80 minutes of its 120 before the layout, flow and budget
     - high
     - One bench a block: ``blocks`` keeps the block rows the specification binds to it (every
       corner and every sample), ``dco``, ``dtc``, ``dtc_detail``, ``mmd``, ``bbpd`` and
       ``outbuf`` their own figures at the corners; faults rerun ``dtc`` (its decks at their
       step only) and ``blocks``. The ring's band-0 decks run the coarse leaf pruned to the
       band and the loads' input stages; the sequencer of analog elements (XSPICE held every
       step to a seventh of its tolerance); the loop and model fits on four sequenced decks;
       the spur run 5120 cycles unless LMS still moves. At most one ngspice run a core on the
       machine (a lock file a core): sixteen runs on eight cores had cost each about a third
       more CPU
     - Every bench prints ``bench_seconds``, ``bench_cpu_s``, ``bench_ngspice_cpu_s``,
       ``bench_circuit_ns`` and ``bench_core_wait_s``; ``.ci/run`` prints its minutes and
       core-minutes
     - ``.ci/run`` on a clean clone of fa60428 (2026-12-25): 87 minutes and 470.6 core-minutes,
       SIGNOFF OPEN, the loop bench 5044 to 5440 s of CPU a corner. Of 673876e: 53 minutes and
       268.1 core-minutes, SIGNOFF OPEN. Of 98e9279 (8 cores, empty HOME, 2026-12-24): 49 minutes
       and 261.3 core-minutes, SIGNOFF OPEN, the loop bench at its 10 ps step 164 of them; of
       811aa11 (the loop at 20 ps): 28 minutes and 172.7; of d5b3d9f: 29 minutes and 180.6; of
       0631930: 31 minutes and 165.7 core-minutes; within 60 minutes and 300 core-minutes, not
       within 120 minutes on two cores (an estimate of 131). Of 7273d25: 54 minutes and 296.3
       core-minutes, SIGNOFF FAIL (a planted fault's patch did not apply). Before
       the core limit: 66 minutes and 346.4 core-minutes on 1a12661, 78 minutes and 429.7
       core-minutes on b104992
   * - R40
     - Documents lag the runs
     - medium
     - Partly: the README's results table and the loop and model sections from the sign-off run of 98e9279; the
       ring's figures in ``doc/design.md`` from the runs of 6e6943b; the model section of
       ``doc/design.md`` describes the present fit, agreement and LMS; its converter and divider
       sections not yet. The loop deck,
       fits and registers in ``logara/loopdeck.py``, which the loop and model benches import;
       one-line headers; pending keys for the layout fault and the runs of R3, R6, R9 and R23
     - Read at the next review
     - ``review_R40``
   * - R41
     - Converter INL in mismatch is judged at tt only, at 85 % of its limit
     - medium
     - Not built yet (16 samples at ss belong to ``make sweeps``)
     - The sweep
     - not run yet (``review_R41``)
   * - R44
     - LMS drops to quarter steps by count, not by convergence: from 1.32 times its answer the
       gain is still 18 % off at the switch
     - medium
     - Quarter steps once the gain's net move over a block of 256 updates in lock at gear 0 is
       within 2·MU; full steps again on a lock fall, a commit, a mode change or a load
       (``rtl/lms.sv``). The spur run starts from the reset gain, above the fit at tt and ss and
       below it at ff (``logara/model.py``)
     - RTL ``lms_switch`` and eight ``lms_conv_*`` cases (9.375 and 9 + 1/64, 0.76 and 1.32
       times, MU 1 and 2, within 0.3 % at the switch); ``lms_converged`` and ``spur`` at each
       corner
     - RTL bench on 786044a: pass; ``lms_conv_1024_132_mu1`` listed as marginal (+0.331 % on
       445ee5f, +0.163 % on 786044a; ``rtl_lms_conv_1024_132_mu1``). Model bench at tt on
       f3de756: 92.3 / 92.2 % removed from +5 / -5 %, spur -46.2 / -46.4 dBc
   * - R46
     - Leaving hold goes straight to LOCKED: after 1300 ppm of drift ``oe`` stays high through
       5 ns of error
     - high
     - Leaving hold enters ACQ from the held codes at gear 4 (7 after a commit in hold), the
       integral live, ``locked`` cleared and ``oe`` low until lock returns; the proportional
       slew is gone (``rtl/seq.sv``)
     - RTL ``hold_exit`` (drift 0) and ``hold_exit_drift_1000/1300/1500/2000``,
       ``hold_commit_exit``: ``oe`` never high with the error over 100 ps, lock back within 600
       cycles
     - RTL bench on 786044a: pass, lock back 257 to 417 cycles after the exit, at most 8.1 ps
       of error with ``oe`` high. Hold itself keeps ``oe`` high while drift moves the phase
       (``rtl_hold_drift_oe_100ps``, a rule the design does not take)
   * - R47
     - K23 written in lock takes effect at once: 535 ps of error with ``oe`` high
     - medium
     - K23 is a shadow applied at the next load (OFF into LOAD, OL_LOAD or band search), where
       K1 returns to K12 · K23 (``rtl/logara_ctrl.sv``, ``rtl/f1_cal.sv``)
     - RTL ``k23_9_in_lock``, ``k23_16_in_lock``
     - RTL bench on 786044a: pass, lock, ``oe`` and the codes kept 1000 cycles, the new join
       applied at the next start
   * - R48
     - A 5 % supply droop over 100 µs ends in FAIL though its band is reachable
     - medium
     - A later rail stop fails only when the search before it kept the band it left, or the
       band is the end band on the side the integral presses, or four searches ran since the
       last lock (``rtl/seq.sv``)
     - RTL ``droop_5pct_100us``, ``droop_5pct_1ms``, ``rise_5pct_100us``, ``drift_temp_up``,
       ``drift_temp_down``; ``rail_watchdog_fail`` unchanged
     - RTL bench on 786044a: pass, bands 24, 23, 22 with two searches for both droops, no
       FAIL, ``oe`` never high above 100 ps of error; ``rail_watchdog_fail`` ends in cause 4
   * - R49
     - Reset in lock changes the coarse codes in the delta in which ``dco_en`` and ``oe`` fall
     - medium
     - ``oe`` clears at once; ``dco_en`` stops at the reset's second reference edge and the
       coarse codes clear at the third (``rtl/logara_ctrl.sv``, ``rtl/seq.sv``,
       ``rtl/dco_map.sv``). FAIL from a closed state also keeps the ring a cycle after ``oe``
       falls
     - RTL ``reset_in_lock``, ``reset_no_x``, watchers ``coarse_only_stopped`` and
       ``stop_after_oe``, ``lms_clamp_locked``. outbuf decks ``outbuf_stop`` (``oe`` and the
       enable together at eight phases) and ``outbuf_order`` (the new order)
     - RTL bench on 786044a: pass, ``dco_en`` 39 ns and the coarse codes 59 ns after ``rst_n``.
       outbuf bench at tt on 4bb4092: together, ``clk_out`` stays high on the stopped ring at
       8 of 8 phases with one runt; in the new order no runt and ``clk_out`` low
   * - R53
     - The filter-to-fine-code path is three times too slow for the slow corner
     - high
     - No division in a cycle: the F2:F3 split is a compare bank over K23's 32 registered
       multiples (K23 applied only at a load), fed by the candidate words' integer parts in
       carry-save form registered from the next integral, shift and gain; prefix adds; the
       filter's controls, gains and bounds registered; band search's target registered; the DTC
       product from a residue registered a cycle ahead. A gear kick acts a cycle late, an F1
       step two cycles after its decision
     - ``make timing`` (Yosys and OpenSTA at ss_100C_1v60 and ss_n40C_1v76, 5 % late derate,
       full- and half-cycle paths); ``tests/test_rtl_synth_form.py`` (the synthesis form
       against the simulation form)
     - ``make timing`` on 64a5e5f (2026-12-24): worst setup slack +1.04 ns at ss_100C_1v60 and
       +1.47 ns at ss_n40C_1v76, half cycle +1.67 / +2.88 ns (-41.41 / -30.60 ns on 786044a).
       RTL bench 102 cases, 0 failures; model and loop benches at tt as before
   * - S1
     - ``clk2`` is not clk/2 at odd ratios: a count at N = 9 reads 11 % low
     - high
     - ``clk2`` from its own TSPC toggle flop on the input clock, reset with the divider
       (``spice/mmd.sp``)
     - blocks ``mmd_clk2_ratio_err`` at N = 8 and 9. The project's row ``mmd_clk2``
     - Sign-off run: met, 0 at tt, ss and ff
   * - S2
     - The model's detector never wraps
     - medium
     - The model's detector judges the first converter edge after the reference's falling
       edge, so its error lies within half a reference period; slips are counted
       (``lock_slips``), and the RTL bench's block model wraps at ±10 ns
     - Model bench lock run (no slip after lock); RTL bench ``slip``, ``ref_lost``
     - Model bench runs: no slip after lock at tt, ss and ff; RTL bench: pass
   * - S3
     - The fine range cannot follow supply and temperature drift
     - high
     - The logic relocks through the drift: F1 steps in acquisition, band search again at a
       rail with the retries of R48, ``oe`` low through large errors. The ring's tables at the
       ramp's ends are not measured yet
     - RTL ``droop_5pct_100us``, ``droop_5pct_1ms``, ``rise_5pct_100us``, ``drift_temp_up``,
       ``drift_temp_down``; the tables in ``make sweeps``
     - RTL bench on 786044a: pass. Tables: not run (``review_case3_drift_tables``)
   * - S4
     - Hold entered during band search shows a trial frequency
     - medium
     - ``oe`` in hold only after a lock with the present band and ratio (``rtl/seq.sv``). Hold
       during band search or the first acquisition keeps ``oe`` low and restarts band search
       on leaving
     - RTL bench ``hold_before_lock``, ``hold_during_search``
     - RTL bench: pass; ``oe`` low through hold in search and in the first acquisition, band
       search restarted after both
   * - S5
     - A range check on each write could commit an unasked ratio
     - medium
     - The N_INT and FRAC shadows take any value, and only the pair is checked at commit
       (``rtl/regs.sv``)
     - RTL bench ``commit_pair``, ``commit_refused``
     - RTL bench: pass

Second review: the cases
------------------------

The second review read the first design and the specification again. Each case held, and this
section says what the project did about it.

S1: the band-search clock was not the oscillator divided by two
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first design took ``clk2`` from the divider's first 2/3 cell. That cell divides by three
once a cycle whenever ``p_0`` is 1, so a count at N = 9 read 11 % low. Band search would then
pick a band far outside the fine range. Fixed in the divider: ``clk2`` comes from its own
true-single-phase toggle flop on the input clock, reset with the divider. The blocks bench
prints ``mmd_clk2_ratio_err`` (input edges per ``clk2`` edge, less two, at N = 8 and 9). The
project's own row ``mmd_clk2`` holds it at zero.

S2: the model's detector never wraps
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The sign of an unbounded phase error pulls the right way at any size. The transistor detector
instead reverses beyond half a reference period and slips. The model's detector judges the
first converter edge after the reference's falling edge, so its error is wrapped into half a
reference period, and the logic's reference monitor counts slips into the lock detector.

S3: the fine range cannot follow supply and temperature drift
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Every row keeps supply and temperature constant within a run. A locked loop must still ride a
5 % supply change and a temperature ramp on the fine stages alone, since coarse codes change
only with the ring stopped. A coarse step is not needed: at a rail the logic stops the ring
and searches the band again. The RTL bench ramps the ring's period by 5 % both ways over 100 µs,
by 5 % over 1 ms and by 1 %/ms both ways, and the loop relocks each time with ``oe`` low
through every error over 100 ps. Still open: the ring's tables at the ramp's ends, left to
``make sweeps``.

S4: hold entered during band search shows a trial frequency
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Hold is a state in which ``oe`` may rise, and the reference monitor forces hold. The sequencer
raises ``oe`` in hold only when lock was reached with the present band and ratio, and hold
entered during band search or the first acquisition keeps ``oe`` low and restarts band search
on leaving (RTL bench ``hold_during_search``).

S5: a range check on each write could commit an unasked ratio
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Fixed in the register block. The N_INT and FRAC shadows take any value, and only the pair is
checked at commit. An invalid pair refuses the whole commit, keeps the active pair and sets a
sticky error. The RTL bench cases ``commit_pair`` (9.375 to 12.0 by N_INT = 12, FRAC = 0,
commit) and ``commit_refused`` show it.
