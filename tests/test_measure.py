"""Tests of logara/measure.py on cases the project makes itself (tests/cases/measure_*.csv, made
analytically by tests/cases/make_measure_cases.py, whose headers hold the expected values), plus
small inline cases that must raise."""
from __future__ import annotations


import numpy as np
import pytest

from logara import measure as m

from caseio import CASES, load, make_cases  # noqa: E402
PS = 1e-12


def test_cases_are_what_the_generator_makes(tmp_path):
    make_cases("make_measure_cases.py", tmp_path)
    made = sorted(p.name for p in tmp_path.iterdir())
    assert made == sorted(p.name for p in CASES.glob("measure_*.csv"))
    for name in made:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# ---- crossings ---------------------------------------------------------------------------------

def test_crossings_sine_rise_fall_both():
    meta, d = load("measure_sine.csv")
    t, v, T, n = d[:, 0], d[:, 1], meta["period"], meta["cycles"]
    rise = m.crossings(t, v, meta["mid"], "rise")
    fall = m.crossings(t, v, meta["mid"], "fall")
    both = m.crossings(t, v, meta["mid"], "both")
    assert rise.size == n and fall.size == n and both.size == 2 * n
    np.testing.assert_allclose(rise, meta["first_rise_mid"] + T * np.arange(n), atol=0.05 * PS)
    np.testing.assert_allclose(fall, meta["first_rise_mid"] + T * (np.arange(n) + 0.5),
                               atol=0.05 * PS)
    assert np.all(np.diff(both) > 0)
    high = m.crossings(t, v, meta["level_high"], "rise")
    np.testing.assert_allclose(high, meta["first_rise_high"] + T * np.arange(n), atol=0.1 * PS)


def test_crossings_interpolate_linearly():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.5, -0.5])
    assert m.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert m.crossings(t, v, 0.25, "fall") == pytest.approx([2.25])
    assert m.crossings(t, v, 2.0, "both").size == 0  # no crossing: empty, figures built on it raise


def test_crossings_hysteresis_ignores_chatter():
    # a slow rise with a 10 mV ripple around the level: 3 plain rising crossings, 1 with hysteresis
    t = np.arange(9.0)
    v = np.array([0.0, 0.4, 0.505, 0.495, 0.505, 0.495, 0.505, 0.8, 1.0])
    assert m.crossings(t, v, 0.5, "rise").size == 3
    r = m.crossings(t, v, 0.5, "rise", hysteresis=0.1)
    assert r.size == 1
    assert r[0] == pytest.approx(5.5)  # the last crossing of the level in the move
    assert m.crossings(t, v, 0.5, "fall", hysteresis=0.1).size == 0


@pytest.mark.parametrize("t, v, kw", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], {}),                      # lengths differ
    ([0.0], [1.0], {}),                                     # one point
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], {}),                 # time runs back
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], {}),              # NaN
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], {"edge": "up"}),     # bad edge name
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], {"hysteresis": -1}),  # negative hysteresis
])
def test_crossings_rejects_bad_input(t, v, kw):
    with pytest.raises(ValueError):
        m.crossings(np.array(t), np.array(v), 0.5, **kw)


# ---- periods and frequency ---------------------------------------------------------------------

def test_periods_and_frequency_sine():
    meta, d = load("measure_sine.csv")
    t, v, T = d[:, 0], d[:, 1], meta["period"]
    p = m.periods(t, v, meta["mid"])
    assert p.size == meta["cycles"] - 1
    np.testing.assert_allclose(p, T, atol=0.1 * PS)
    assert m.mean_period(t, v, meta["mid"]) == pytest.approx(T, abs=0.05 * PS)
    assert m.frequency(t, v, meta["mid"]) == pytest.approx(468.75e6, rel=1e-5)
    # a window keeps only the cycles whose two edges lie inside it
    w = m.periods(t, v, meta["mid"], t0=1.0e-9, t1=7.0e-9)
    assert w.size == 2
    with pytest.raises(ValueError):
        m.mean_period(t, v, meta["mid"], min_cycles=6)


def test_period_helpers_on_edges():
    e = np.array([1.0, 3.0, 5.5, 7.5])
    assert m.periods_from_edges(e) == pytest.approx([2.0, 2.5, 2.0])
    assert m.mean_period_from_edges(e) == pytest.approx(6.5 / 3)
    assert m.mean_period_from_edges(e, t0=2.0, t1=8.0) == pytest.approx(2.25)
    with pytest.raises(ValueError):
        m.periods_from_edges([1.0])
    with pytest.raises(ValueError):
        m.mean_period_from_edges(e, t0=4.0, t1=6.0)     # one edge in the window
    with pytest.raises(ValueError):
        m.mean_period_from_edges(e, t0=6.0, t1=2.0)     # empty window
    with pytest.raises(ValueError):
        m.periods_from_edges([3.0, 1.0])                # not in time order


