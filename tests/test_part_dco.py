"""Tests of the DCO part's measurements, sequencer and pruned coarse leaf (logara/part_dco.py),
on the cases tests/cases/dco_make_cases.py writes. No ngspice here."""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np
import pytest

from logara import part_dco as pd

from caseio import CASES, make_cases  # noqa: E402

NS, PS = 1e-9, 1e-12
VDD = 1.8


def wave(name):
    return np.loadtxt(CASES / name, ndmin=2)


def sweeps():
    return json.loads((CASES / "dco_sweeps.json").read_text())


def test_cases_are_what_the_generator_makes(tmp_path):
    make_cases("dco_make_cases.py", tmp_path)
    made = sorted(p.name for p in tmp_path.iterdir())
    assert made == sorted(p.name for p in CASES.glob("dco_*") if p.suffix != ".py")
    for name in made:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# ---- the sequencer's count and periods by state -----------------------------------------------
def test_count_reads_state_index():
    d = wave("dco_count_wave.txt")
    got = pd.count_at(d[:, 0], d[:, 2], np.array([0.5, 1.0, 3.1, 4.05, 4.3, 6.6]) * NS)
    assert list(got) == [0, 1, 3, 4, 5, 6]


def test_count_refuses_between_states_and_outside():
    d = wave("dco_count_wave.txt")
    with pytest.raises(ValueError, match="between states"):
        pd.count_at(d[:, 0], d[:, 2], [0.7 * NS])
    with pytest.raises(ValueError, match="outside"):
        pd.count_at(d[:, 0], d[:, 2], [8.0 * NS])


def test_state_periods_groups_and_drops_short_states():
    d = wave("dco_count_wave.txt")
    got = pd.state_periods(d[:, 0], d[:, 1], d[:, 2], VDD)
    assert sorted(got) == [1, 2, 5]
    assert got[1] == pytest.approx([1.0 * NS], abs=0.01 * PS)
    assert got[2] == pytest.approx([1.1 * NS], abs=0.01 * PS)
    assert got[5] == pytest.approx([1.0 * NS, 1.3 * NS], abs=0.01 * PS)


def test_state_periods_needs_two_edges():
    t = np.linspace(0, 1, 11) * NS
    ref = np.where(t < 0.5 * NS, VDD, 0.0)
    with pytest.raises(ValueError, match="2 falling edges"):
        pd.state_periods(t, ref, np.zeros_like(t), VDD)


def test_periods_by_tag_needs_every_read_state():
    d = wave("dco_count_wave.txt")
    states = [pd.State(0, 0, 0, "init"), pd.State(0, 0, 0, "a"), pd.State(0, 0, 0, "b"),
              pd.State(0, 0, 0, "settle"), pd.State(0, 0, 0, "c"), pd.State(0, 0, 0, "d")]
    run = pd.Run(d[:, 0], {"csel": d[:, 1], "seq_count": d[:, 2]}, states[:3], VDD, "case")
    got = pd.periods_by_tag(run)
    assert got["a"] == pytest.approx([1.0 * NS]) and got["b"] == pytest.approx([1.1 * NS])
    run.states = states
    with pytest.raises(ValueError, match="state 4"):
        pd.periods_by_tag(run)


# ---- cell delays, period, skews ----------------------------------------------------------------
def test_cell_delays_take_clean_edges():
    d = wave("dco_taps.txt")
    taps = [d[:, k] for k in range(1, 5)]
    fall, rise = pd.cell_delays(d[:, 0], taps, VDD, 0.5 * NS, clean_from=2)
    assert fall == pytest.approx(np.array([50, 60, 50]) * PS, abs=0.01 * PS)
    assert rise == pytest.approx(np.array([60, 60, 50]) * PS, abs=0.01 * PS)
    fall1, _ = pd.cell_delays(d[:, 0], taps, VDD, 0.5 * NS, clean_from=1)
    assert fall1 == pytest.approx(np.array([50, 50, 50]) * PS, abs=0.01 * PS)


def test_cell_delays_missing_edge_raises():
    d = wave("dco_taps.txt")
    taps = [d[:, k] for k in range(1, 5)]
    no_second = [np.where(d[:, 0] < 2.5 * NS, w, VDD) for w in taps]
    with pytest.raises(ValueError, match="second falling edge"):
        pd.cell_delays(d[:, 0], no_second, VDD, 0.5 * NS)
    with pytest.raises(ValueError, match="clean_from"):
        pd.cell_delays(d[:, 0], taps, VDD, 0.5 * NS, clean_from=4)


def test_ring_period_first_two_falls():
    d = wave("dco_taps.txt")
    assert pd.ring_period(d[:, 0], d[:, 3], VDD, 0.5 * NS) == pytest.approx(1.98 * NS)
    with pytest.raises(ValueError, match="2 falling edges"):
        pd.ring_period(d[:, 0], d[:, 3], VDD, 2.5 * NS)


