"""Unit tests of the mmd part's measurements and stimulus (logara/part_mmd.py), on the cases in
tests/cases/mmd_* (written by tests/cases/mmd_make_cases.py and by hand). No ngspice here."""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from logara import drive, measure  # noqa: E402
from logara import part_mmd as pm  # noqa: E402

CASES = ROOT / "tests" / "cases"


def load(name):
    return json.loads((CASES / name).read_text())


def sched_of(case):
    return [(float(t), int(n)) for t, n in case["schedule"]]


# ---- ratio counting --------------------------------------------------------------------------

def test_ratio_ok_case_counts_every_cycle_right():
    c = load("mmd_ratio_ok.json")
    errors, counts, exp = pm.ratio_errors(c["clk_rises"], c["out_rises"], sched_of(c),
                                          c["n_cycles"])
    assert counts.tolist() == c["expected_counts"]
    assert exp.tolist() == c["expected_counts"]
    assert errors == c["expected_errors"] == 0


def test_ratio_bad_case_counts_wrong_and_missing_cycles():
    c = load("mmd_ratio_bad.json")
    errors, counts, _ = pm.ratio_errors(c["clk_rises"], c["out_rises"], sched_of(c),
                                        c["n_cycles"])
    assert counts.tolist() == c["expected_counts"]
    assert errors == c["expected_errors"] == 3


def test_ratio_errors_with_no_whole_cycle_counts_all_missing():
    c = load("mmd_ratio_ok.json")
    errors, counts, _ = pm.ratio_errors(c["clk_rises"], c["out_rises"][:1], sched_of(c), 7)
    assert errors == 7 and counts.size == 0


def test_expected_ratio_needs_the_sampling_edge_in_the_record():
    c = load("mmd_ratio_ok.json")
    with pytest.raises(ValueError):
        pm.expected_ratios(c["clk_rises"][6:], c["out_rises"], sched_of(c))


def test_cycle_counts_needs_two_output_edges():
    with pytest.raises(ValueError):
        pm.cycle_counts([1.0, 2.0], [1.5])


def test_ratio_at_before_schedule_raises():
    with pytest.raises(ValueError):
        pm.ratio_at([(1.0, 9)], 0.5)
    assert pm.ratio_at([(0.0, 9), (2.0, 8)], 2.0) == 8


# ---- clk2 ------------------------------------------------------------------------------------

def test_clk2_ratio_clean_and_glitch():
    c = load("mmd_clk2.json")
    t0, t1 = c["window"]
    assert pm.clk2_ratio_error(c["clk_rises"], c["clk2_rises"], t0, t1) == c["expected_ok"]
    assert pm.clk2_ratio_error(c["clk_rises"], c["clk2_rises_glitch"], t0, t1) == \
        c["expected_glitch"]


def test_clk2_ratio_needs_two_edges_in_window():
    c = load("mmd_clk2.json")
    with pytest.raises(ValueError):
        pm.clk2_ratio_error(c["clk_rises"], c["clk2_rises"], 0.0, 1.5e-9)


# ---- pulse width -----------------------------------------------------------------------------

def test_pulse_widths_from_waveform():
    d = np.loadtxt(CASES / "mmd_pulse.txt")
    r = measure.crossings(d[:, 0], d[:, 1], 0.9, "rise")
    f = measure.crossings(d[:, 0], d[:, 1], 0.9, "fall")
    w = pm.pulse_widths(r, f)
    assert w.size == 2  # the last pulse has no fall and is dropped
    assert np.allclose(w, 2.0e-9, atol=1e-15)


def test_pulse_widths_without_fall_raises():
    with pytest.raises(ValueError):
        pm.pulse_widths([1.0], [0.5])


# ---- restart ---------------------------------------------------------------------------------

@pytest.mark.parametrize("key", ["clean", "late", "clk2_late"])
def test_restart_cases(key):
    c = load("mmd_restart.json")
    ok, why = pm.restart_check(c["clk_rises"], c[key]["out_rises"], c[key]["clk2_rises"],
                               c["n"], c["cycles"])
    assert ok is c[key]["ok"], why


