"""Unit tests of the dtc part's measurements and stimulus (logara/part_dtc.py), on the cases in
tests/cases/dtc_* (written by tests/cases/dtc_make_cases.py). No ngspice here."""
from __future__ import annotations

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from logara import drive, measure  # noqa: E402
from logara import part_dtc as pd  # noqa: E402
from logara.spice import SimError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def load(name):
    return json.loads((CASES / name).read_text())


# ---- codes and sources ---------------------------------------------------------------------------

def test_split_and_levels_follow_the_code_convention():
    assert pd.split(0) == (0, 0)
    assert pd.split(2303) == (71, 31)
    assert pd.split(32 * 37 + 5) == (37, 5)
    lv = pd.levels(37, 5)                        # row 4, column 5, fine 0b00101
    assert [lv[f"dsel1_{i}"] for i in range(9)] == [0, 0, 0, 0, 1, 0, 0, 0, 0]
    assert [lv[f"dsel2_{i}"] for i in range(8)] == [0, 0, 0, 0, 0, 1, 0, 0]
    assert [lv[f"dcap_{i}"] for i in range(5)] == [1, 0, 1, 0, 0]
    with pytest.raises(ValueError):
        pd.split(2304)
    with pytest.raises(ValueError):
        pd.levels(72, 0)


def test_control_sources_ramp_only_the_lines_that_change():
    drv = drive.Driver(cell=drive.CELL, corner="tt", vdd=1.8, load_f=20e-15, r_high=3000.0,
                       r_low=1200.0, edge_rise=150e-12, edge_fall=80e-12, ramp_rise=60e-12,
                       ramp_fall=40e-12)
    ch = [(0.0, 0, 0), (1e-9, 1, 0), (2e-9, 9, 31)]
    text = pd.control_sources(ch, drv)
    src = {ln.split()[0][1:-4]: ln.split(" 0 ", 1)[1] for ln in text.splitlines()
           if ln.startswith("V")}
    assert set(src) == set(pd.CTRL)
    # column 0 -> 1 at 1 ns, 1 -> 1 at 2 ns (row 0 -> 1); a source's ramp starts at the change
    assert src["dsel2_0"] == "PWL(0.000000e+00 1.8 1.000000e-09 1.8 1.040000e-09 0)"
    assert src["dsel2_1"] == "PWL(0.000000e+00 0 1.000000e-09 0 1.060000e-09 1.8)"
    assert src["dsel1_1"] == "PWL(0.000000e+00 0 2.000000e-09 0 2.060000e-09 1.8)"
    assert src["dcap_4"] == "PWL(0.000000e+00 0 2.000000e-09 0 2.060000e-09 1.8)"
    assert src["dsel2_7"] == "DC 0"
    assert "Bdsel2_7_drv dsel2_7_drv dsel2_7 I = " in text
    with pytest.raises(ValueError):
        pd.control_sources([(0.0, 0, 0), (1e-9, 1, 0), (1.1e-9, 2, 0)], drv)


def test_pulse_pwl_places_the_50_percent_points():
    txt = pd.pulse_pwl([1e-9, 3e-9], 0.5e-9, 1.8)
    v = [float(a) for a in txt.split()]
    t, y = np.array(v[0::2]), np.array(v[1::2])
    assert np.allclose(measure.crossings(t, y, 0.9, "rise"), [1e-9, 3e-9])
    assert np.allclose(measure.crossings(t, y, 0.9, "fall"), [1.5e-9, 3.5e-9])
    with pytest.raises(ValueError):
        pd.pulse_pwl([1e-9, 1.4e-9], 0.5e-9, 1.8)


def test_tap_node_names_follow_the_leaf():
    assert pd.tap_node(0) == "x1.xr0.n0"
    assert pd.tap_node(7) == "x1.e0"
    assert pd.tap_node(71) == "x1.e8"
    assert pd.tap_node(66) == "x1.xr8.n2"


# ---- arrivals, passages ----------------------------------------------------------------------------

def test_edge_arrivals_pair_crossings_with_edges_in_order():
    d = pd.edge_arrivals([1.0, 2.0, 3.0], [1.3, 2.31, 3.29])
    assert np.allclose(d, [0.3, 0.31, 0.29])
    with pytest.raises(SimError):
        pd.edge_arrivals([1.0, 2.0, 3.0], [1.3, 2.3])          # a lost edge
    with pytest.raises(SimError):
        pd.edge_arrivals([1.0, 2.0], [0.9, 2.3])               # before its edge


