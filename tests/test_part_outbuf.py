"""Unit tests of the output buffer part's measurements, codes and decks (logara/part_outbuf.py),
on the cases in tests/cases/outbuf_* (written by tests/cases/outbuf_make_cases.py). No ngspice."""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from logara import drive  # noqa: E402
from logara import part_outbuf as po  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
NS, PS = 1e-9, 1e-12
DRV = drive.Driver(cell=drive.CELL, corner="tt", vdd=VDD, load_f=20e-15, r_high=3000.0,
                   r_low=1200.0, edge_rise=150e-12, edge_fall=80e-12, ramp_rise=60e-12,
                   ramp_fall=40e-12)


def wave(name):
    return np.loadtxt(CASES / name, ndmin=2)


# ---- duty and edges -----------------------------------------------------------------------------
def test_duty_of_clock_case():
    d = wave("outbuf_clock_wave.txt")
    assert po.duty_pct(d[:, 0], d[:, 1], VDD, 0.0, 11 * NS) == pytest.approx(55.0, abs=1e-6)
    # a window holding one whole cycle only is refused
    with pytest.raises(ValueError, match="whole cycles"):
        po.duty_pct(d[:, 0], d[:, 1], VDD, 0.5 * NS, 3.0 * NS)


def test_worst_edge_of_clock_case():
    d = wave("outbuf_clock_wave.txt")
    assert po.worst_edge_ps(d[:, 0], d[:, 1], VDD, 0.0, 11 * NS) == pytest.approx(100.0, abs=0.01)
    # window with rising edges only: the falling edge is missing, so it cannot be measured
    with pytest.raises(ValueError):
        po.worst_edge_ps(d[:, 0], d[:, 1], VDD, 0.9 * NS, 1.3 * NS)


# ---- runts --------------------------------------------------------------------------------------
def test_runts_clean_gated_clock():
    d = wave("outbuf_runt_wave.txt")
    assert po.count_runts(d[:, 0], d[:, 1], VDD, 1.6 * NS, 0.0, 24 * NS) == 0


def test_runts_planted():
    d = wave("outbuf_runt_wave.txt")
    assert po.count_runts(d[:, 0], d[:, 2], VDD, 1.6 * NS, 0.0, 24 * NS) == 4
    # each planted runt alone
    for a, b in ((7, 9), (12.5, 14.2), (14.6, 15.8), (17.5, 18.9)):
        assert po.count_runts(d[:, 0], d[:, 2], VDD, 1.6 * NS, a * NS, b * NS) == 1, (a, b)


# ---- oe toggles ---------------------------------------------------------------------------------
def test_toggles_cover_sixteen_phases():
    T = 1.6 * NS
    tog = po.toggle_times(7.0 * NS, T)
    assert tog.size == po.N_TOGGLES
    rises = 0.1 * NS + T * np.arange(200)
    ph = po.toggle_phases(tog, rises, T)
    # 7.0 ns is 6.9 ns = 4.3125 periods after the first edge: phase 0.3125, then + k/16
    want = (0.3125 + np.arange(16) / 16) % 1.0
    assert ph == pytest.approx(want, abs=1e-9)
    assert np.unique(np.floor(ph * 16 + 1e-6)).size == 16
    with pytest.raises(ValueError, match="no ring edge"):
        po.toggle_phases([0.05 * NS], rises, T)


def test_input_cap_from_charge():
    d = wave("outbuf_cin_wave.txt")
    assert po.input_cap_ff(d[:, 0], d[:, 1], VDD, 0.9 * NS, 1.3 * NS) == pytest.approx(2.5, rel=0.02)
    assert po.input_cap_ff(d[:, 0], d[:, 1], VDD, 2.9 * NS, 3.3 * NS) == pytest.approx(2.5, rel=0.02)


