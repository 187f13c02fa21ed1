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

Each crossing is one call each of `python3 -m logara.bench blocks`, `mmd`, `bbpd` and `dtc`
from the project's root, with the variables signoff sets (`SIGNOFF_HEADER`, `SIGNOFF_NETLIST`,
`SIGNOFF_DIR`, `SIGNOFF_CORNER`, `SIGNOFF_VDD`, `SIGNOFF_TEMP`, no seed). The header is the one
signoff writes for ss or ff with the crossing's R and C: the kit's `parameters_res_*` and
`parameters_cap_*` files (which set the MIM capacitor) and its `rescap` files, its `.temp` and
its `.param vdd`. The netlist is the six leaves. Runs of 2026-12-23 (15:59 to 16:20 UTC) on
commit 6e6943b, beside other benches on the machine, so the run times are loaded ones. The
first calls at C and D had the base corner's R and C parameter files with the crossing's
`rescap` files, so their converter read as at ss and ff; the blocks and dtc benches were rerun
there with the right files, and those reruns give C's and D's converter figures below (the
ring, the divider, the buffer and the detector hold no resistor and no MIM capacitor).

Only the divider bench reads the corner name. It starts its top-frequency search at the ring's
fastest band for that name, or at the ring's measured fmax when that is higher, and sets the
search's time step from it. Crossing B gets tt because its ring's fmax lies nearest tt's.

## Results

| figure | limit | A | B | C | D |
|---|---|---|---|---|---|
| lowest frequency `fmin_mhz` | ≤ 400 MHz | 98.3 | 127.9 | 96.6 | 160.6 |
| highest frequency `fmax_mhz` | ≥ 600 MHz | 656.2 | 922.8 | 675.5 | 1165.6 |
| F1 margin `f1_margin_pct` | ≥ 25 % | 57 | 62 | 47 | 62 |
| F2 margin `f2_margin_pct` | ≥ 25 % | 45 | 80 | 65 | 57 |
| F3 margin `f3_margin_pct` | ≥ 25 % | 75 | 98 | 81 | 87 |
| F1's largest step (ps) | | 77.7 | 58.7 | 71.3 | 49.6 |
| duty at 0.5 pF, 400 MHz `duty_400_pct` | 40 to 60 % | 52.0 | 50.9 | 50.3 | 50.7 |
| duty at 0.5 pF, 600 MHz `duty_600_pct` | 40 to 60 % | 54.1 | 51.2 | 50.1 | 52.1 |
| converter range `dtc_range_ns` | ≥ 2.75 ns | 6.95 | 5.14 | 6.70 | 4.38 |
| converter INL after gain trim `dtc_inl_ps` | ≤ 8 ps | 4.60 | 3.04 | 5.49 | 4.16 |
| converter fine span over local tap (the project's `dtc_span` bounds it at the corners) | 0.95 to 1.05 | 1.048 to 1.089 | 0.943 to 0.978 | 0.888 to 0.923 | 1.090 to 1.129 |
| converter fine codes' INL `dtc_fine_inl_ps` | ≤ 1 ps at the corners | 0.40 | 0.43 | 0.31 | 0.73 |
| divider ratio errors `mmd_ratio_errors` | 0 | 0 | 0 | 0 | 0 |
| divider `clk2` ratio error `mmd_clk2_ratio_err` | 0 | 0 | 0 | 0 | 0 |
| divider top frequency `mmd_fmax_mhz` | ≥ ring fmax | 1750 | 2603 | 1750 | 3035 |
| divider restart after 10 µs at 125 °C `mmd_restart_ok` | 1 | 1 | 1 | 1 | 1 |
| detector decisions `bbpd_decisions_ok` | 1 | 1 | 1 | 1 | 1 |
| detector re-arm `bbpd_rearm_ok` | 1 | 1 | 1 | 1 | 1 |
| detector offset `bbpd_offset_ps` | | 9.54 | 9.46 | 1.16 | 6.25 |
| blocks bench: seconds / ngspice CPU seconds | | 258 / 424 | 144 / 274 | 224 / 389 | 249 / 419 |

The ring, the buffer, the divider and the detector hold no resistor and no MIM capacitor, so
crossing C gives exactly the ss corner's figures for them and D the ff corner's. Only the
converter moves.

## Met and missed

Every block row is met at all four crossings. The ss transistors at -40 °C (A) read fmax
656.2 MHz, 143 ps of period to spare beyond 600 MHz, and F1's largest step grows to 77.7 ps
there against 71.3 ps at ss and 125 °C, which leaves the F2 margin at 45 %. In the former ring
(runs of 2026-12-22 on 7263b82) A read 599.8 MHz and an F2 margin of 4.8 %, since its F1 steps
came mostly from the keeper's fight and grew to 119.4 ps in the cold; the rebuilt F1 cells
take their step from the enable pair's drive (doc/failures.md).

The converter's fine span over one tap falls to 0.888 at C and rises to 1.129 at D, outside the
band the project's `dtc_span` row holds at tt, ss and ff. The fine unit's MOS gate load is there
to oppose the MIM's corner trend, and at these crossings the transistors and the MIM move the
same way. The INL holds: 5.49 ps at C, the largest of the four, against 8 ps.