def test_clean_passages_drop_the_crossings_made_by_select_changes():
    c = load("dtc_passages.json")
    got = pd.clean_passages(c["src"], c["dst"], c["changes"], c["lo"], c["hi"], c["margin"],
                            c["settle"])
    assert np.allclose(np.array(got), np.array(c["kept"]))


def test_stable_and_settled():
    assert pd.stable([3.0], 3.2, 3.3, 0.03, 0.13)
    assert not pd.stable([3.0], 3.1, 3.3, 0.03, 0.13)         # change still settling
    assert not pd.stable([3.32], 3.1, 3.3, 0.03, 0.0)         # change just after
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.8, 1.8])
    assert pd.settled(t, v, 2.5, 1.8, 0.036)
    assert not pd.settled(t, v, 1.5, 1.8, 0.036)              # still rising
    assert pd.settled(t, v, 0.01, 0.0, 0.036)


def test_column_sequence_steps_by_one_and_ends_on_every_column():
    for n in (8, 12, 20, 31):
        c = pd.column_sequence(n)
        assert len(c) == n and c[-8:] == list(range(8))
        assert all(abs(b - a) == 1 for a, b in zip(c, c[1:]))


def test_select_at_reads_the_code_in_force():
    ch = [(0.0, 9, 16), (1e-9, 20, 16), (2e-9, 71, 16)]
    assert pd.select_at(ch, 0.5e-9) == (1, 1, 16)
    assert pd.select_at(ch, 1.5e-9) == (2, 4, 16)
    assert pd.select_at(ch, 5e-9) == (8, 7, 16)


# ---- composition, INL, span ratio -------------------------------------------------------------------

def test_compose_delays_adds_the_measured_terms():
    c = load("dtc_compose.json")
    d = pd.compose_delays(c["arrival"], c["fine"], c["l1"], c["l2"])
    assert d.shape == (72, 32)
    for key, val in c["expect"].items():
        t, f = (int(x) for x in key.split(","))
        assert d[t, f] == pytest.approx(val, abs=1e-9)
    bad = list(c["l1"])
    bad[5] = float("nan")
    with pytest.raises(ValueError):
        pd.compose_delays(c["arrival"], c["fine"], bad, c["l2"])
    with pytest.raises(ValueError):
        pd.compose_delays(c["arrival"][:71], c["fine"], c["l1"], c["l2"])


def test_sawtooth_table_gives_its_span_ratio_and_inl():
    c = load("dtc_table_sawtooth.json")
    d = np.array(c["delays_ps"])
    r = pd.span_ratios(d)
    assert r.shape == (71,)
    assert np.allclose(r, c["span_ratio"])
    assert pd.worst_ratio(r) == pytest.approx(c["span_ratio"])
    inl = measure.inl_best_fit(np.arange(d.size), d.reshape(-1))
    assert inl.peak == pytest.approx(c["inl_peak_ps"], rel=1e-9)
    assert inl.gain == pytest.approx(c["gain_ps"], rel=1e-9)


def test_worst_ratio_picks_the_one_farthest_from_one():
    assert pd.worst_ratio([1.02, 0.97, 1.01]) == pytest.approx(0.97)
    assert pd.worst_ratio([1.06, 0.97]) == pytest.approx(1.06)
    with pytest.raises(ValueError):
        pd.worst_ratio([])


def test_span_ratios_refuse_a_non_increasing_tap():
    d = np.tile(np.arange(32.0), (3, 1))
    d[1] += 100.0
    d[2] += 100.0                                              # tap 1 -> 2 does not move
    with pytest.raises(ValueError):
        pd.span_ratios(d)


# ---- extra edges, power ------------------------------------------------------------------------------

def test_count_in_windows():
    c = load("dtc_windows.json")
    counts = pd.count_in_windows(c["edges"], c["windows"])
    assert counts == c["counts"]
    assert sum(max(n - 1, 0) for n in counts[:3]) == c["extra"]


def test_pulse_energy_and_power_of_a_known_current():
    c = load("dtc_supply.json")
    e, p = pd.pulse_energy_power(np.array(c["t"]), np.array(c["i"]), c["vdd"], tuple(c["quiet"]),
                                 tuple(c["busy"]), c["period"], c["pulses"])
    assert e == pytest.approx(c["energy"], rel=1e-3)
    assert p == pytest.approx(c["power"], rel=1e-3)
    with pytest.raises(ValueError):
        pd.pulse_energy_power(np.array(c["t"]), np.array(c["i"]), c["vdd"], tuple(c["quiet"]),
                              tuple(c["busy"]), c["period"], 0)