# ---- codes --------------------------------------------------------------------------------------
def test_choose_code_from_band_table():
    d = json.loads((CASES / "outbuf_band_table.json").read_text())
    p, tmin = d["_dco_band_period_ns"], d["t_min_ns"]
    band, code, est = po.choose_code(p, tmin, 600.0)      # 1.6667 ns: band 0, fine trimmed down
    assert band == 0 and code == {"f1": 2, "f2": 14, "f3": 7}
    assert est == pytest.approx(1e3 / 600, abs=1e-9)
    assert po.choose_code(p, tmin, 400.0) == (8, {"f1": 2, "f2": 16, "f3": 8}, pytest.approx(2.5))
    band, code, est = po.choose_code(p, tmin, 700.0)      # beyond the fine range: all zero
    assert band == 0 and code == {"f1": 0, "f2": 0, "f3": 0} and est == pytest.approx(1.45)
    band, code, _ = po.choose_code(p, tmin, 300.0)        # 3.333 ns: band 16 and fine up
    assert band == 16 and code == {"f1": 2, "f2": 18, "f3": 9}
    with pytest.raises(ValueError):
        po.choose_code(p[:40], tmin, 600.0)
    with pytest.raises(ValueError):
        po.choose_code(p, 1.8, 600.0)


def test_choose_code_with_fine_steps():
    d = json.loads((CASES / "outbuf_band_table.json").read_text())
    p, tmin = d["_dco_band_period_ns"], d["t_min_ns"]
    steps = {s: d["_dco_fine_ps"][f"{s}_step"] for s in ("f1", "f2", "f3")}
    # 600 MHz: band 0 (1.70 ns), 33.33 ps to remove: F1 -1 (-60), F2 +9 (+27), F3 -3 (-0.39)
    band, code, est = po.choose_code(p, tmin, 600.0, steps)
    assert band == 0 and code == {"f1": 1, "f2": 25, "f3": 5}
    assert est == pytest.approx(1.70 - 0.060 + 0.027 - 0.00039, abs=1e-9)
    assert abs(est - 1e3 / 600) < 0.0001
    # 400 MHz sits on band 8 exactly: mid code
    assert po.choose_code(p, tmin, 400.0, steps)[:2] == (8, {"f1": 2, "f2": 16, "f3": 8})
    # far beyond the fine range: every stage clamps at zero
    assert po.choose_code(p, tmin, 900.0, steps)[1] == {"f1": 0, "f2": 0, "f3": 0}
    with pytest.raises(ValueError):
        po.choose_code(p, tmin, 600.0, {"f1": 60.0, "f2": 0.0, "f3": 0.1})


def _square(t, period, high, t_first, edge=20 * PS, stop=None):
    """A clock of `period` rising at t_first + k*period, high for `high`, with linear edges."""
    v = np.zeros_like(t)
    k = np.floor((t - t_first) / period)
    x = t - t_first - k * period
    up = np.clip(x / edge, 0, 1)
    down = np.clip((x - high) / edge, 0, 1)
    v = VDD * (up - down)
    v[t < t_first] = 0.0
    if stop is not None:
        v[t > stop] = 0.0
    return v


def test_ring_figures_of_two_segments():
    t = np.arange(0, 40 * NS, 2 * PS)
    times = [(0.2 * NS, 10.2 * NS), (12.2 * NS, 30.2 * NS)]
    ring = np.where(t < 11 * NS, _square(t, 1.6 * NS, 0.8 * NS, 0.3 * NS),
                    _square(t, 2.5 * NS, 1.25 * NS, 12.3 * NS))
    out = np.where(t < 11 * NS, _square(t, 1.6 * NS, 0.88 * NS, 0.35 * NS),
                   _square(t, 2.5 * NS, 1.125 * NS, 12.35 * NS))
    i = np.full_like(t, 1e-3)
    f = po.ring_figures(t, ring, out, i, times, VDD)
    assert f["duty_0"] == pytest.approx(55.0, abs=0.05)
    assert f["duty_1"] == pytest.approx(45.0, abs=0.05)
    assert f["ring_duty_0"] == pytest.approx(50.0, abs=0.05)
    assert f["period_0"] == pytest.approx(1.6 * NS, rel=1e-6)
    assert f["period_1"] == pytest.approx(2.5 * NS, rel=1e-6)
    assert f["power_mw"] == pytest.approx(1.8, rel=1e-6)
    assert f["edge_ps"] == pytest.approx(16.0, abs=0.1)     # 10-90 % of a 20 ps ramp
    with pytest.raises(ValueError, match="fewer than 2"):
        po.ring_figures(t, ring, out, i, [(0.2 * NS, 1.0 * NS)], VDD)


