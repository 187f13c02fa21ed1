"""Unit tests of the DCO part's measurements and sequencer (logara/part_dco.py), on the cases in
tests/cases/dco_* (waveforms written by tests/cases/dco_make_cases.py, sweeps by hand). No
ngspice here."""
from __future__ import annotations

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from logara import part_dco as pd  # noqa: E402

CASES = ROOT / "tests" / "cases"
NS, PS = 1e-9, 1e-12
VDD = 1.8


def wave(name):
    return np.loadtxt(CASES / name, ndmin=2)


# ---- sequencer monitor and periods by state ---------------------------------------------------
def test_monitor_reads_state_index():
    d = wave("dco_state_wave.txt")
    t, mon = d[:, 0], [d[:, 2], d[:, 3], d[:, 4]]
    got = pd.monitor_at(t, mon, np.array([0.5, 1.0, 3.1, 4.05, 4.3, 6.6]) * NS, VDD)
    assert list(got) == [0, 1, 3, 4, 5, 6]


def test_monitor_refuses_mid_level_and_outside():
    t = np.array([0.0, 1.0, 2.0]) * NS
    mon = [np.array([0.0, 0.9, 1.8])]
    with pytest.raises(ValueError, match="between levels"):
        pd.monitor_at(t, mon, [1.0 * NS], VDD)
    with pytest.raises(ValueError, match="outside"):
        pd.monitor_at(t, mon, [3.0 * NS], VDD)


def test_state_periods_groups_and_drops_short_states():
    d = wave("dco_state_wave.txt")
    got = pd.state_periods(d[:, 0], d[:, 1], [d[:, 2], d[:, 3], d[:, 4]], VDD)
    assert sorted(got) == [1, 2, 5]
    assert got[1] == pytest.approx([1.0 * NS], abs=0.01 * PS)
    assert got[2] == pytest.approx([1.1 * NS], abs=0.01 * PS)
    assert got[5] == pytest.approx([1.0 * NS, 1.3 * NS], abs=0.01 * PS)


def test_state_periods_needs_two_edges():
    t = np.linspace(0, 1, 11) * NS
    ref = np.where(t < 0.5 * NS, VDD, 0.0)
    with pytest.raises(ValueError, match="2 falling edges"):
        pd.state_periods(t, ref, [np.zeros_like(t)], VDD)


# ---- tap delays -------------------------------------------------------------------------------
def test_tap_delays_after_start():
    d = wave("dco_taps.txt")
    taps = [d[:, k] for k in range(1, 5)]
    fall, rise = pd.tap_delays(d[:, 0], taps, VDD, 0.5 * NS)
    assert fall == pytest.approx(np.array([0, 50, 110, 160]) * PS, abs=0.01 * PS)
    assert rise == pytest.approx(np.array([0, 60, 120, 170]) * PS, abs=0.01 * PS)


def test_tap_delays_missing_edge_raises():
    d = wave("dco_taps.txt")
    taps = [d[:, k] for k in range(1, 5)]
    with pytest.raises(ValueError):
        pd.tap_delays(d[:, 0], taps, VDD, 3.5 * NS)


# ---- band periods, nearest band, margins ------------------------------------------------------
def test_band_periods_from_anchor():
    d_fall = np.array([0, 50, 100, 152]) * PS
    d_rise = np.array([0, 52, 103, 155]) * PS
    p = pd.band_periods(1000 * PS, 2, 1200 * PS, d_fall, d_rise)
    assert p == pytest.approx(np.array([1000, 1099, 1200, 1304]) * PS, abs=1e-3 * PS)
    with pytest.raises(ValueError):
        pd.band_periods(1000 * PS, 0, 1200 * PS, d_fall, d_rise)


def test_nearest_band():
    p = np.array([1.0, 1.5, 2.1, 2.2, 2.8]) * NS
    assert pd.nearest_band(p, 468.75e6) == 2      # 2.1333 ns
    assert pd.nearest_band(p, 1e9) == 0


def test_margin_pct():
    assert pd.margin_pct(250 * PS, 200 * PS) == pytest.approx(25.0)
    with pytest.raises(ValueError):
        pd.margin_pct(250 * PS, 0.0)


def test_stage_sweep():
    st = pd.stage_sweep(np.array([0.0, 1.0, 3.0, 3.5, 5.0]) * PS)
    assert st.range == pytest.approx(5 * PS)
    assert st.largest_step == pytest.approx(2 * PS)
    assert st.mean_step == pytest.approx(1.25 * PS)


# ---- tracking map (design review R6) ----------------------------------------------------------
def test_tracking_map_and_backstep():
    c = json.loads((CASES / "dco_fine_sweeps.json").read_text())
    m = pd.tracking_map(c["p2"], c["p3"], c["k23"])
    assert m == pytest.approx(c["expected_map"])
    assert pd.largest_backstep(m) == pytest.approx(c["expected_backstep"])


def test_tracking_map_k23_beyond_f3():
    c = json.loads((CASES / "dco_fine_sweeps.json").read_text())
    with pytest.raises(ValueError, match="K23"):
        pd.tracking_map(c["p2"], c["p3"], 5)


def test_largest_backstep_monotonic_is_zero():
    assert pd.largest_backstep([1.0, 2.0, 2.0, 3.5]) == 0.0


def test_noise_spread():
    assert pd.noise_spread([[1.0, 1.2], [2.0], [3.0, 3.05, 3.1]]) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        pd.noise_spread([[1.0], [2.0]])


# ---- codes and the sequencer's state file -----------------------------------------------------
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


