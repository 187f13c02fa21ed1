Logara: review table
====================

This table lists every design-review finding, R1 to R26, and every case of the second review,
S1 to S5. Each row gives the failing case in short, its severity, the fix as built or the
reason there is none, the test or run that covers it, and that test's last result. A key in
``signoff/pending`` means the test is not built yet or its figure is not met, and the reason
is given there.

Severity. R14 to R26 carry the review's own grading. For R1 to R13 and S1 to S5 the grading
comes from the failing case's effect. **High** means a binding row fails, or the loop does not
lock, or a row cannot be measured. **Medium** means a figure or a case is wrong without failing
a binding row by itself. "In work" marks a row whose fix and runs are under way.

Runs named in the table:

- **sign-off run**: ``signoff run signoff/logara.toml`` of commit f55927f on a clean clone. It
  ran the blocks bench at tt, ss and ff and 16 mismatch samples at tt. This run came before
  junction geometry was added to every device (R14), and the blocks have not been rerun since.
  Its figures are in README, Results.
- **RTL bench**: ``signoff sim signoff/logara.toml logic --corner tt`` on the logic with the
  DTC_OFFSET register (R17). It printed 0 failures of 34 cases.
- **behavioural loop**: ``python3 -m logara.loop`` at tt, 76 reference cycles, with every analog
  block a stand-in in ``model/loop_top.sv`` and the logic as RTL under d_cosim.