def test_restart_too_few_output_edges():
    c = load("mmd_restart.json")
    ok, why = pm.restart_check(c["clk_rises"], c["clean"]["out_rises"][:2],
                               c["clean"]["clk2_rises"], c["n"], c["cycles"])
    assert not ok and "output edges" in why


# ---- fmax search -----------------------------------------------------------------------------

def test_search_fmax_bisects_the_bracket():
    lo, hi, tried = pm.search_fmax(lambda f: f < 2.8e9, 1.1e9, top=4.0, bisections=4)
    # the start 1.1 passes; bracket [1.1, 4.4] (top untried): 2.2 passes, 3.111 fails,
    # 2.616 passes, 2.853 fails
    m1 = math.sqrt(1.1e9 * 4.4e9)
    m2 = math.sqrt(m1 * 4.4e9)
    m3 = math.sqrt(m1 * m2)
    m4 = math.sqrt(m3 * m2)
    assert math.isclose(lo, m3, rel_tol=1e-12) and math.isclose(hi, m4, rel_tol=1e-12)
    assert sorted(tried) == sorted([1.1e9, m1, m2, m3, m4])
    assert hi / lo <= 4.0 ** (1 / 16) * (1 + 1e-12)


def test_search_fmax_tries_the_start_first():
    # 1.0 is tried first and passes; bracket [1, 4]: 2, 1.414, 1.189, 1.091 fail
    lo, hi, tried = pm.search_fmax(lambda f: f < 1.05e9, 1.0e9, top=4.0, bisections=4)
    assert tried[1.0e9] is True and lo == 1.0e9
    assert math.isclose(hi, 4.0 ** (1 / 16) * 1e9, rel_tol=1e-12)


def test_search_fmax_going_down():
    lo, hi, tried = pm.search_fmax(lambda f: f < 0.9e9, 1.1e9, top=4.0, down_step=1.6,
                                   bisections=4)
    # 1.1 fails, 0.6875 passes; bracket [0.6875, 1.1]:
    # 0.8696 P, 0.9780 F, 0.9222 F, 0.8955 P
    m1 = math.sqrt(0.6875e9 * 1.1e9)
    m2 = math.sqrt(m1 * 1.1e9)
    m3 = math.sqrt(m1 * m2)
    m4 = math.sqrt(m1 * m3)
    assert tried[1.1e9] is False and tried[0.6875e9] is True
    assert math.isclose(lo, m4, rel_tol=1e-12) and math.isclose(hi, m3, rel_tol=1e-12)
    assert lo < 0.9e9 <= hi


def test_search_fmax_tries_the_top_when_nothing_failed():
    # 1.0 P; bracket [1, 4]: 2.0 P, 2.83 P, then the top 4.0 is tried and fails
    lo, hi, tried = pm.search_fmax(lambda f: f < 3.5e9, 1.0e9, top=4.0, bisections=2)
    assert tried[4.0e9] is False and hi == 4.0e9
    assert math.isclose(lo, math.sqrt(2.0e9 * 4.0e9), rel_tol=1e-12)
    with pytest.raises(ValueError):
        pm.search_fmax(lambda f: True, 1e9, top=4.0, bisections=2)


def test_search_fmax_unbracketed_below_raises():
    with pytest.raises(ValueError):
        pm.search_fmax(lambda f: False, 1e9, down=3)


# ---- stimulus --------------------------------------------------------------------------------

def test_ratio_bits_cover_8_to_12():
    assert [pm.ratio_bits(n) for n in range(8, 13)] == [
        (0, 0, 0), (1, 0, 0), (0, 1, 0), (1, 1, 0), (0, 0, 1)]
    with pytest.raises(ValueError):
        pm.ratio_bits(7)