def test_edge_skews_plain_and_inverted():
    d = wave("dco_taps.txt")
    t, a, b = d[:, 0], d[:, 1], d[:, 2]
    r, f = pd.edge_skews(t, a, b, VDD, 0.5 * NS)
    assert (r, f) == (pytest.approx(60 * PS, abs=0.01 * PS), pytest.approx(80 * PS, abs=0.01 * PS))
    r, f = pd.edge_skews(t, a, VDD - b, VDD, 0.5 * NS, invert=True)
    assert (r, f) == (pytest.approx(60 * PS, abs=0.01 * PS), pytest.approx(80 * PS, abs=0.01 * PS))
    with pytest.raises(ValueError):
        pd.edge_skews(t, a, b, VDD, 3.5 * NS)


# ---- band tables ---------------------------------------------------------------------------------
def test_band_table_from_band0_and_band47():
    cells = np.full(47, 100 * PS)
    cells[3] = 110 * PS
    p = pd.band_table(1000 * PS, cells, 5800 * PS)
    assert p.size == 48
    assert p[:6] == pytest.approx(np.array([1000, 1100, 1200, 1300, 1410, 1510]) * PS)
    assert p[46] == pytest.approx(5610 * PS) and p[47] == pytest.approx(5800 * PS)
    with pytest.raises(ValueError):
        pd.band_table(1000 * PS, cells[:10], 5800 * PS)


def test_band_estimate_below_and_above():
    p = pd.band_estimate(1400 * PS, np.array([90, 100, 110, 100]) * PS, 4)
    assert p.size == 48
    assert p[:7] == pytest.approx(np.array([1000, 1090, 1190, 1300, 1400, 1500, 1600]) * PS)
    with pytest.raises(ValueError):
        pd.band_estimate(1400 * PS, np.array([90, 100]) * PS, 4)


def test_nearest_band_and_its_check():
    p = np.array([1.0, 1.5, 2.1, 2.2, 2.8]) * NS
    assert pd.nearest_band(p, 468.75e6) == 2      # 2.1333 ns
    assert pd.nearest_band(p, 1e9) == 0
    assert pd.nearer_neighbour(2.1 * NS, 2.0 * NS, 2.25 * NS, 468.75e6) == 0
    assert pd.nearer_neighbour(2.1 * NS, None, 2.25 * NS, 468.75e6) == 0
    assert pd.nearer_neighbour(2.1 * NS, 2.0 * NS, 2.15 * NS, 468.75e6) == 1
    assert pd.nearer_neighbour(2.2 * NS, 2.12 * NS, 2.3 * NS, 468.75e6) == -1


# ---- stages ------------------------------------------------------------------------------------
def test_margin_pct():
    assert pd.margin_pct(250 * PS, 200 * PS) == pytest.approx(25.0)
    with pytest.raises(ValueError):
        pd.margin_pct(250 * PS, 0.0)


def test_stage_sweep():
    st = pd.stage_sweep(np.array([0.0, 1.0, 3.0, 3.5, 5.0]) * PS)
    assert st.range == pytest.approx(5 * PS)
    assert st.largest_step == pytest.approx(2 * PS)
    assert st.mean_step == pytest.approx(1.25 * PS)


def test_sweep_means_each_code():
    tags = {"f1:0": [1.0, 3.0], "f1:1": [4.0], "f1:2": [5.0], "f1:3": [6.0], "f1:4": [8.0]}
    assert list(pd.sweep(tags, "f1")) == [2.0, 4.0, 5.0, 6.0, 8.0]
    assert list(pd.sweep(tags, "f1", (1, 2))) == [4.0, 5.0]
    with pytest.raises(KeyError):
        pd.sweep(tags, "f2")


def test_tracking_map_and_backstep():
    c = sweeps()
    m = pd.tracking_map(c["p2"], c["p3"], c["k23"])
    assert m == pytest.approx(c["expected_map"])
    assert pd.largest_backstep(m) == pytest.approx(c["expected_backstep"])
    with pytest.raises(ValueError, match="K23"):
        pd.tracking_map(c["p2"], c["p3"], 5)


def test_largest_backstep_monotonic_is_zero():
    assert pd.largest_backstep([1.0, 2.0, 2.0, 3.5]) == 0.0


@pytest.mark.parametrize("case", ["memoryless", "floating"])
def test_settle_error_second_period(case):
    c = sweeps()[case]
    got = pd.settle_error(np.array(c["after"]) * PS, np.array(c["settled"]) * PS)
    assert got == pytest.approx(c["expected"] * PS, abs=1e-4 * PS)


