"""Logara's shared measurements: edges, periods, duty, steps, INL, phase errors, power, runts.

Inputs are numpy arrays as logara.spice.read_wrdata gives them (time in seconds, volts, amperes).
A figure that the input cannot give (too few edges, an empty window, a wrong sign) raises
ValueError with the reason; no function returns a zero in place of a measurement.
"""
from __future__ import annotations

from typing import NamedTuple

import numpy as np

__all__ = [
    "crossings", "periods", "periods_from_edges", "mean_period", "mean_period_from_edges",
    "frequency", "duty", "edge_rate", "stage_range_step", "stage_margin", "inl_best_fit",
    "match_edges", "phase_errors", "window_means", "settled_after", "count_cycles", "cycles_in_last",
    "whole_cycle_window", "supply_power", "runts",
    "Duty", "EdgeRate", "StageSteps", "Inl", "PhaseErrors", "Window",
]


class Duty(NamedTuple):
    mean: float          # total high time over total time of the whole cycles
    cycles: np.ndarray   # high time / period of each whole cycle, in time order


class EdgeRate(NamedTuple):
    rise: float          # worst (longest) low-to-high transition time
    fall: float          # worst (longest) high-to-low transition time
    rises: np.ndarray    # every full rising transition, in time order
    falls: np.ndarray    # every full falling transition, in time order


class StageSteps(NamedTuple):
    range: float         # period change from the first code to the last, in the sweep's direction
    largest_step: float  # largest step between neighbouring codes in the sweep's direction
    mean_step: float     # range / (codes - 1)
    largest_backward: float  # largest step against the direction, as a magnitude (0: none)


class Inl(NamedTuple):
    peak: float          # largest |INL|
    gain: float          # best-fit delay per code
    offset: float        # best-fit delay at code 0
    inl: np.ndarray      # delay minus the best-fit line, one per code


class PhaseErrors(NamedTuple):
    ref_index: np.ndarray  # index into ref_edges of the reference edge each error belongs to
    errors: np.ndarray     # divider edge minus that reference edge, one per reference cycle


class Window(NamedTuple):
    start: float         # first edge at or after the asked start
    end: float           # last edge at or before the asked end
    cycles: int          # whole cycles between them


# ---------------------------------------------------------------------------------------------
# input checks

def _wave(t, v, name: str = "v") -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError(f"time and {name} must be 1-D arrays")
    if t.size != v.size:
        raise ValueError(f"time ({t.size} points) and {name} ({v.size} points) differ in length")
    if t.size < 2:
        raise ValueError(f"a waveform needs at least 2 points, got {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"time or {name} holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    return t, v


def _edges(edges, name: str = "edges") -> np.ndarray:
    e = np.asarray(edges, dtype=float)
    if e.ndim != 1:
        raise ValueError(f"{name} must be a 1-D array")
    if not np.all(np.isfinite(e)):
        raise ValueError(f"{name} holds NaN or infinity")
    if np.any(np.diff(e) < 0):
        raise ValueError(f"{name} must be in time order")
    return e


def _in_window(e: np.ndarray, t0, t1) -> np.ndarray:
    if t0 is not None and t1 is not None and t1 <= t0:
        raise ValueError(f"empty window: t1 = {t1:g} is not after t0 = {t0:g}")
    keep = np.ones(e.size, dtype=bool)
    if t0 is not None:
        keep &= e >= t0
    if t1 is not None:
        keep &= e <= t1
    return e[keep]


# ---------------------------------------------------------------------------------------------
# edges

def _transitions(v: np.ndarray, low: float, high: float) -> tuple[np.ndarray, np.ndarray]:
    """Indices j of the first sample at/above high after being below low (rises), and of the first
    sample below low after being at/above high (falls)."""
    state = np.where(v >= high, 1, np.where(v < low, -1, 0))
    idx = np.where(state != 0, np.arange(v.size), 0)
    np.maximum.accumulate(idx, out=idx)
    filled = state[idx]  # 0 only before the first sample outside the band
    prev, cur = filled[:-1], filled[1:]
    rises = np.flatnonzero((prev == -1) & (cur == 1)) + 1
    falls = np.flatnonzero((prev == 1) & (cur == -1)) + 1
    return rises, falls


def _cross_idx(v: np.ndarray, level: float) -> tuple[np.ndarray, np.ndarray]:
    """Plain crossing intervals i (between samples i and i+1): upward and downward."""
    above = v >= level
    up = np.flatnonzero(~above[:-1] & above[1:])
    down = np.flatnonzero(above[:-1] & ~above[1:])
    return up, down


def _interp(t: np.ndarray, v: np.ndarray, i: np.ndarray, level: float) -> np.ndarray:
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def _last_before(cross: np.ndarray, events: np.ndarray) -> np.ndarray:
    """For each event sample j, the last crossing interval i with i < j."""
    pos = np.searchsorted(cross, events, side="left") - 1
    if np.any(pos < 0):  # cannot happen for a real transition; kept as a guard
        raise ValueError("internal: transition without a level crossing")
    return cross[pos]


def crossings(t, v, level: float, edge: str = "rise", hysteresis: float = 0.0) -> np.ndarray:
    """Times where v crosses level (edge "rise", "fall" or "both"), linearly interpolated; may be
    empty. With hysteresis h an edge needs a move across level -/+ h (its last crossing counts)."""
    t, v = _wave(t, v)
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f'edge must be "rise", "fall" or "both", not {edge!r}')
    if not hysteresis >= 0:
        raise ValueError(f"hysteresis must be >= 0, got {hysteresis}")
    up, down = _cross_idx(v, level)
    if hysteresis > 0:
        r_ev, f_ev = _transitions(v, level - hysteresis, level + hysteresis)
        up = _last_before(up, r_ev)
        down = _last_before(down, f_ev)
    out = []
    if edge in ("rise", "both"):
        out.append(_interp(t, v, up, level))
    if edge in ("fall", "both"):
        out.append(_interp(t, v, down, level))
    return np.sort(np.concatenate(out))