- **transistor loop**: the loop bench run by ``make loop CORNER=tt`` with every leaf on
  transistors. Its runs are recorded in Design failures, section Loop.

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
     - Sign-off run: met. fmin 156 / 123 / 196 MHz and fmax 957 / 747 / 1228 MHz (tt / ss /
       ff). 328 ps to spare beyond 600 MHz at ss and 2592 ps below 400 MHz at ff. Not rerun
       with junction geometry yet
   * - R2
     - The fine ladder cannot give a 0.25 ps LSB with 25 % margins
     - high
     - F1 of 4 hysteresis cells, F2 of 32 NOR varactors with graded widths and F3 of 16
       tri-state varactors, sized against the measured coarse step
     - blocks: ``f1/f2/f3_range_ps``, ``_step_max_ps``, ``f3_lsb_ps``, ``f1/f2/f3_margin_pct``
       at every corner and sample
     - Sign-off run. F1 and F2 met everywhere: F1 64 % worst (ss), F2 40 % worst (ff). F3
       open at -7 % tt, -15 % ss, 29 % ff and 19 % in the worst sample (``logara:spec:f3_margin``,
       ``logara:spec:f3_margin_mc``). F3 LSB 0.24 ps at tt
   * - R3
     - Band search is too slow, and a count error can leave the target outside the fine range
     - high
     - Not built: band search (no transition enters the sequencer's BSEARCH state). ``clk2``
       from its own ÷2 flop is built (S1)
     - RTL case counting cycles to the end of the search. Model at ff and ss with the target
       swept across one coarse step
     - not run yet (``band_search``)
   * - R4
     - DTC codes change while the judged edge is still in the line: late decisions, lock fails
     - high
     - Codes computed a cycle ahead and launched on the reference's falling edge
       (``rtl/dtc_map.sv``). The sense amplifier is armed once a cycle (``spice/bbpd.sp``)
     - RTL bench ``dtc_launch``. blocks ``dtc_extra_edges`` (launch at 10 ns) and
       ``dtc_extra_edges_early``. Loop ``ck_edges_per_ref``, ``late_share``
     - RTL bench: pass. Sign-off run: 0 extra edges at the 10 ns launch at every corner, 3 to
       4 with the early launches. Loop figures: not run yet (``logara:spec:lock``)
   * - R5
     - The LMS update diverges, and a one-register slip in the pairing flips its sign
     - high
     - g ← g − μ·s(late)·s(acc_j − 2^15), with acc_j the residue that coded the judged edge
       (``rtl/lms.sv``)
     - RTL bench ``lms_24576_high/low``, ``lms_1024_high/low``, ``lms_unit``. Planted fault
       ``tests/faults/lms_old_sign.patch`` must fail ``logic_failures``
     - RTL bench: pass. In the sign-off run \|g − g0\| fell from 480 to 9.6, 5.6, 9.0 and 14.9.
       Planted fault: run by the sign-off run's fault check, result not recorded
   * - R6
     - Carries between overlapping fine stages step the period backwards: slips, loss of lock
     - high
     - F1 frozen in tracking and F2:F3 joined by K23 (``rtl/dco_map.sv``). Acquisition moving
       F1 and near-rail re-acquisition are not built
     - RTL bench ``dco_map_tracking``. blocks ``backstep_max_lsb``. Model ramp run
     - RTL bench: pass, backward step 0 LSB with K23 off by one. Sign-off run:
       ``backstep_max_lsb`` 7.7 / 10.7 / 3.6 LSB on the measured ring, with K23 taken from noisy
       F3 readings (see R2). Model run: not run yet (``acquisition_f1``)
   * - R7
     - The agreement figure measures noise, not the step response
     - medium
     - Not built: the behavioural model is not built
     - ``model_agreement`` with seeds off, and its floor run
     - not run yet (``logara:spec:model_agreement``)
   * - R8
     - DTC range and INL budgets collide
     - high
     - 72 taps (9 × 8, 12-bit code). Each fine unit is a switch, a MIM unit and a MOS gate load
       on a node driven by copies of the line inverter, with 8 units always in
       (``spice/dtc.sp``)
     - blocks ``dtc_range_ns``, ``dtc_inl_ps``, ``dtc_span_ratio``. Planted fault: fine unit
       scaled by 1.15 must fail ``dtc_inl``
     - Sign-off run: met. Range 5.40 / 7.15 / 4.10 ns, INL 1.38 / 2.31 / 2.05 ps and 7.17 ps
       in the worst sample, span over tap 1.02 / 1.03 / 0.95. Planted fault: not run yet
       (``fault_dtc_fine_unit``)
   * - R9
     - Loss of lock stops the clock for small disturbances, and a lost reference is missed
     - high
     - Loss of lock only on a saturated integral or a counted slip. A long run kicks the gear
       with the ring running, and hold never relocks (``rtl/lock_det.sv``, ``rtl/seq.sv``).
       Not built: the reference monitor and the slip counter
     - RTL bench ``phase_step``, ``hold_freezes_codes``, ``hold_exit``, ``hold_before_lock``.
       Reference monitor and slip cases
     - RTL bench: pass. 0.1 and 1 ns steps keep lock and the ring, and hold freezes the codes.
       Monitor and slip: not run yet (``ref_monitor``, ``cycle_slip``)
   * - R10
     - The transistor loop does not fit CI
     - high
     - The loop bench runs by ``make loop`` only, outside the sign-off run. The two-run form is
       R19
     - Loop bench prints ``sim_seconds`` and ``points_per_ref``. CI log wall time
     - Open. The transistor loop ran at about 10 ns of circuit time a minute on one core, so
       over two hours a corner (README, Results). ``logara:spec:lock``,
       ``logara:spec:lock_typical``, ``logara:spec:power``
   * - R11
     - The output carries every band tried, and runts
     - medium
     - Glitch-free ``oe`` gate in the output buffer (``spice/outbuf.sp``). ``oe`` is high only
       in LOCKED, OPEN and a valid HOLD (``rtl/seq.sv``)
     - RTL bench ``oe_low_before_lock``. blocks ``outbuf_runts`` (``oe`` toggled at 8 phases)
     - RTL bench: pass. Sign-off run: 0 runts at every corner, on a ring-like stand-in source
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
     - Sign-off run: met. Divider top frequency 2603 / 2047 / 3549 MHz against the ring's
       957 / 747 / 1228 MHz, 0 ratio errors, clean restart after 10 µs at 125 °C. RTL bench: pass
   * - R14
     - Schematics simulated without junction capacitance
     - high
     - Built: ``ad as pd ps`` on every MOS device of every leaf
     - ``tests/test_spice_leaves.py``. blocks ``fmax_mhz``, ``t_min_ns`` and the spare range at
       ss
     - not run yet (the blocks' figures above predate it)
   * - R15
     - F2 units have memory, and F3 is too narrow
     - high
     - in work
     - blocks ``f2_settle_ps``. Rows ``f3_margin``, ``f3_margin_mc``
     - in work
   * - R16
     - The transistor loop ran away from a 3 ps preset error
     - high
     - in work
     - Loop bench settling runs with the table shifted by ±B (R22). ``make loop CORNER=tt``
     - in work
   * - R17
     - Each run needs a start-up run to time its phase step
     - medium
     - Built: register DTC_OFFSET (address 14 on write) adds a signed offset to the DTC code
       from the cycle after the write (``rtl/regs.sv``, ``rtl/dtc_map.sv``)
     - RTL bench ``dtc_offset_unit``, ``dtc_offset_write``, ``dtc_offset_loop``,
       ``lock_window_2``. The loop bench uses the register in every run
     - RTL bench: 0 failures of 34 cases at tt. Loop bench: in work
   * - R18
     - Behavioural edges through an adc_bridge jitter by a time step
     - medium
     - Not built: the behavioural model is not built
     - Unit test of the model's edge times against the phase, within 0.1 ps
     - not run yet (``model``)
   * - R19
     - The transistor loop takes over two hours a corner, so its rows cannot run in CI
     - high
     - in work
     - Rows ``lock``, ``lock_typical``, ``power``, ``model_agreement`` in every sign-off run
     - in work
   * - R20
     - Benches drive codes from ideal sources
     - medium
     - in work
     - Read in review. The blocks' figures rerun
     - in work
   * - R21
     - Files point to work outside the project (tickets, first design notes, task wording),
       and there are two document folders
     - medium
     - One folder ``doc/``, with this table and "Logara: the design as built". Short headers
       and no such mentions in ``rtl/``, ``tb/``, ``logara/logic.py`` and
       ``logara/measure.py``. Other files still carry some: the SPICE leaves' headers, five
       bench parts, README and one pending row
     - Read in review
     - not run yet
   * - R22
     - The lock row could pass on a loop that runs away
     - high
     - in work
     - A table planted 3 ps off must give ``locked`` = 0
     - in work
   * - R23
     - Agreement over seven transistor cycles cannot see a wrong gain
     - high
     - in work
     - A model with Kp doubled must read over 20 %
     - in work
   * - R24
     - The CI budget did not add up
     - medium
     - in work
     - Every bench prints its seconds and circuit time
     - in work
   * - R25
     - The model's divider ignored the one-cycle ratio latency
     - medium
     - in work
     - Count per cycle against the RTL's ratio delayed one cycle, in the settling run and the
       model
     - in work
   * - R26
     - Power was to be measured with the buffer idle
     - medium
     - in work
     - The run prints ``clk_out`` edges in the power window (about 9.4 a reference cycle)
     - in work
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
     - Not built: the behavioural model is not built
     - Model case with the detector's error wrapped into half a reference period, slips
       counted
     - not run yet (``review_case2_detector_wrap``)
   * - S3
     - The fine range cannot follow supply and temperature drift
     - high
     - None yet. It needs a bench that ramps supply and temperature after lock, and, if that
       fails, a wider first fine stage
     - Ramp bench after lock
     - not run yet (``review_case3_drift``)
   * - S4
     - Hold entered during band search shows a trial frequency
     - medium
     - ``oe`` in hold only after a lock with the present band and ratio (``rtl/seq.sv``). The
       rest waits for band search
     - RTL bench ``hold_before_lock``. Band-search case
     - RTL bench: pass. Band-search case: not run yet (``review_case4_hold_search``)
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
instead reverses beyond half a reference period and slips. The model is not built yet. Its
rule is to wrap the detector's error into half a reference period, feed counted slips to the
lock detector and choose the gears with that model.

S3: the fine range cannot follow supply and temperature drift
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Every row keeps supply and temperature constant within a run. A locked loop must still ride a
5 % supply change and a temperature ramp on the fine stages alone, since coarse codes change
only with the ring stopped. Still open: it needs a bench that ramps supply and temperature
after lock, and, if that fails, a wider first fine stage.

S4: hold entered during band search shows a trial frequency
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Hold is a state in which ``oe`` may rise, and the reference monitor forces hold. The sequencer
raises ``oe`` in hold only when lock was reached with the present band and ratio. Band search
is not built yet, so the rest of the rule is not built either: hold entered during band search
or first acquisition keeps ``oe`` low and restarts band search on leaving.

S5: a range check on each write could commit an unasked ratio
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Fixed in the register block. The N_INT and FRAC shadows take any value, and only the pair is
checked at commit. An invalid pair refuses the whole commit, keeps the active pair and sets a
sticky error. The RTL bench cases ``commit_pair`` (9.375 to 12.0 by N_INT = 12, FRAC = 0,
commit) and ``commit_refused`` show it.