# ---- the plans keep their own rules ---------------------------------------------------------------

@pytest.mark.parametrize("tap", [54e-12, 72e-12, 98e-12])
def test_scan_plan_holds_the_selects_while_clean_pulses_cross_and_covers_every_path(tap):
    front = 1.9 * tap
    p = pd.scan_plan(tap, front)
    times = [c[0] for c in p["changes"]]
    assert times[0] == 0.0 and all(b > a for a, b in zip(times, times[1:]))
    # no select change until n_clean pulses have crossed tap 71
    assert times[1] >= p["rises"][p["n_clean"] - 1] + front + 72 * tap
    sel = [pd.select_at(p["changes"], t + 1e-12)[:2] for t in times]
    assert sorted({r for r, _ in sel}) == list(range(9))
    assert sorted({c for _, c in sel}) == list(range(8))
    assert all(abs(b[1] - a[1]) == 1 for a, b in zip(sel, sel[1:]))
    # an interval holds a pulse period, the selects' settling and a tap -> out path
    assert min(b - a for a, b in zip(times[1:], times[2:])) >= p["per"] + p["settle"]
    assert p["rises"][-1] < p["end"] <= p["tstop"]


def test_edges_plan_steps_a_quiet_line_then_chains_early_changes():
    lsb, tap, front, path = 2.25e-12, 72e-12, 0.134e-9, 0.36e-9
    p = pd.edges_plan(lsb, tap, front, path)
    times = [c[0] for c in p["changes"]]
    assert all(b - a >= 2 * pd.TR for a, b in zip(times, times[1:]))
    # the product's changes come with the line quiet, before the one input edge
    t_in = p["t_in"]
    assert p["rises"] == [t_in]
    prod = [c for c in p["changes"][1:] if c[0] < t_in]
    assert len(prod) == len(p["prod_codes"]) == 7
    assert all(p["prod_window"][0] < c[0] < p["prod_window"][1] < t_in for c in prod)
    # product codes stay within one ring period (2.5 ns) of code 0
    assert max(p["prod_codes"]) * lsb <= 2.6e-9
    # the chain: each step 0.08 ns after the selected code's edge came out, by the asked size
    steps = [e for e in p["events"] if e[0] == "step"]
    assert [round((n - o) * lsb * 1e9, 2) for _, _, o, n in steps] == [1.2, 0.6, 0.3]
    for _, tau, old, _ in steps:
        assert tau == pytest.approx(front + old * lsb + path + 0.08e-9)
    assert [n for _, _, _, n in steps[:-1]] == [o for _, _, o, _ in steps[1:]]
    # the row step: row r tap 7 fine 31 to row r + 1 tap 0 fine 0, both behind the edge
    kind, tau, old, new = p["events"][-1]
    (t_old, f_old), (t_new, f_new) = pd.split(old), pd.split(new)
    assert kind == "row" and f_old == 31 and f_new == 0
    assert t_old % 8 == 7 and t_new == t_old + 1
    assert front + t_new * tap < tau
    # the windows follow each other from the input edge to the end
    w = p["windows"]
    assert w[0][0] < t_in and w[-1][1] == p["tstop"]
    assert all(a[1] == b[0] for a, b in zip(w, w[1:]))


def test_edge_counts_count_extra_edges_per_part():
    plan = {"prod_window": (0.0, 4.0), "windows": [(4.0, 5.0), (5.0, 6.0), (6.0, 7.0)]}
    got = pd.edge_counts([1.0, 4.5, 5.5, 5.6, 8.0], plan)
    assert got == {"extra": 1, "extra_early": 2, "early_counts": [1, 2, 0]}
    with pytest.raises(SimError):                              # the input edge never came out
        pd.edge_counts([1.0, 5.5], plan)


# ---- supply, loads, drive ------------------------------------------------------------------------

def test_supply_plan_steps_to_the_span_tap_ahead_of_the_edge():
    p = pd.supply_plan(76e-12, 0.2e-9, 0.28e-9)
    assert p["tap"] == 28                                      # 2.1333 ns / 76 ps = 28.07
    assert p["changes"] == [(0.0, 0, 0), (pytest.approx(0.88e-9), 28, 0)]
    assert p["width"] == pytest.approx(1 / 468.75e6)
    assert p["tstop"] > 0.3e-9 + 0.2e-9 + 28 * 76e-12 + 0.28e-9
    with pytest.raises(ValueError):                            # the edge would arrive first
        pd.supply_plan(76e-12, 0.2e-9, 2.0e-9)