# ---------------------------------------------------------------------------------------------
# periods and frequency

def periods_from_edges(edges, t0=None, t1=None) -> np.ndarray:
    """Edge-to-edge periods of the edges inside [t0, t1]; raises unless there are 2 edges."""
    e = _in_window(_edges(edges), t0, t1)
    if e.size < 2:
        raise ValueError(f"a period needs 2 edges in the window, found {e.size}")
    return np.diff(e)


def periods(t, v, level: float, t0=None, t1=None, hysteresis: float = 0.0) -> np.ndarray:
    """Rise-to-rise periods at level of the whole cycles inside [t0, t1] (default: the record)."""
    return periods_from_edges(crossings(t, v, level, "rise", hysteresis), t0, t1)


def mean_period_from_edges(edges, t0=None, t1=None, min_cycles: int = 1) -> float:
    """Mean period of the whole cycles between edges inside [t0, t1]: (last - first) / cycles."""
    e = _in_window(_edges(edges), t0, t1)
    if e.size - 1 < max(min_cycles, 1):
        raise ValueError(f"need {max(min_cycles, 1)} whole cycles in the window, "
                         f"found {max(e.size - 1, 0)}")
    return float((e[-1] - e[0]) / (e.size - 1))


def mean_period(t, v, level: float, t0=None, t1=None, min_cycles: int = 1,
                hysteresis: float = 0.0) -> float:
    """Mean rise-to-rise period at level over the whole cycles inside [t0, t1]."""
    return mean_period_from_edges(crossings(t, v, level, "rise", hysteresis), t0, t1, min_cycles)


def frequency(t, v, level: float, t0=None, t1=None, min_cycles: int = 1,
              hysteresis: float = 0.0) -> float:
    """Mean frequency (1 / mean period) at level over the whole cycles inside [t0, t1]."""
    return 1.0 / mean_period(t, v, level, t0, t1, min_cycles, hysteresis)


# ---------------------------------------------------------------------------------------------
# duty cycle and edge rate