def test_periods_raise_without_edges():
    t = np.linspace(0, 1e-8, 101)
    with pytest.raises(ValueError):
        m.periods(t, np.full_like(t, 1.8), 0.9)                  # stuck high
    with pytest.raises(ValueError):
        m.frequency(t, np.where(t > 5e-9, 1.8, 0.0), 0.9)        # one edge only


# ---- duty ----------------------------------------------------------------------------------------

def test_duty_sine_at_two_levels():
    meta, d = load("measure_sine.csv")
    t, v = d[:, 0], d[:, 1]
    mid = m.duty(t, v, meta["mid"])
    assert mid.cycles.size == meta["cycles"] - 1
    assert mid.mean == pytest.approx(meta["duty_mid"], abs=1e-4)
    high = m.duty(t, v, meta["level_high"])
    assert high.mean == pytest.approx(meta["duty_high"], abs=1e-4)
    np.testing.assert_allclose(high.cycles, meta["duty_high"], atol=1e-4)


def test_duty_square_per_cycle():
    meta, d = load("measure_square.csv")
    res = m.duty(d[:, 0], d[:, 1], 0.9)
    assert res.cycles.size == meta["cycles"] - 1
    np.testing.assert_allclose(res.cycles, meta["duty_mid"], atol=1e-9)
    assert res.mean == pytest.approx(meta["duty_mid"], abs=1e-9)


def test_duty_raises_on_glitch_and_no_cycle():
    _, d = load("measure_runts.csv")
    with pytest.raises(ValueError, match="runt"):
        m.duty(d[:, 0], d[:, 1], 0.9)
    # without the period check the runts show as stray cycles
    cycles = m.duty(d[:, 0], d[:, 1], 0.9, period_tol=None).cycles
    assert cycles.min() < 0.2 and cycles.size == 9  # 6 clock rises and 4 planted ones
    t = np.linspace(0, 1e-8, 101)
    with pytest.raises(ValueError):
        m.duty(t, np.where(t > 5e-9, 1.8, 0.0), 0.9)


# ---- edge rate -----------------------------------------------------------------------------------

def test_edge_rate_square():
    meta, d = load("measure_square.csv")
    er = m.edge_rate(d[:, 0], d[:, 1], 0.0, 1.8)
    assert er.rises.size == meta["cycles"] and er.falls.size == meta["cycles"]
    assert er.rise == pytest.approx(meta["worst_rise_10_90"], abs=1e-3 * PS)
    assert er.fall == pytest.approx(meta["fall_10_90"], abs=1e-3 * PS)
    assert np.median(er.rises) == pytest.approx(meta["rise_10_90"], abs=1e-3 * PS)
    assert int(np.argmax(er.rises)) == 5


def test_edge_rate_sine():
    # 10-90 % of a full-swing sine: asin(0.8) / (pi f) each way
    meta, d = load("measure_sine.csv")
    er = m.edge_rate(d[:, 0], d[:, 1], 0.0, 1.8)
    expect = np.arcsin(0.8) / np.pi * meta["period"]
    assert er.rise == pytest.approx(expect, abs=0.1 * PS)
    assert er.fall == pytest.approx(expect, abs=0.1 * PS)


def test_edge_rate_raises_without_full_swing():
    t = np.linspace(0, 1e-8, 1001)
    v = 0.9 + 0.6 * np.sin(2 * np.pi * t / 2e-9)  # 0.3 to 1.5 V: never reaches 90 % of 1.8 V
    with pytest.raises(ValueError):
        m.edge_rate(t, v, 0.0, 1.8)
    with pytest.raises(ValueError):
        m.edge_rate(t, v, 1.8, 0.0)


# ---- stage range and steps -----------------------------------------------------------------------

def test_stage_range_step_known_sweep():
    p = np.array([2.00, 2.06, 2.13, 2.12, 2.20, 2.25]) * 1e-9
    s = m.stage_range_step(p)
    assert s.range == pytest.approx(0.25e-9)
    assert s.largest_step == pytest.approx(0.08e-9)
    assert s.mean_step == pytest.approx(0.05e-9)
    assert s.largest_backward == pytest.approx(0.01e-9)
    clean = m.stage_range_step(np.linspace(1e-9, 2e-9, 11))
    assert clean.largest_backward == 0.0
    down = m.stage_range_step(p[::-1], direction=-1)
    assert down.range == pytest.approx(s.range) and down.largest_step == pytest.approx(0.08e-9)


def test_stage_margin():
    assert m.stage_margin(125.0, 100.0) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        m.stage_margin(125.0, 0.0)
    with pytest.raises(ValueError):
        m.stage_margin(np.nan, 10.0)