def test_state_file_text():
    sts = [pd.State(0, 0, 0), pd.State(2, 16, 8), pd.State(4, 32, 16)]
    lines = pd.state_file_text(sts).splitlines()
    assert len(lines) == 6                        # two input values a state
    n_out = 52 + pd.MON_BITS + 1
    for i, line in enumerate(lines):
        head, nxt = line.split(" -> ")
        fields = head.split()
        assert int(fields[0]) == i // 2
        assert len(fields) == 1 + n_out + 1
        assert int(nxt) == min(i // 2 + 1, 2)
    # state 1: monitor = 1, done = 0; state 2: monitor = 2, done = 1
    f1 = lines[2].split()[1:1 + n_out]
    assert f1[52:52 + pd.MON_BITS] == ["1s"] + ["0s"] * (pd.MON_BITS - 1)
    assert f1[-1] == "0s"
    f2 = lines[4].split()[1:1 + n_out]
    assert f2[52:54] == ["0s", "1s"] and f2[-1] == "1s"


def test_sequences_cover_each_stage_once():
    tags = [s.tag for s in pd.sweep_states()]
    for stage, n in pd.F_BITS.items():
        assert [t for t in tags if t.startswith(stage + ":")] == [f"{stage}:{c}" for c in range(n + 1)]
    assert tags[-1] == "done" and tags[-2] == "pad"
    for s in pd.sweep_states():
        if s.tag.startswith("f1:"):
            assert (s.f2, s.f3) == (16, 8)
    rt = [s.tag for s in pd.range_states()]
    assert rt.count("mid") == 2 and rt[-1] == "done"
    rs = pd.range_states()
    for i, s in enumerate(rs):
        if s.tag not in ("init", "settle", "pad", "done") and i > 1:
            assert rs[i - 1].tag == "settle" and rs[i - 1].bits() == s.bits()


def test_edge_skews_plain_and_inverted():
    d = wave("dco_taps.txt")
    t, a, b = d[:, 0], d[:, 1], d[:, 2]
    r, f = pd.edge_skews(t, a, b, VDD, 0.5 * NS)
    assert (r, f) == (pytest.approx(60 * PS, abs=0.01 * PS), pytest.approx(50 * PS, abs=0.01 * PS))
    r, f = pd.edge_skews(t, a, VDD - b, VDD, 0.5 * NS, invert=True)
    assert (r, f) == (pytest.approx(60 * PS, abs=0.01 * PS), pytest.approx(50 * PS, abs=0.01 * PS))
    with pytest.raises(ValueError):
        pd.edge_skews(t, a, b, VDD, 3.5 * NS)


def test_each_sweep_starts_with_an_unread_period():
    sts = pd.sweep_states()
    for stage in ("f1", "f2", "f3"):
        i = [s.tag for s in sts].index(f"{stage}:0")
        assert sts[i - 1].tag == "settle"
        assert (sts[i - 1].f1, sts[i - 1].f2, sts[i - 1].f3) == (sts[i].f1, sts[i].f2, sts[i].f3)


def test_reduced_sequence_for_samples():
    tags = [s.tag for s in pd.sweep_states(f3_every_code=False)]
    assert [t for t in tags if t.startswith("f3:")] == ["f3:0", "f3:8", "f3:16"]
    assert [t for t in tags if t.startswith("f2:")] == [f"f2:{c}" for c in range(33)]


# ---- F2 settling after 16 units switch off (design review R15) --------------------------------
@pytest.mark.parametrize("case", ["memoryless", "floating"])
def test_settle_error_second_period(case):
    c = json.loads((CASES / "dco_f2_settle.json").read_text())[case]
    got = pd.settle_error(np.array(c["after"]) * PS, np.array(c["settled"]) * PS)
    assert got == pytest.approx(c["expected"] * PS, abs=1e-4 * PS)


def test_settle_error_needs_two_periods_and_a_reference():
    with pytest.raises(ValueError, match="2 periods"):
        pd.settle_error([1.0 * NS], [1.0 * NS])
    with pytest.raises(ValueError, match="settled"):
        pd.settle_error([1.0 * NS, 1.0 * NS], [])


def test_sweep_holds_mid_after_f2_top():
    for full in (True, False):
        sts = pd.sweep_states(f3_every_code=full)
        tags = [s.tag for s in sts]
        i = tags.index("f2:32")
        hold = sts[i + 1:i + 1 + pd.F2_OFF_HOLD]
        assert [s.tag for s in hold] == [f"f2off:{k}" for k in range(1, pd.F2_OFF_HOLD + 1)]
        assert all((s.f1, s.f2, s.f3) == (2, 16, 8) for s in hold)
        assert tags[i + 1 + pd.F2_OFF_HOLD:i + 3 + pd.F2_OFF_HOLD] == ["settle", "f3:0"]
        assert len(sts) <= 2 ** pd.MON_BITS


def _read(states):
    return [(s.tag, s.bits()) for s in states if s.tag not in ("init", "pad", "done")]


@pytest.mark.parametrize("full", [True, False])
def test_split_sweep_keeps_every_read_state(full):
    sts = pd.sweep_states(f3_every_code=full)
    head, tail = pd.split_sweep(sts)
    read = _read
    assert read(head) + read(tail) == read(sts)
    for part in (head, tail):
        assert part[0].tag == "init" and [s.tag for s in part[-2:]] == ["pad", "done"]
    assert tail[1].tag == "settle" and tail[2].tag == "f3:0"
    assert [s.tag for s in head].index("f2off:4") == len(head) - 3    # F2's switch-off stays whole