def duty(t, v, level: float, t0=None, t1=None, hysteresis: float = 0.0,
         period_tol: float | None = 0.2) -> Duty:
    """Duty at level over the whole rise-to-rise cycles in [t0, t1]: (total high / total time, per
    cycle). Raises on no whole cycle or a period off the median by > period_tol (runt, glitch)."""
    t, v = _wave(t, v)
    rises = _in_window(crossings(t, v, level, "rise", hysteresis), t0, t1)
    if rises.size < 2:
        raise ValueError(f"duty needs a whole cycle (2 rising edges) in the window, "
                         f"found {rises.size} rising edges")
    falls = crossings(t, v, level, "fall", hysteresis)
    period = np.diff(rises)
    if period_tol is not None:
        stray = np.abs(period / np.median(period) - 1) > period_tol
        if np.any(stray):
            k = int(np.flatnonzero(stray)[0])
            raise ValueError(f"cycle starting at {rises[k]:.6g} s lasts {period[k]:.6g} s, "
                             f"{np.median(period):.6g} s typical: runt, glitch or frequency "
                             "step in the window")
    # rising and falling crossings alternate, so each whole cycle holds exactly one fall
    high = falls[np.searchsorted(falls, rises[:-1], side="right")] - rises[:-1]
    return Duty(float(high.sum() / period.sum()), high / period)


def edge_rate(t, v, lo: float, hi: float, low_frac: float = 0.1,
              high_frac: float = 0.9) -> EdgeRate:
    """10-90 % rise and fall times between the rails lo and hi: worst of each, and every one.
    Only full transitions count (from below the 10 % level to the 90 % level, or back)."""
    t, v = _wave(t, v)
    if not hi > lo:
        raise ValueError(f"hi ({hi}) must be above lo ({lo})")
    if not 0 <= low_frac < high_frac <= 1:
        raise ValueError("need 0 <= low_frac < high_frac <= 1")
    l_lev = lo + low_frac * (hi - lo)
    h_lev = lo + high_frac * (hi - lo)
    r_ev, f_ev = _transitions(v, l_lev, h_lev)
    if r_ev.size == 0 or f_ev.size == 0:
        raise ValueError(f"need a full rising and a full falling transition between "
                         f"{l_lev:g} and {h_lev:g}, found {r_ev.size} and {f_ev.size}")
    up_l, down_l = _cross_idx(v, l_lev)
    up_h, down_h = _cross_idx(v, h_lev)
    rises = _interp(t, v, r_ev - 1, h_lev) - _interp(t, v, _last_before(up_l, r_ev), l_lev)
    falls = _interp(t, v, f_ev - 1, l_lev) - _interp(t, v, _last_before(down_h, f_ev), h_lev)
    return EdgeRate(float(rises.max()), float(falls.max()), rises, falls)


# ---------------------------------------------------------------------------------------------
# code sweeps

def stage_range_step(periods_by_code, direction: int = 1) -> StageSteps:
    """Range, largest step, mean step and largest backward step of period against code (in code
    order); direction +1: the period must grow from the first code to the last."""
    p = np.asarray(periods_by_code, dtype=float)
    if p.ndim != 1 or p.size < 2:
        raise ValueError("a stage sweep needs the periods of at least 2 codes")
    if not np.all(np.isfinite(p)):
        raise ValueError("the stage sweep holds NaN or infinity (an unmeasured code?)")
    if direction not in (1, -1):
        raise ValueError("direction must be +1 or -1")
    d = np.diff(p) * direction
    span = float((p[-1] - p[0]) * direction)
    if not span > 0:
        raise ValueError(f"the sweep does not move in its direction ({direction:+d}): "
                         f"first {p[0]:.6g}, last {p[-1]:.6g}")
    return StageSteps(span, float(d.max()), span / (p.size - 1), float(max(0.0, -d.min())))


def stage_margin(stage_range: float, step_above: float) -> float:
    """A stage's range over the largest step of the stage above, less one (0.25 = 25 %)."""
    if not (np.isfinite(stage_range) and np.isfinite(step_above)) or step_above <= 0:
        raise ValueError(f"margin needs a finite range and a positive step, got "
                         f"{stage_range} and {step_above}")
    return float(stage_range / step_above - 1.0)


