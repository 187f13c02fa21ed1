"""Writes the DCO part's test cases (tests/cases/dco_*): python3 tests/cases/dco_make_cases.py.

Waveforms are piecewise linear with edges symmetric about their nominal times, so their 50 %
crossings are known exactly; the expected values sit in each file's header and in the tests.
"""
import json
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.8


def count_wave(folder: Path) -> None:
    """A reference wave falling at FALLS (ns), 0.4 ns low each, and a sequencer count that moves
    to state k+1 0.3 ns before fall k, except that state 4 is cut short at 4.1 ns by state 5.
    Expected periods by state: {1: [1.0], 2: [1.1], 5: [1.0, 1.3]} ns; the period from 3.1 ns
    (state 3) to 4.3 ns (state 5) is dropped."""
    falls = [1.0, 2.0, 3.1, 4.3, 5.3, 6.6]
    t = np.round(np.arange(0, 7.0001, 0.01), 6)
    ref = np.full(t.size, VDD)
    for f in falls:
        ref = np.minimum(ref, np.interp(t, [f - 0.01, f + 0.01, f + 0.39, f + 0.41],
                                        [VDD, 0, 0, VDD], left=VDD, right=VDD))
    count = np.zeros(t.size)
    for step in (0.7, 1.7, 2.8, 4.0, 4.1, 6.3):   # 0.3 ns before each fall; 4 -> 5 at 4.1 ns
        count += np.interp(t, [step - 0.01, step + 0.01], [0, 1])
    np.savetxt(folder / "dco_count_wave.txt", np.column_stack([t * 1e-9, ref, count]),
               fmt="%.6g", header="t ref count (falls 1.0 2.0 3.1 4.3 5.3 6.6 ns)")


def taps(folder: Path) -> None:
    """Four taps of a ring started at 0.5 ns: tap_0 falls at 1.0 ns, rises at 2.0 ns and falls
    again at 3.0 ns. First falling traversal: taps at 0, 80, 130, 180 ps (cell 0 slow, as
    after the enable); rising: 0, 60, 120, 170 ps; second falling: 0, 50, 110, 160 ps. With
    two clean cells the falling delays are 50, 60, 50 ps and the rising 60, 60, 50 ps. Every
    tap also has a low glitch at 0.2 ns, before the start."""
    fall1 = [0, 0.08, 0.13, 0.18]
    rise = [0, 0.06, 0.12, 0.17]
    fall2 = [0, 0.05, 0.11, 0.16]
    t = np.round(np.arange(0, 4.0001, 0.005), 6)
    cols = []
    for k in range(4):
        pts_t = [0, 0.19, 0.21, 0.29, 0.31,
                 1.0 + fall1[k] - 0.01, 1.0 + fall1[k] + 0.01,
                 2.0 + rise[k] - 0.01, 2.0 + rise[k] + 0.01,
                 3.0 + fall2[k] - 0.01, 3.0 + fall2[k] + 0.01, 4.0]
        pts_v = [VDD, VDD, 0, 0, VDD, VDD, 0, 0, VDD, VDD, 0, 0]
        cols.append(np.interp(t, pts_t, pts_v))
    np.savetxt(folder / "dco_taps.txt", np.column_stack([t * 1e-9] + cols), fmt="%.6g",
               header="t tap_0..tap_3 (edges at 1.0, 2.0, 3.0 ns; a glitch at 0.2 ns)")


