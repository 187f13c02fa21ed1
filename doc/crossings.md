# Blocks at the crossings of the specification's ranges

The specification holds Logara at 1.8 V ±5 % over -40 to 125 °C. The sign-off corners pair slow
transistors with heat and high R and C, and fast transistors with cold and low R and C: tt
(1.8 V, 27 °C), ss (1.71 V, 125 °C, R and C high) and ff (1.89 V, -40 °C, R and C low). These
runs put the blocks bench at four of the other pairings. They were made once, outside the sign-off
run, and no row of the sign-off reads them.

## Runs

| crossing | transistors | R and C | supply | temperature | corner name given to the parts |
|---|---|---|---|---|---|
| A | ss | high | 1.71 V | -40 °C | ss |
| B | ff | low | 1.71 V | 125 °C | tt |
| C | ss | low | 1.71 V | 125 °C | ss |
| D | ff | high | 1.89 V | -40 °C | ff |

Each crossing is one call of `python3 -m logara.bench blocks` from the project's root with
`LOGARA_PARTS=dco,outbuf,mmd,dtc,bbpd` and the variables signoff sets (`SIGNOFF_HEADER`,
`SIGNOFF_NETLIST`, `SIGNOFF_DIR`, `SIGNOFF_CORNER`, `SIGNOFF_VDD`, `SIGNOFF_TEMP`, no seed). The
header is the one signoff writes for ss or ff, with the kit's R and C parameter and rescap files
of the crossing (`res_high__cap_high` or `res_low__cap_low`), its `.temp` and its `.param vdd`.
The netlist is the six leaves. Runs of 2026-12-22 (05:33 to 06:03 UTC) on commit 7263b82, two
crossings at a time beside other jobs on the machine, so the run times are loaded ones. The
working tree held uncommitted changes in `rtl/`, `model/`, `tb/`, `tests/`, `doc/design.md`,
`logara/loop.py`, `logara/ctrl_ports.py` and a new `logara/model.py`. The blocks bench reads
none of them, and its own files (`logara/bench.py`, `part_*.py`, `drive.py`, `measure.py`,
`spice.py`, `spice/*.sp`) were as committed, by checksum before and after the runs.

Only the divider part reads the corner name. It starts its top-frequency search at the ring's
fastest band for that name (0.8, 1.1 and 1.5 GHz for ss, tt and ff), or at the ring's measured
fmax when that is higher, and sets the search's time step from it (37.5, 27 and 20 ps). Crossing
B gets tt because its ring's fmax, 834 MHz, lies nearest tt's 793 MHz (Logara, section Results:
sign-off run of c7ae6c0).

## Results

| figure | limit | A | B | C | D |
|---|---|---|---|---|---|
| lowest frequency `fmin_mhz` | ≤ 400 MHz | 105.7 | 140.4 | 105.6 | 175.1 |
| highest frequency `fmax_mhz` | ≥ 600 MHz | **599.8** | 833.7 | 603.0 | 1045.9 |
| F1 margin `f1_margin_pct` | ≥ 25 % | 186 | 65 | 50 | 126 |
| F2 margin `f2_margin_pct` | ≥ 25 % | **4.8** | 119 | 116 | 42 |
| F3 margin `f3_margin_pct` | ≥ 25 % | 88 | 113 | 93 | 108 |
| duty at 0.5 pF, 400 MHz `duty_400_pct` | 40 to 60 % | 52.6 | 50.1 | 47.9 | 51.5 |
| duty at 0.5 pF, 600 MHz `duty_600_pct` | 40 to 60 % | 49.4 | 50.3 | 45.8 | 50.3 |
| converter range `dtc_range_ns` | ≥ 2.75 ns | 6.95 | 5.14 (after the fix below) | 6.70 | 4.38 |
| converter INL after gain trim `dtc_inl_ps` | ≤ 8 ps | 4.69 | 2.96 (after the fix below) | 5.61 | 4.29 |
| converter fine span over local tap | | 1.050 to 1.087 | 0.941 (after the fix below) | 0.889 to 0.925 | 1.088 to 1.132 |
| divider ratio errors `mmd_ratio_errors` | 0 | 0 | 0 | 0 | 0 |
| divider `clk2` ratio error `mmd_clk2_ratio_err` | 0 | 0 | 0 | 0 | 0 |
| divider top frequency `mmd_fmax_mhz` | ≥ ring fmax | 1750 | 2603 | 1750 | 3035 |
| divider restart after 10 µs at 125 °C `mmd_restart_ok` | 1 | 1 | 1 | 1 | 1 |
| detector decisions `bbpd_decisions_ok` | 1 | 1 | 1 | 1 | 1 |
| detector re-arm `bbpd_rearm_ok` | 1 | 1 | 1 | 1 | 1 |
| detector offset `bbpd_offset_ps` | | 4.73 | 4.90 | -4.04 | 2.45 |
| part times dco / outbuf / mmd / dtc / bbpd (s) | | 577 / 71 / 39 / 88 / 11 | 445 / 66 / 44 / stopped / 11 | 548 / 75 / 37 / 108 / 10 | 535 / 75 / 44 / 105 / 11 |