def inl_best_fit(codes, delays) -> Inl:
    """Peak |INL|, gain, offset and INL of delay against code about the least-squares line."""
    c = np.asarray(codes, dtype=float)
    d = np.asarray(delays, dtype=float)
    if c.ndim != 1 or c.shape != d.shape:
        raise ValueError("codes and delays must be 1-D arrays of equal length")
    if c.size < 3:
        raise ValueError(f"INL against a fitted line needs at least 3 codes, got {c.size}")
    if not (np.all(np.isfinite(c)) and np.all(np.isfinite(d))):
        raise ValueError("codes or delays hold NaN or infinity (an unmeasured code?)")
    if np.unique(c).size < 3:
        raise ValueError("INL needs at least 3 distinct codes")
    x = c - c.mean()
    gain = float(np.dot(x, d - d.mean()) / np.dot(x, x))
    offset = float(d.mean() - gain * c.mean())
    inl = d - (gain * c + offset)
    return Inl(float(np.abs(inl).max()), gain, offset, inl)


# ---------------------------------------------------------------------------------------------
# loop timing

def match_edges(ref_edges, div_edges) -> PhaseErrors:
    """Each divider edge's nearest reference edge and its error (divider edges outside the
    reference record are left out); raises unless each cycle matched has exactly one."""
    r = _edges(ref_edges, "ref_edges")
    d = _edges(div_edges, "div_edges")
    if r.size < 2:
        raise ValueError(f"need at least 2 reference edges, got {r.size}")
    half = 0.5 * float(np.median(np.diff(r)))
    if not half > 0:
        raise ValueError("reference edges must be distinct")
    d = d[(d >= r[0] - half) & (d <= r[-1] + half)]
    if d.size == 0:
        raise ValueError("no divider edge lies within the reference record")
    pos = np.clip(np.searchsorted(r, d), 1, r.size - 1)
    near = np.where(d - r[pos - 1] <= r[pos] - d, pos - 1, pos)
    steps = np.diff(near)
    if np.any(steps == 0):
        k = int(near[np.flatnonzero(steps == 0)[0]])
        raise ValueError(f"two divider edges near reference edge {k} ({r[k]:.6g} s): "
                         "not one divider edge a reference cycle")
    if np.any(steps > 1):
        k = int(near[np.flatnonzero(steps > 1)[0]]) + 1
        raise ValueError(f"no divider edge near reference edge {k} ({r[k]:.6g} s): "
                         "not one divider edge a reference cycle")
    return PhaseErrors(near, d - r[near])


def phase_errors(ref_edges, div_edges) -> np.ndarray:
    """Per reference cycle, divider edge minus nearest reference edge (see match_edges)."""
    return match_edges(ref_edges, div_edges).errors