def _gated(t, period, oe_edges, t_first):
    """in: a 50 % clock; oe: toggling at oe_edges (high at start); out: in gated by oe taken at
    the next rising edge of in (so out never shows a runt)."""
    v_in = _square(t, period, period / 2, t_first)
    v_oe = np.full_like(t, VDD)
    level = VDD
    for x in oe_edges:
        level = VDD - level
        v_oe[t >= x] = level
    rises = t_first + period * np.arange(int((t[-1] - t_first) / period) + 1)
    gate = np.zeros_like(t)
    for r in rises:
        on = np.interp(r - 1 * PS, t, v_oe) > VDD / 2
        gate[(t >= r - period / 4) & (t < r + 3 * period / 4)] = 1.0 if on else 0.0
    return v_in, v_oe, v_in * gate


def test_gate_figures_clean_gate():
    T = 1.6 * NS
    tog = po.toggle_times(0.1 * NS + 4.3 * T, T)
    t = np.arange(0, tog[-1] + 6 * T, 2 * PS)
    v_in, v_oe, v_out = _gated(t, T, tog, 0.1 * NS)
    i_in = np.zeros_like(t)
    r0 = 0.1 * NS + 2 * T + 10 * PS            # first input crossing after two periods
    sel = (t > r0 - 10 * PS) & (t < r0 + 10 * PS)
    i_in[sel] = 2.5e-15 * VDD / (20 * PS)      # 2.5 fF charged over that edge
    f = po.gate_figures(t, v_in, v_out, v_oe, i_in, T, tog[0], VDD)
    assert f["outbuf_runts"] == 0
    assert f["outbuf_oe_phases"] == 16
    assert f["outbuf_cin_ff"] == pytest.approx(2.5, rel=0.02)
    # a gate that lets pulses through while oe is low is refused
    with pytest.raises(ValueError, match="while oe was low"):
        po.gate_figures(t, v_in, v_in, v_oe, i_in, T, tog[0], VDD)
    # oe that toggles fewer times than planned is refused
    with pytest.raises(ValueError, match="oe crossed"):
        po.gate_figures(t, v_in, v_out, np.full_like(t, VDD), i_in, T, tog[0], VDD)


# ---- decks --------------------------------------------------------------------------------------
def _pwl(body: str, name: str) -> tuple[np.ndarray, np.ndarray]:
    m = re.search(rf"^V{name}_drv {name}_drv 0 PWL\(([^)]*)\)", body, re.M)
    assert m, f"no PWL source for {name}"
    assert re.search(rf"^B{name}_drv {name}_drv {name} I = ", body, re.M), f"{name} undriven"
    toks = [x for x in m.group(1).split() if x != "+"]
    t = np.array([float(x) for x in toks[0::2]])
    v = np.array([VDD if x == "{vdd}" else float(x) for x in toks[1::2]])
    return t, v


def test_ring_at_holds_one_code_with_the_buffer_written():
    ring = po.ring_at("x", 8, {"f1": 2, "f2": 14, "f3": 7}, 2.5 * NS, po.RING_SIM)
    assert ring.band == 8 and ring.pruned and ring.clock == ("out", "rise")
    assert {(s.f1, s.f2, s.f3) for s in ring.states} == {(2, 14, 7)}
    assert len(ring.states) >= po.SKIP_PERIODS + po.DUTY_PERIODS + 2
    assert ring.probes == ["out", "clk_out", "i_buf"]
    assert ring.guard_period == pytest.approx(2.75 * NS)


def test_gate_deck_loads_the_ring_node_as_the_product():
    T = 1.7 * NS
    tog = po.toggle_times(7.0 * NS, T)
    body = po.gate_deck(T, tog, tog[-1] + 6 * T, "g.txt", DRV)
    assert "Xbuf in oe out vbuf 0 outbuf" in body and "Cload out 0 0.5p" in body
    assert "Xmmd ring mmd_rst mmd_p0 mmd_p1 mmd_p2 fdiv clk2 vmmd 0 mmd" in body
    assert "Cr_dco_out ring 0 5f" in body


def test_gate_deck_toggles_oe_at_the_planned_times():
    T = 1.7 * NS
    tog = po.toggle_times(7.0 * NS, T)
    body = po.gate_deck(T, tog, tog[-1] + 6 * T, "g.txt", DRV)
    t, v = _pwl(body, "oe")
    assert v[0] == VDD
    mid = np.flatnonzero(np.diff(np.sign(v - VDD / 2)) != 0)
    cross = t[mid] + (VDD / 2 - v[mid]) * (t[mid + 1] - t[mid]) / (v[mid + 1] - v[mid])
    assert cross == pytest.approx(tog, abs=1e-15)