def test_schedule_matches_ideal_divider_case():
    c = load("mmd_ratio_ok.json")
    sched, idx = pm.ratio_schedule(c["clk_rises"], [9, 9, 8, 10, 11, 12, 8])
    assert idx.tolist() == [8, 17, 26, 34, 44, 55, 67, 75]
    assert np.allclose([s[0] for s in sched], [s[0] for s in c["schedule"]], atol=1e-18)
    assert [s[1] for s in sched] == [s[1] for s in c["schedule"]]


def test_clock_edges_stop_high_and_half_period():
    falls, rises = pm.clock_edges(3e-9, [2e-9, 2e-9, 1e-9])
    assert np.allclose(falls, [3e-9, 5e-9, 7e-9])
    assert np.allclose(rises - falls, [1e-9, 1e-9, 0.5e-9])
    pts = pm.clock_points(falls, rises)
    assert pts[0][1] == "{vdd}" and pts[-1][1] == "{vdd}"
    times = [p[0] for p in pts]
    assert all(b >= a for a, b in zip(times, times[1:]))


# ---- state hand-over -------------------------------------------------------------------------

def test_node_ic_lines_take_the_last_point_of_nodes_only():
    text = pm.node_ic_lines(CASES / "mmd_hold_rawfile.txt")
    assert text.startswith(".ic ")
    assert "v(clk)=1.8" in text
    assert "v(xdut.q1b_0)=1.78" in text
    assert "v(xdut.xf1b0.y)=0.02" in text
    assert "#" not in text and "i(" not in text


def test_node_ic_lines_rejects_other_files():
    with pytest.raises(ValueError):
        pm.node_ic_lines(CASES / "mmd_pulse.txt")


def test_ratio_errors_counts_an_output_edge_before_its_sampling_edge():
    c = load("mmd_ratio_ok.json")
    early = [c["clk_rises"][2] + 0.3e-9] + c["out_rises"][1:]
    errors, counts, exp = pm.ratio_errors(c["clk_rises"], early, sched_of(c), c["n_cycles"])
    assert exp[0] == -1 and counts[0] == 15  # clock edges 3..17
    assert errors == 1


def test_first_edge_index():
    c = load("mmd_restart.json")
    assert pm.first_edge_index(c["clk_rises"], c["clean"]["out_rises"]) == 9
    assert pm.first_edge_index(c["clk_rises"], c["late"]["out_rises"]) == 10
    with pytest.raises(ValueError):
        pm.first_edge_index(c["clk_rises"], [])


def test_sources_drive_every_input():
    drv = drive.Driver(cell=drive.CELL, corner="tt", vdd=1.8, load_f=20e-15, r_high=3000.0,
                       r_low=1200.0, edge_rise=150e-12, edge_fall=80e-12, ramp_rise=60e-12,
                       ramp_fall=40e-12)
    sched = [(0.0, 9), (20e-9, 12)]
    text = pm.sources(drv, "{vdd}", [(1e-9, 0)], 1, sched)
    # rst and p through the buffer's resistance, clk through the ring's last stage
    for node in ("rst", "p_0", "p_1", "p_2"):
        assert f"B{node}_drv {node}_drv {node} I = " in text
    assert "Vclk clk_src 0 {vdd}" in text and "Xr2n clk r_m 0 0 " in text
    assert not any(ln.split()[1] in ("clk", "rst", "p_0", "p_1", "p_2")
                   for ln in text.splitlines() if ln.startswith("V"))
    # p_2 rises from N = 9 to 12 at 20 ns: the source crosses half-way there
    line = next(ln for ln in text.splitlines() if ln.startswith("Vp_2_drv"))
    assert "1.997000e-08 0 2.003000e-08 1.8" in line


def test_outputs_carry_the_product_loads():
    text = pm.dut_lines()
    # out drives the converter's input stage (a dtc_front instance, fine code 0) and the fdiv
    # route; clk2 its route
    ld = next(ln for ln in text.splitlines() if ln.startswith("Xld "))
    assert ld.split()[1] == "out" and ld.split()[-1] == "dtc_front"
    assert ld.split()[3:8] == ["0"] * 5
    assert "Cr_fdiv out 0 18f" in text and "Cr_clk2 clk2 0 14f" in text