def test_span_of_exits_needs_exactly_two_edges():
    assert pd.span_of_exits([0.1e-9, 0.85e-9, 3.0e-9], 0.3e-9) == pytest.approx(2.15e-9)
    with pytest.raises(SimError):
        pd.span_of_exits([0.85e-9, 3.0e-9, 3.5e-9], 0.3e-9)


def _devices(text):
    """Name -> (model, w, l) of the MOS lines of a netlist."""
    out = {}
    for line in text.splitlines():
        f = line.split()
        if f and f[0].startswith("X") and len(f) > 5 and "fet_01v8" in f[5]:
            kv = dict(x.split("=") for x in f[6:] if "=" in x)
            out[f[0]] = (f[5], kv.get("w"), kv.get("l"), f[1:5])
    return out


def test_ck_load_copies_the_detector_ck_input():
    leaf = _devices((ROOT / "spice" / "bbpd.sp").read_text())
    deck = _devices(pd.ck_load("x"))
    assert set(deck) == {name for name, *_ in pd.CK_INPUT}
    for name, (model, w, l, pins) in deck.items():
        assert (model, float(w), float(l)) == (leaf[name][0], float(leaf[name][1]),
                                               float(leaf[name][2]))
        # ck becomes the converter's out; arm is held high
        lpins = ["x" if p == "ck" else p for p in leaf[name][3]]
        assert (pins[1] == "x") == (lpins[1] == "x")
        if leaf[name][3][1] == "arm":
            assert pins[1] == "vpd"
    assert "Cr_ck x 0 3f" in pd.ck_load("x")


def test_divider_stage_sizes_follow_the_divider_leaf():
    leaf = (ROOT / "spice" / "mmd.sp").read_text()
    for inst, (wn, wp) in (("Xbo1", pd.MMD_BO1), ("Xbo2", pd.MMD_BO2)):
        line = next(ln for ln in leaf.splitlines() if ln.startswith(inst + " "))
        kv = dict(x.split("=") for x in line.split() if "=" in x)
        assert (float(kv["wn"]), float(kv["wp"])) == (wn, wp)
    text = pd.input_source("0 0 1n 1.8")
    assert f"w={pd.MMD_BO2[1]:g} " in text and "Cr_fdiv in 0 18f" in text


def test_fine_plan_sets_each_code_after_the_last_pulse():
    rises, order, changes = pd.fine_plan()
    assert len(rises) == 33 and sorted(order[:32]) == list(range(32)) and order[32] == 16
    for (t, tap, f), r, prev, code in zip(changes[1:], rises[1:], rises, order[1:]):
        assert tap == 0 and f == code
        assert t == pytest.approx(r - pd.FINE_SET)
        assert t > prev + pd.FINE_WIDTH + 0.2e-9                # the fine node has fallen


def test_figures_of_the_sawtooth_table():
    c = load("dtc_table_sawtooth.json")
    d = np.array(c["delays_ps"]) * 1e-12
    fig = pd.figures(d, {"power": 0.8e-3})
    # d = 300 + 70 t + 1.1 (70/32) f ps: range 70 * 71 + 1.1 * 70 * 31 / 32, tap 70 ps
    assert fig["dtc_range_ns"] == pytest.approx((70 * 71 + 1.1 * 70 * 31 / 32) * 1e-3)
    assert fig["dtc_tap_ps"] == pytest.approx(70.0)
    assert fig["dtc_span_ratio"] == pytest.approx(1.1)
    assert fig["dtc_inl_ps"] == pytest.approx(c["inl_peak_ps"], rel=1e-9)
    assert fig["dtc_lsb_ps"] == pytest.approx(c["gain_ps"], rel=1e-9)
    assert fig["dtc_power_mw"] == pytest.approx(0.8)


def test_fine_inl_of_a_line_and_of_a_missing_msb():
    f = 10e-12 + 2.3e-12 * np.arange(32)
    assert pd.fine_inl(f) < 1e-18
    bent = f.copy()
    bent[16:] -= 16 * 2.3e-12            # the MSB's units never switch
    assert pd.fine_inl(bent) * 1e12 > 10