def test_settle_error_needs_two_periods_and_a_reference():
    with pytest.raises(ValueError, match="2 periods"):
        pd.settle_error([1.0 * NS], [1.0 * NS])
    with pytest.raises(ValueError, match="settled"):
        pd.settle_error([1.0 * NS, 1.0 * NS], [])


def test_ppm_per_mv():
    # 2000 ps to 1998 ps over 10 mV: -1000 ppm over 10 mV
    assert pd.ppm_per_mv(2000 * PS, 1998 * PS, 0.01) == pytest.approx(-100.0)
    with pytest.raises(ValueError):
        pd.ppm_per_mv(2000 * PS, 1998 * PS, 0.0)


# ---- codes and sequences -------------------------------------------------------------------------
def test_band_levels():
    lv = pd.band_levels(19)                      # group 2, index 3
    assert [lv[f"cdis_{i}"] for i in (18, 19, 46)] == [0, 1, 1]
    assert sum(lv[f"cdis_{i}"] for i in range(47)) == 47 - 19
    assert [k for k in lv if k.startswith("s1_") and lv[k]] == ["s1_3"]
    assert [k for k in lv if k.startswith("s2_") and lv[k]] == ["s2_2"]
    assert sum(pd.band_levels(47)[f"cdis_{i}"] for i in range(47)) == 0
    with pytest.raises(ValueError):
        pd.band_levels(48)


def test_state_bits_thermometer():
    b = pd.State(1, 3, 16).bits()
    assert b[:4] == [1, 0, 0, 0]
    assert b[4:36] == [1] * 3 + [0] * 29
    assert b[36:] == [1] * 16
    with pytest.raises(ValueError):
        pd.State(5, 0, 0).bits()


def test_sequence_settles_after_many_units():
    reads = [("a", (2, 16, 8)), ("b", (2, 17, 8)), ("c", (2, 32, 8)), ("d", (2, 16, 8))]
    start = ["init"] * pd.START_PERIODS
    tags = [s.tag for s in pd.sequence(reads)]
    assert tags == start + ["a", "b", "settle", "c", "settle", "d", "pad", "done"]
    tags = [s.tag for s in pd.sequence(reads, no_settle=("d",))]
    assert tags == start + ["a", "b", "settle", "c", "d", "pad", "done"]
    with pytest.raises(ValueError):
        pd.sequence([])


def test_sequences_of_the_parts():
    low = [s.tag for s in pd.sequence(pd.f2_reads(range(17)))]
    assert low == ["init"] * pd.START_PERIODS + [f"f2:{n}" for n in range(17)] + ["pad", "done"]
    ring = pd.sequence(pd.f1_reads())
    assert [s.tag for s in ring if s.tag.startswith("f1:")] == [f"f1:{n}" for n in range(5)]
    assert all((s.f2, s.f3) == (16, 8) for s in ring if s.tag.startswith("f1:"))
    settle = pd.sequence(pd.settle_reads(), no_settle=("off:1",))
    tags = [s.tag for s in settle]
    i = tags.index("f2:32")
    assert tags[i - 1] == "settle" and tags[i + 1:i + 4] == ["off:1", "off:2", "off:3"]
    assert all(s.code() == (2, 16, 8) for s in settle[i + 1:i + 4])
    assert tags[tags.index("mid") - 1] == "f1:1"
    assert [t for t in tags if t.startswith("f3:")] == [f"f3:{n}" for n in range(17)]


def test_level_pwl_corners_only():
    text = pd.level_pwl([0, 1, 1, 0, 0, 1, 0], "x")
    assert text == "pwl(v(x), -1000, 0, 0, 0, 1, 0, 3, 2, 5, 2, 6, 3, 7, 3, 1008, 3)"


def test_sequencer_sources_follow_the_states():
    states = [pd.State(0, 0, 0, "init"), pd.State(1, 0, 0, "a"), pd.State(0, 0, 0, "b")]
    lines = pd.sequencer_lines(states, "out", "rise", VDD, 100 * PS, 50 * PS, 0.25 * NS)
    src = {ln.split()[0]: ln for ln in lines if ln.startswith("Bf")}
    assert len(src) == 52
    assert "pwl(v(seq_r), -1000, 0, 0, 0, 1, 1, 2, 1, 1003, 1)" in src["Bf1_0_src"]
    assert "pwl(v(seq_f), -1000, 0, 0, 0, 1, 0, 2, 1, 1003, 1)" in src["Bf1_0_src"]
    assert src["Bf2_0_src"].endswith("V = 1.8*(0)")
    assert any("0.01*tanh" in ln for ln in lines) and any("0.02*tanh" in ln for ln in lines)
    assert any(ln.startswith("Vseq_on seq_on 0 PWL(0 0 2.5000e-10 0") for ln in lines)
    with pytest.raises(ValueError):
        pd.sequencer_lines(states, "out", "both", VDD, 100 * PS, 50 * PS, 0.25 * NS)