def window_means(values, n: int, sliding: bool = False) -> np.ndarray:
    """Means over windows of n values: consecutive blocks (a short tail dropped) or sliding."""
    x = np.asarray(values, dtype=float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise ValueError("values must be a finite 1-D array")
    if n < 1:
        raise ValueError(f"window length must be >= 1, got {n}")
    if x.size < n:
        raise ValueError(f"need at least {n} values for one window, got {x.size}")
    if sliding:
        c = np.concatenate(([0.0], np.cumsum(x)))
        return (c[n:] - c[:-n]) / n
    m = x.size // n
    return x[: m * n].reshape(m, n).mean(axis=1)


def settled_after(values, tol: float) -> int:
    """First index from which every value stays within +/- tol; raises if the last does not."""
    x = np.asarray(values, dtype=float)
    if x.ndim != 1 or x.size == 0 or not np.all(np.isfinite(x)):
        raise ValueError("values must be a non-empty finite 1-D array")
    if not tol > 0:
        raise ValueError(f"tolerance must be > 0, got {tol}")
    out = np.abs(x) > tol
    if out[-1]:
        raise ValueError(f"the values never settle within +/- {tol:g} (last is {x[-1]:.6g})")
    bad = np.flatnonzero(out)
    return int(bad[-1] + 1) if bad.size else 0


def count_cycles(edges, t0: float, t1: float, record=None) -> int:
    """Rising edges e with t0 <= e < t1; the window must lie inside record=(start, end) of the
    simulation, or by default inside [first edge, last edge], so it never counts short."""
    e = _edges(edges)
    if not t1 > t0:
        raise ValueError(f"empty window: t1 = {t1:g} is not after t0 = {t0:g}")
    if record is not None:
        start, end = record
        if t0 < start or t1 > end:
            raise ValueError(f"window [{t0:g}, {t1:g}] is not inside the record "
                             f"[{start:g}, {end:g}]")
    elif e.size == 0 or t0 < e[0] or t1 > e[-1]:
        raise ValueError(f"window [{t0:g}, {t1:g}] is not inside the edges' span; "
                         "pass record=(start, end) if the simulation covers it")
    return int(np.searchsorted(e, t1, side="left") - np.searchsorted(e, t0, side="left"))


def cycles_in_last(edges, ref_edges, n: int = 64, record=None) -> int:
    """Oscillator cycles in the last n reference cycles (between the last n+1 reference edges)."""
    r = _edges(ref_edges, "ref_edges")
    if r.size < n + 1:
        raise ValueError(f"need {n + 1} reference edges for {n} cycles, got {r.size}")
    return count_cycles(edges, r[-1 - n], r[-1], record)


def whole_cycle_window(edges, t0: float, t1: float) -> Window:
    """Whole cycles inside [t0, t1]: first edge at/after t0, last at/before t1, cycle count."""
    e = _in_window(_edges(edges), t0, t1)
    if e.size < 2:
        raise ValueError(f"no whole cycle in [{t0:g}, {t1:g}] ({e.size} edges)")
    return Window(float(e[0]), float(e[-1]), int(e.size - 1))


# ---------------------------------------------------------------------------------------------
# power and runts

def supply_power(t, i, vdd, t0: float, t1: float, period: float | None = None) -> float:
    """Mean power vdd * i over [t0, t1] on whole cycles (see whole_cycle_window, or give period to
    cut t1); i is the current drawn (ngspice: -i(Vdd)), so a power <= 0 raises."""
    t, i = _wave(t, i, "i")
    vv = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape)
    if not np.all(np.isfinite(vv)):
        raise ValueError("vdd holds NaN or infinity")
    if not t1 > t0:
        raise ValueError(f"empty window: t1 = {t1:g} is not after t0 = {t0:g}")
    if period is not None:
        if not period > 0:
            raise ValueError(f"period must be > 0, got {period}")
        cycles = np.floor((t1 - t0) / period * (1 + 1e-12))
        if cycles < 1:
            raise ValueError(f"window of {t1 - t0:g} s holds no whole period of {period:g} s")
        t1 = t0 + cycles * period
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0:g}, {t1:g}] is not inside the record [{t[0]:g}, {t[-1]:g}]")
    p = vv * i
    inner = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inner], [t1]))
    ps = np.concatenate(([np.interp(t0, t, p)], p[inner], [np.interp(t1, t, p)]))
    mean = float(np.sum(0.5 * (ps[1:] + ps[:-1]) * np.diff(ts)) / (t1 - t0))
    if not mean > 0:
        raise ValueError(f"mean power {mean:.6g} W is not positive: pass the current drawn "
                         "from the supply (ngspice: -i(Vdd))")
    return mean


def runts(t, v, level: float, min_width: float, polarity: str = "both", swing=None) -> int:
    """Count of whole pulses at level ("high", "low" or "both") narrower than min_width, or with
    swing=(lo, hi) not reaching hi (high) or lo (low); raises if there is no whole pulse."""
    t, v = _wave(t, v)
    if polarity not in ("high", "low", "both"):
        raise ValueError(f'polarity must be "high", "low" or "both", not {polarity!r}')
    if not min_width > 0:
        raise ValueError(f"min_width must be > 0, got {min_width}")
    up, down = _cross_idx(v, level)
    idx = np.sort(np.concatenate((up, down)))
    if idx.size < 2:
        raise ValueError(f"no whole pulse at level {level:g} ({idx.size} crossings)")
    times = _interp(t, v, idx, level)
    width = np.diff(times)
    is_high = v[idx[:-1] + 1] >= level  # the pulse after an upward crossing is high
    bad = width < min_width
    if swing is not None:
        s_lo, s_hi = swing
        seg_max = np.maximum.reduceat(v, idx + 1)[:-1]
        seg_min = np.minimum.reduceat(v, idx + 1)[:-1]
        bad |= np.where(is_high, seg_max < s_hi, seg_min > s_lo)
    if polarity == "high":
        bad &= is_high
    elif polarity == "low":
        bad &= ~is_high
    return int(bad.sum())