def coarse_netlist(folder: Path) -> None:
    """A cut-down dco_coarse with the node names the pruning reads: the NAND, cells 0 and 1,
    taps 0..2 with tap inverters, the first 8:1 trunk (inputs tb_0..tb_7), two group
    inverters, the 6:1 output with two gates, code complements of s1 and s2. In band 0 the
    pruned copy keeps the NAND, cell 0, the tap inverter of tap 0, the trunk's gates (tb_1..7
    tied to vss), group inverter 0, both output gates (g_1 tied to vdd), the code
    complements, and the wires on fb and tap_0; it leaves out cell 1, the tap inverters of
    taps 1 and 2, group inverter 1 and the wire on tap_1. The second file adds a device on the
    output that meets an unknown node."""
    ports = ("en fb out " + " ".join(f"cdis_{i}" for i in range(47)) + " "
             + " ".join(f"s1_{i}" for i in range(8)) + " "
             + " ".join(f"s2_{i}" for i in range(6)) + " vdd vss")
    lines = [f"* cut-down dco_coarse", f".subckt dco_coarse {ports}",
             "XNAfb tap_0 fb x_nand vss nfet w=1 l=0.15",
             "XNAen x_nand en vss vss nfet w=1 l=0.15",
             "XPAfb tap_0 fb vdd vdd pfet w=1 l=0.15",
             "Xor0 tap_0 cdis_0 tap_1 vdd vss or2",
             "Xor1 tap_1 cdis_1 tap_2 vdd vss or2"]
    for k in range(3):
        lines.append(f"XBn{k} tb_{k} tap_{k} vss vss nfet w=1 l=0.15")
    for k in range(8):
        lines.append(f"XT1n{k} tb_{k} s1_{k} trunk1_0 vss nfet w=1 l=0.15")
        lines.append(f"XT1p{k} tb_{k} s1b_{k} trunk1_0 vdd pfet w=1 l=0.15")
    lines += ["XT1n8 tb_8 s1_0 trunk1_1 vss nfet w=1 l=0.15",
              "XT1p8 tb_8 s1b_0 trunk1_1 vdd pfet w=1 l=0.15",
              "XGn0 g_0 trunk1_0 vss vss nfet w=1 l=0.15",
              "XGn1 g_1 trunk1_1 vss vss nfet w=1 l=0.15",
              "XT2n0 g_0 s2_0 out vss nfet w=1 l=0.15",
              "XT2n1 g_1 s2_1 out vss nfet w=1 l=0.15"]
    lines += [f"Xs1b{i} s1_{i} s1b_{i} vdd vss cinv" for i in range(8)]
    lines += [f"Xs2b{g} s2_{g} s2b_{g} vdd vss cinv" for g in range(6)]
    lines += ["Cw_fb fb vss 6f", "Cw_tap0 tap_0 vss 0.2f", "Cw_tap1 tap_1 vss 0.2f",
              ".ends dco_coarse"]
    (folder / "dco_coarse_cut.sp").write_text("\n".join(lines) + "\n")
    bad = lines[:-1] + ["XTx out s2_0 stray vss nfet w=1 l=0.15", ".ends dco_coarse"]
    (folder / "dco_coarse_bad.sp").write_text("\n".join(bad) + "\n")


def sweeps(folder: Path) -> None:
    """Fine sweeps and settling periods in ps for tests/test_part_dco.py."""
    case = {
        "about": "p2: an F2 sweep with one short step (10 -> 16 is 6 ps); p3: an F3 sweep of "
                 "2.5 ps steps (codes 0..4, mid code 2); k23 = 4: the wraps step by the F2 "
                 "step less 3 LSB = 2.5, -1.5, 3.5 ps. settle: after holds the periods under "
                 "the new code, settled the same code reached from below; memoryless: the "
                 "second period is 0.06 ps from the settled mean, floating: 1.85 ps.",
        "p2": [0.0, 10.0, 16.0, 30.0],
        "p3": [0.0, 2.5, 5.0, 7.5, 10.0],
        "k23": 4,
        "expected_map": [-5.0, -2.5, 0.0, 2.5, 5.0, 7.5, 10.0, 12.5, 11.0, 13.5, 16.0, 18.5,
                         25.0],
        "expected_backstep": 1.5,
        "memoryless": {"after": [1290.24, 1290.06, 1289.99, 1290.01],
                       "settled": [1289.98, 1290.02], "expected": 0.06},
        "floating": {"after": [1293.59, 1291.85, 1291.38, 1291.05], "settled": [1290.0],
                     "expected": 1.85},
    }
    (folder / "dco_sweeps.json").write_text(json.dumps(case, indent=1) + "\n")


def main(folder: Path) -> None:
    folder = Path(folder)
    count_wave(folder)
    taps(folder)
    coarse_netlist(folder)
    sweeps(folder)


if __name__ == "__main__":
    main(HERE)