# ---- the pruned coarse leaf ---------------------------------------------------------------------
def test_element_nodes():
    assert pd.element_nodes("XN1 a b c d nfet w=1 l=0.15") == ["a", "b", "c", "d"]
    assert pd.element_nodes("Xor0 tap_0 cdis_0 tap_1 vdd vss or2") == ["tap_0", "cdis_0", "tap_1",
                                                                       "vdd", "vss"]
    assert pd.element_nodes("Cw a vss 2f") == ["a", "vss"]
    with pytest.raises(ValueError):
        pd.element_nodes("Vx a 0 1")


def test_spice_lines_and_subckt():
    text = "* c\n.subckt s a b\n+ c\nR1 a b 1 $ note\n.ends s\n"
    assert pd.spice_lines(text) == [".subckt s a b c", "R1 a b 1", ".ends s"]
    ports, body = pd.subckt(text, "s")
    assert ports == ["a", "b", "c"] and body == ["R1 a b 1"]
    with pytest.raises(ValueError):
        pd.subckt(text, "t")


def test_pruned_coarse_band0():
    text = (CASES / "dco_coarse_cut.sp").read_text()
    out = pd.pruned_coarse(text, 0, "cut0").splitlines()
    names = [ln.split()[0] for ln in out if not ln.startswith(("*", "."))]
    kept = (["XNAfb", "XNAen", "XPAfb", "Xor0", "XBn0"]
            + [f"XT1{d}{k}" for k in range(8) for d in "np"]
            + ["XGn0", "XT2n0", "XT2n1"] + [f"Xs1b{i}" for i in range(8)]
            + [f"Xs2b{g}" for g in range(6)] + ["Cw_fb", "Cw_tap0"])
    assert sorted(names) == sorted(kept)
    lines = {ln.split()[0]: ln for ln in out}
    assert lines["XT1n3"].startswith("XT1n3 vss s1_3 trunk1_0 vss")
    assert lines["XT2n1"].startswith("XT2n1 vdd s2_1 out vss")
    assert out[1].startswith(".subckt cut0 en fb out cdis_0") and out[-1] == ".ends cut0"


def test_pruned_coarse_refuses_unknown_nodes_and_missing_ones():
    bad = (CASES / "dco_coarse_bad.sp").read_text()
    with pytest.raises(ValueError, match="stray"):
        pd.pruned_coarse(bad, 0, "cut0")
    cut = (CASES / "dco_coarse_cut.sp").read_text()
    with pytest.raises(ValueError, match="lacks"):
        pd.pruned_coarse(cut, 9, "cut9")


def test_live_and_held_nodes():
    live = pd.live_nodes(9)                       # group 1, index 1
    assert {"tap_9", "tb_9", "trunk1_1", "g_1", "out"} <= live
    assert "tap_10" not in live and "g_2" not in live
    held = pd.held_nodes(9)
    assert held["tb_10"] == "vss" and held["g_2"] == "vdd" and "tb_9" not in held


# ---- the loads' input stages -------------------------------------------------------------------
LEAF = """* a load
.subckt load in en q vdd vss
Xi1 in a vdd vss inv wn=0.42 wp=0.84
Xi2 a b vdd vss inv wn=1.26 wp=2.52
Xf b en q vdd vss flop
Cw_b b vss 2f
.ends load
"""


def test_input_stage_keeps_two_inverters_and_loads_their_output():
    st = pd.InputStage("load", ("Xi1", "Xi2"), "b", 12e-15, "gates")
    text = pd.input_stage(LEAF, st, "load_input")
    ports, body = pd.subckt(text, "load_input")
    assert ports == ["in", "en", "q", "vdd", "vss"]
    assert [line.split()[0] for line in body] == ["Xi1", "Xi2", "Cin_b"]
    assert body[-1].startswith("Cin_b b vss 12f")


def test_input_stage_fails_on_a_changed_leaf():
    with pytest.raises(ValueError, match="lacks"):
        pd.input_stage(LEAF, pd.InputStage("load", ("Xi1", "Xi3"), "b", 1e-15, ""), "x")
    with pytest.raises(ValueError, match="drives"):
        pd.input_stage(LEAF, pd.InputStage("load", ("Xi1",), "b", 1e-15, ""), "x")


def test_input_stages_match_the_leaves():
    spice_dir = Path(__file__).resolve().parents[1] / "spice"
    text = "".join((spice_dir / f"{leaf}.sp").read_text() for leaf in pd.INPUT_STAGES)
    for name, st in pd.INPUT_STAGES.items():
        assert pd.input_stage(text, st, f"{name}_input")