# ---- oe and the ring's enable falling -----------------------------------------------------------
def test_together_schedule_falls_at_eighths_of_a_period():
    T = 2.0 * NS
    s = po.together_schedule(T, 0.3 * NS, 8)
    oe_falls = [x for x, level in s.oe_changes if level == 0]
    en_falls = [x for x, level in s.en_changes if level == 0]
    en_rises = [0.3 * NS] + [x for x, level in s.en_changes if level == 1]
    assert oe_falls == en_falls and len(oe_falls) == 8
    # each fall sits 5 + k/8 periods after its start; the next start is 4 ns later
    assert np.array(oe_falls) - np.array(en_rises) == pytest.approx(
        (5 + np.arange(8) / 8) * T, abs=1e-18)
    assert s.ends == pytest.approx(list(np.array(oe_falls) + 4 * NS), abs=1e-18)
    assert en_rises[1:] == pytest.approx(s.ends[:-1], abs=1e-18)
    assert s.end_at == s.ends[-1]
    # oe rises two periods after each start
    oe_rises = [x for x, level in s.oe_changes if level == 1]
    assert np.array(oe_rises) - np.array(en_rises) == pytest.approx(2 * T, abs=1e-18)


def test_order_schedule_stops_two_reference_cycles_after_oe():
    T = 2.0 * NS
    s = po.order_schedule(T, 0.3 * NS, 4)
    falls = np.array([x for x, level in s.oe_changes if level == 0])
    rises = np.array([x for x, level in s.oe_changes if level == 1])
    assert falls == pytest.approx(0.3 * NS + (5 + 6.25 * np.arange(4)) * T, abs=1e-18)
    assert rises == pytest.approx(falls[:3] + 2 * T, abs=1e-18)
    assert s.en_changes == [(pytest.approx(falls[-1] + 40 * NS, abs=1e-18), 0)]
    assert s.ends == pytest.approx(list(rises) + [falls[-1] + 44 * NS], abs=1e-18)
    assert s.end_at == s.ends[-1]


def _ramps(t, changes, initial, edge=20 * PS):
    """A logic level with linear edges of `edge` centred on each change time."""
    v = np.full_like(t, VDD * initial)
    level = initial
    for x, new in changes:
        step = np.clip((t - x + edge / 2) / edge, 0, 1)
        v = v + VDD * (new - level) * step
        level = new
    return v


def _trap(t, a, b, edge=20 * PS):
    """A pulse of VDD from a to b at mid-rail, linear edges of `edge`."""
    return VDD * np.interp(t, [a - edge / 2, a + edge / 2, b - edge / 2, b + edge / 2],
                           [0, 1, 1, 0], left=0, right=0)


def _stop_case():
    """Two segments of a 2 ns ring (rises 10 ps after 2 + 2k ns, then 15 + 2k ns) that parks
    high 0.5 ns after a rise once its enable falls; oe falls at 10.3 ns (phase 0.145) and 21.6 ns
    (phase 0.295), the enable 10 ps later; segments end at 14 ns and 26 ns.
    clean: the output follows the ring and ends with one fall after each oe fall, then low.
    faulty: the output is the ring itself (high once parked) with a 0.3 ns low glitch from
    21.9 ns: two high ends, one runt, 0 and 2 edges after oe fell."""
    T = 2.0 * NS
    t = np.arange(0, 26 * NS + PS, 2 * PS)
    ring = np.where(t < 14.2 * NS, _square(t, T, T / 2, 2 * NS), _square(t, T, T / 2, 15 * NS))
    ring[((t > 10.5 * NS) & (t < 14.2 * NS)) | (t > 21.5 * NS)] = VDD
    clean = np.where(t < 14.2 * NS, _square(t, T, T / 2, 2.05 * NS),
                     _square(t, T, T / 2, 15.05 * NS))
    clean[((t > 11.1 * NS) & (t < 14.2 * NS)) | (t > 22.1 * NS)] = 0.0
    faulty = ring - np.where(t > 21.5 * NS, _trap(t, 21.9 * NS, 22.2 * NS), 0.0)
    oe = _ramps(t, [(10.3 * NS, 0), (14.5 * NS, 1), (21.6 * NS, 0)], 1)
    en = _ramps(t, [(0.2 * NS, 1), (10.31 * NS, 0), (14.1 * NS, 1), (21.61 * NS, 0)], 0)
    return t, T, ring, clean, faulty, oe, en, [14 * NS, 26 * NS]