@pytest.mark.parametrize("p, kw", [
    ([1e-9], {}),                          # one code
    ([2e-9, 1e-9], {}),                    # runs against the expected direction
    ([1e-9, 1e-9], {}),                    # no range at all
    ([1e-9, np.nan, 2e-9], {}),            # an unmeasured code
    ([1e-9, 2e-9], {"direction": 0}),
])
def test_stage_range_step_raises(p, kw):
    with pytest.raises(ValueError):
        m.stage_range_step(p, **kw)


# ---- INL -----------------------------------------------------------------------------------------

def test_inl_best_fit_known_curve():
    meta, d = load("measure_inl.csv")
    res = m.inl_best_fit(d[:, 0], d[:, 1])
    assert res.gain == pytest.approx(meta["gain"], rel=1e-6)
    assert res.offset == pytest.approx(meta["offset"], abs=1e-3 * PS)
    assert res.peak == pytest.approx(meta["peak_inl"], abs=1e-3 * PS)
    np.testing.assert_allclose(res.inl, d[:, 2], atol=1e-3 * PS)


def test_inl_straight_line_is_zero_and_raises_on_too_little():
    c = np.arange(10.0)
    assert m.inl_best_fit(c, 3e-12 * c + 1e-9).peak < 1e-20
    with pytest.raises(ValueError):
        m.inl_best_fit([0, 1], [0.0, 1e-12])                  # two codes fit any line
    with pytest.raises(ValueError):
        m.inl_best_fit([1, 1, 1, 2], [0.0, 1e-12, 2e-12, 3e-12])  # two distinct codes
    with pytest.raises(ValueError):
        m.inl_best_fit([0, 1, 2], [0.0, np.nan, 2e-12])
    with pytest.raises(ValueError):
        m.inl_best_fit([0, 1, 2], [0.0, 1e-12])


# ---- phase errors and window means ---------------------------------------------------------------

def test_phase_errors_known_edges():
    meta, d = load("measure_phase.csv")
    ref, div, err = d[:, 1], d[:, 2], d[:, 3]
    pe = m.match_edges(ref, div)
    np.testing.assert_array_equal(pe.ref_index, np.arange(ref.size))
    np.testing.assert_allclose(pe.errors, err, atol=1e-4 * PS)  # file rounding: 0.03 fs
    np.testing.assert_allclose(m.phase_errors(ref, div), err, atol=1e-4 * PS)
    # a divider edge outside the reference record is left out; a late start is indexed
    extra = np.concatenate(([ref[0] - 0.7 * meta["ref_period"]], div))
    np.testing.assert_allclose(m.phase_errors(ref, extra), err, atol=1e-4 * PS)
    assert m.match_edges(ref, div[3:]).ref_index[0] == 3


def test_phase_errors_raise_on_slips():
    ref = 20e-9 * np.arange(10)
    div = ref + 0.1e-9
    with pytest.raises(ValueError, match="two divider edges"):
        m.phase_errors(ref, np.sort(np.append(div, div[4] + 3e-9)))
    with pytest.raises(ValueError, match="no divider edge near"):
        m.phase_errors(ref, np.delete(div, 5))
    with pytest.raises(ValueError):
        m.phase_errors(ref, [])
    with pytest.raises(ValueError):
        m.phase_errors(ref[:1], div)


def test_window_means_and_settling():
    _, d = load("measure_phase.csv")
    err = d[:, 3]
    blocks = m.window_means(err, 8)
    assert blocks.size == err.size // 8
    assert blocks[0] == pytest.approx(err[:8].mean())
    sliding = m.window_means(err, 8, sliding=True)
    assert sliding.size == err.size - 7
    assert sliding[3] == pytest.approx(err[3:11].mean())
    assert m.window_means([1.0, 2.0, 3.0, 4.0, 5.0], 2).tolist() == [1.5, 3.5]
    with pytest.raises(ValueError):
        m.window_means([1.0, 2.0], 3)
    with pytest.raises(ValueError):
        m.window_means([1.0, 2.0], 0)
    x = np.array([5.0, -4.0, 2.5, 0.5, -1.0, 0.2])
    assert m.settled_after(x, 1.0) == 3
    assert m.settled_after(x, 10.0) == 0
    with pytest.raises(ValueError):
        m.settled_after(np.array([0.0, 2.0]), 1.0)  # last value still outside


# ---- cycle count ---------------------------------------------------------------------------------