At crossing B the bench stopped in the converter part, about 70 s in, so the detector part did
not run in that call. Its figures at B come from a second call with `LOGARA_PARTS=bbpd` on the
same header.

The ring, the buffer, the divider and the detector hold no resistor and no MIM capacitor, so
crossing C gives exactly the ss corner's figures for them. Only the converter moves.

## Met and missed

Met at all four crossings: fmin, the F1 and F3 margins, both duty rows, and every divider and
detector check. The converter's range, which the specification bounds at the fast corner, and
its INL are met at A, C and D, and at B once the bench's read was mended (below). These miss:

- **fmax at A, 599.8 MHz.** The fastest code's period is 1.667 ns, 0.6 ps over 600 MHz, against
  1.658 ns at C (and at ss), which leaves 8.2 ps to spare. So at 1.71 V the ss transistors are
  slightly slower at -40 °C than at 125 °C. The likely reason is that this supply lies near
  their temperature-neutral point, where the threshold's rise in the cold outweighs the
  mobility's gain.
- **F2 margin at A, 4.8 %.** F2 spans 125.1 ps against F1's largest step of 119.4 ps. F1's four
  steps are 98.5, 110.7, 119.4 and 114.6 ps at A against 59.0 to 63.6 ps at C. The likely cause
  is the hysteresis cell itself. Its added delay comes from the inverter fighting the opposing
  tri-state inverter, and that fight lengthens steeply as the gate overdrive shrinks, which it
  does most with ss transistors at 1.71 V and -40 °C.
- **Converter range and INL at B, not measured.** The scan deck's check that `fin` (the row
  switches' common output) was settled low reads it at the row node's half-way crossing, with a
  bound of 2 % of the supply (34.2 mV). At B the row buffer switches before its input reaches
  half-way: `fin` sat at 2.4 mV 70 ps before the crossing (row 0, 7.48 ns) and had already risen
  to 35 mV at it. Rows 0 to 7 read 34 to 37 mV and failed, row 8 read 33 mV, and the part stopped
  with "no clean passage row node -> out for rows [0, ..., 7]". So `fin` had settled before
  each passage, and the check read the start of the passage it was meant to precede. Mended:
  the scan now reads `fin` and `out` when the tap crosses, before the row node moves. The
  converter part alone, rerun at B on that bench (2026-12-22, 06:15 UTC), read range 5.14 ns,
  INL 2.96 ps and fine span 0.941; at tt it read 5.40 ns and 1.33 ps, the sign-off run's
  figures.

The fine span over one tap falls to 0.889 at C and rises to 1.132 at D. The fine unit's MOS gate
load is there to oppose the MIM's corner trend, and at these crossings the transistors and the
MIM move the same way. The INL holds (5.61 ps at C, the largest of the four).