def test_stop_segments_of_a_clean_gate():
    t, T, ring, clean, _, oe, en, ends = _stop_case()
    seg = po.stop_segments(t, ring, clean, oe, en, VDD, T, ends)
    assert [s["phase"] for s in seg] == pytest.approx([0.145, 0.295], abs=1e-4)
    assert [s["runts"] for s in seg] == [0, 0]
    assert [s["edges"] for s in seg] == [1, 1]
    assert [s["end_v"] for s in seg] == [0.0, 0.0]
    assert [s["en_after"] for s in seg] == pytest.approx([10 * PS, 10 * PS], abs=0.1 * PS)
    f = po.stop_figures(seg, VDD, 8)
    assert f == {"runts": 0, "end_v": 0.0, "high_ends": 0, "edges": 1, "phases": 2,
                 "en_after": pytest.approx(10 * PS, abs=0.1 * PS)}


def test_stop_segments_of_a_stuck_output_with_a_runt():
    t, T, ring, _, faulty, oe, en, ends = _stop_case()
    seg = po.stop_segments(t, ring, faulty, oe, en, VDD, T, ends)
    assert [s["runts"] for s in seg] == [0, 1]
    assert [s["edges"] for s in seg] == [0, 2]
    assert [s["end_v"] for s in seg] == [VDD, VDD]
    f = po.stop_figures(seg, VDD, 8)
    assert (f["runts"], f["end_v"], f["high_ends"], f["edges"]) == (1, VDD, 2, 2)


def test_stop_segments_refuse_what_cannot_be_read():
    t, T, ring, clean, _, oe, en, ends = _stop_case()
    with pytest.raises(ValueError, match="oe fell 2 times, 3 planned"):
        po.stop_segments(t, ring, clean, oe, en, VDD, T, [14 * NS, 20 * NS, 26 * NS])
    with pytest.raises(ValueError, match="before its last segment"):
        po.stop_segments(t, ring, clean, oe, en, VDD, T, [14 * NS, 27 * NS])
    running = _square(t, T, T / 2, 2 * NS)        # the ring never stops
    with pytest.raises(ValueError, match="still runs"):
        po.stop_segments(t, running, clean, oe, en, VDD, T, ends)
    with pytest.raises(ValueError, match="no output pulse"):
        po.stop_segments(t, ring, np.zeros_like(t), oe, en, VDD, T, ends)
    with pytest.raises(ValueError, match="after its segment's end"):
        po.stop_segments(t, ring, clean, oe, en, VDD, T, [10 * NS, 26 * NS])


def test_stop_figures_read_the_end_only_where_the_enable_fell():
    seg = [{"phase": 0.05, "runts": 0, "edges": 3, "end_v": 1.2, "en_after": None},
           {"phase": 0.30, "runts": 2, "edges": 1, "end_v": 0.1, "en_after": 40 * NS},
           {"phase": 0.55, "runts": 0, "edges": 2, "end_v": 0.0, "en_after": None},
           {"phase": 0.80, "runts": 0, "edges": 2, "end_v": 0.0, "en_after": None}]
    f = po.stop_figures(seg, VDD, 4)
    assert f == {"runts": 2, "end_v": 0.1, "high_ends": 0, "edges": 3, "phases": 4,
                 "en_after": 40 * NS}
    assert po.stop_figures(seg, VDD, 8)["phases"] == 4
    with pytest.raises(ValueError, match="enable fell in no segment"):
        po.stop_figures([seg[0]], VDD, 4)


def test_stop_ring_drives_en_and_oe_as_scheduled():
    T = 2.0 * NS
    s = po.together_schedule(T, 0.3 * NS, 8)
    ring = po.stop_ring("x", s, T)
    assert ring.band == po.STOP_BAND and ring.pruned and ring.whole_loads == ("outbuf",)
    assert ring.en_changes == tuple(s.en_changes) and ring.oe_changes == tuple(s.oe_changes)
    assert ring.end_at == s.end_at
    assert {"out", "clk_out", "oe", "en"} <= set(ring.probes)