def test_count_cycles_lock_window():
    meta, d = load("measure_dco_edges.csv")
    e = d[:, 0]
    t0, t1 = meta["window_start"], meta["window_end"]
    assert m.count_cycles(e, t0, t1) == meta["count"]
    assert m.count_cycles(e, t0, t1, record=(0.0, 4e-6)) == meta["count"]
    # the lock figure: cycles in the last 64 of reference edges ending at t1
    ref = t1 - 20e-9 * np.arange(100)[::-1]
    assert m.cycles_in_last(e, ref, 64) == meta["count"]
    # half-open windows add up
    mid = 0.5 * (t0 + t1)
    assert m.count_cycles(e, t0, mid) + m.count_cycles(e, mid, t1) == meta["count"]


def test_count_cycles_raises_outside_record():
    e = np.arange(100) * 1e-9
    with pytest.raises(ValueError):
        m.count_cycles(e, 50e-9, 150e-9)                      # past the last edge
    with pytest.raises(ValueError):
        m.count_cycles(e, 50e-9, 150e-9, record=(0.0, 120e-9))
    with pytest.raises(ValueError):
        m.count_cycles(e, 50e-9, 50e-9)                       # empty window
    with pytest.raises(ValueError):
        m.cycles_in_last(e, np.arange(10) * 20e-9, 64)        # too few reference edges
    # a ring that stopped inside a covered record counts what it made
    assert m.count_cycles(e, 50e-9, 150e-9, record=(0.0, 200e-9)) == 50


def test_whole_cycle_window():
    w = m.whole_cycle_window([1.0, 3.0, 5.0, 7.0, 9.0], 2.0, 8.5)
    assert (w.start, w.end, w.cycles) == (3.0, 7.0, 2)
    with pytest.raises(ValueError):
        m.whole_cycle_window([1.0, 3.0, 5.0], 2.0, 4.0)


# ---- supply power --------------------------------------------------------------------------------

def test_supply_power_whole_cycles():
    meta, d = load("measure_supply.csv")
    t, i, T = d[:, 0], d[:, 1], meta["period"]
    t0 = 1.1e-9
    p = m.supply_power(t, i, meta["vdd"], t0, t0 + 7 * T)
    assert p == pytest.approx(meta["power"], rel=1e-5)
    # a window of 7.6 periods is cut to 7 when the period is given
    assert m.supply_power(t, i, meta["vdd"], t0, t0 + 7.6 * T, period=T) == pytest.approx(p)
    # the edge-list helper picks whole cycles
    edges = 0.2e-9 + T * np.arange(10)
    w = m.whole_cycle_window(edges, 0.5e-9, t[-1])
    assert m.supply_power(t, i, meta["vdd"], w.start, w.end) == pytest.approx(meta["power"],
                                                                               rel=1e-5)
    # a supply waveform instead of a number
    assert m.supply_power(t, i, np.full_like(t, meta["vdd"]), t0, t0 + 7 * T) == pytest.approx(p)


def test_supply_power_raises():
    meta, d = load("measure_supply.csv")
    t, i, T = d[:, 0], d[:, 1], meta["period"]
    with pytest.raises(ValueError, match="not positive"):
        m.supply_power(t, -i, 1.8, 1e-9, 1e-9 + 5 * T)          # ngspice's sign passed as is
    with pytest.raises(ValueError):
        m.supply_power(t, i, 1.8, 1e-9, 1e-9 + 20 * T)          # past the record
    with pytest.raises(ValueError):
        m.supply_power(t, i, 1.8, 1e-9, 1e-9 + 0.5 * T, period=T)  # no whole period
    with pytest.raises(ValueError):
        m.supply_power(t, i, 1.8, 2e-9, 1e-9)


# ---- runts ---------------------------------------------------------------------------------------

def test_runts_planted():
    meta, d = load("measure_runts.csv")
    t, v, w = d[:, 0], d[:, 1], meta["min_width"]
    assert m.runts(t, v, 0.9, w) == meta["runts_both"]
    assert m.runts(t, v, 0.9, w, polarity="high") == meta["runts_high"]
    assert m.runts(t, v, 0.9, w, polarity="low") == meta["runts_low"]
    swing = (meta["swing_lo"], meta["swing_hi"])
    assert m.runts(t, v, 0.9, w, swing=swing) == meta["runts_swing_both"]
    assert m.runts(t, v, 0.9, w, polarity="high", swing=swing) == meta["runts_swing_high"]


def test_runts_clean_clock_and_raises():
    meta, d = load("measure_square.csv")
    assert m.runts(d[:, 0], d[:, 1], 0.9, 200e-12, swing=(0.18, 1.62)) == 0
    t = np.linspace(0, 1e-8, 101)
    with pytest.raises(ValueError):
        m.runts(t, np.zeros_like(t), 0.9, 200e-12)            # no pulse at all
    with pytest.raises(ValueError):
        m.runts(d[:, 0], d[:, 1], 0.9, 200e-12, polarity="up")
    with pytest.raises(ValueError):
        m.runts(d[:, 0], d[:, 1], 0.9, 0.0)
