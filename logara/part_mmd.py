"""Divider part (bench mmd): ratio errors, pulse, clk2, power, top frequency and restart."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from logara import drive, measure, routes
from logara.spice import Ctx, SimError, read_wrdata, run_deck

F_LOOP = 468.75e6                     # the loop's operating point (N = 9.375 from 50 MHz)
# above the ring's fastest band at each corner: every fmax search tries it first and starts
# there (or at the DCO part's measured fmax when that ran first and is higher)
F_BAND = {"tt": 1.1e9, "ss": 0.8e9, "ff": 1.5e9}
T_CLK_EDGE = 60e-12                   # clock ramps, 0 to 100 %
RING_STAGE = (1.0, 2.0)               # the ring's last stage (wn, wp in um) drives clk
C_RING = "5f"                         # the output buffer's input and the ring node's wire
P_DELAY_PERIODS = 2.25                # p changes this many input periods after an output edge
FIRST_EDGE = 9                        # out rises on the 9th rising clock edge after reset
SAMPLE_LEAD = 4                       # p is sampled 4 input periods before an output edge

MAIN_SEQ = [9, 8, 10, 11, 12, 8]      # output cycles of the 468.75 MHz run, in order
FMAX_SEQ = [8, 9, 10, 11, 12]         # output cycles of each fmax trial
RESTART_N = 11                        # p = 011: two cells extend, the p register must be loaded
RESTART_CYCLES = 2
RESTART_RUN_PERIODS = 13              # before the stop: the divider stops mid-cycle (N = 11)
HOLD_S = 10e-6                        # rst held with the clock stopped (design review R13)
RESTART_GAP_S = 20e-9                 # rst falls, the clock starts this much later
RESTART_TEMP = 125.0

# Maximum time steps. The 468.75 MHz runs only count edges and integrate supply charge (at tt
# against 10 ps: pulse within 0.03 %, power within 1.0 %); the fmax trials time races, so their
# step follows the corner's gate speed, about 1 / F_BAND (at tt the trials either side of the
# result, and the start, passed and failed alike at a third of it).
TMAX_SLOW = 50e-12
TMAX_FAST_PER_HZ = 0.03               # tmax = 0.03 / F_BAND[corner]: 27 ps tt, 20 ps ff, 37.5 ps ss

FMAX_TOP = 3.5                        # the search bisects [f_start, 3.5 f_start] ...
FMAX_BISECT = 4                       # ... 4 times: resolution 3.5^(1/16), 8.1 %
FMAX_DOWN_STEP = 1.6                  # if f_start fails: down in steps of 1.6, at most 3
FMAX_DOWN = 3


# ---------------------------------------------------------------------------------------------
# stimulus

def ratio_bits(n: int) -> tuple[int, int, int]:
    """p_0, p_1, p_2 for N = 8 + 4*p_2 + 2*p_1 + p_0."""
    if not 8 <= n <= 15:
        raise ValueError(f"ratio {n} is outside 8..15")
    k = n - 8
    return k & 1, (k >> 1) & 1, (k >> 2) & 1


def clock_edges(t_start: float, periods) -> tuple[np.ndarray, np.ndarray]:
    """Mid-ramp times of a clock that is high until t_start, then runs one period per entry of
    periods (falling edge first, rising edge half a period later), and stays high after its last
    rising edge. Returns (falls, rises)."""
    periods = np.asarray(periods, dtype=float)
    if periods.ndim != 1 or periods.size == 0 or np.any(periods <= 2 * T_CLK_EDGE):
        raise ValueError("periods must be a non-empty list longer than two clock ramps")
    starts = t_start + np.concatenate(([0.0], np.cumsum(periods)[:-1]))
    return starts, starts + periods / 2


def pwl_text(points) -> str:
    """ngspice PWL argument text, wrapped on continuation lines."""
    items = [f"{t:.6e} {v}" for t, v in points]
    lines, cur = [], []
    for it in items:
        cur.append(it)
        if len(cur) == 6:
            lines.append(" ".join(cur))
            cur = []
    if cur:
        lines.append(" ".join(cur))
    return "pwl(" + "\n+ ".join(lines) + ")"


def clock_points(falls, rises) -> list[tuple[float, str]]:
    h = T_CLK_EDGE / 2
    pts = [(0.0, "{vdd}")]
    for f, r in zip(falls, rises):
        pts += [(f - h, "{vdd}"), (f + h, "0"), (r - h, "0"), (r + h, "{vdd}")]
    return pts


def ratio_schedule(rises, seq, first_edge: int = FIRST_EDGE,
                   delay_periods: float = P_DELAY_PERIODS) -> tuple[list, np.ndarray]:
    """Changes of the ratio for output cycles seq[0], seq[1], ... of an ideal divider.

    The ideal divider's output edge j follows rising clock edge e_j (0-based), e_0 = first_edge-1,
    e_{j+1} = e_j + seq[j]. After output edge j the ratio becomes seq[j+1], delay_periods input
    periods later. Returns ([(time, N), ...] with (0, seq[0]) first, edge indices e_0..e_len).
    """
    rises = np.asarray(rises, dtype=float)
    idx = np.concatenate(([first_edge - 1], first_edge - 1 + np.cumsum(seq))).astype(int)
    if idx[-1] >= rises.size:
        raise ValueError(f"{rises.size} clock edges are too few for the ratio sequence")
    sched = [(0.0, int(seq[0]))]
    for j in range(len(seq) - 1):
        e = idx[j]
        period = rises[e + 1] - rises[e]
        sched.append((float(rises[e] + delay_periods * period), int(seq[j + 1])))
    return sched, idx


def p_sources(sched, drv: drive.Driver) -> str:
    """p_0..p_2 following a ratio schedule [(t, N), ...], each through the buffer's driver."""
    out = []
    for bit in range(3):
        init = ratio_bits(sched[0][1])[bit]
        changes = [(t, ratio_bits(n)[bit]) for t, n in sched[1:]]
        out.append(drv.drive(f"p_{bit}", drv.pwl(changes, init)))
    return "".join(out)


def clock_source(clk: str) -> str:
    """Deck lines of the clock: source text (PWL or a level) through the ring's last stage."""
    return (f"Vclk clk_src 0 {clk}\nVring vring 0 {{vdd}}\n"
            + drive.inverter_pair("clk_src", "clk", "r", RING_STAGE, RING_STAGE, "vring")
            + f"Cring clk 0 {C_RING}\n")


def sources(drv: drive.Driver, clk: str, rst_changes, rst_init: int, sched) -> str:
    """Every input of the leaf: the clock, rst and p."""
    return (clock_source(clk) + drv.comment() + drv.drive("rst", drv.pwl(rst_changes, rst_init))
            + p_sources(sched, drv))


def dut_lines() -> str:
    """The leaf and its product loads: out drives the converter's input stage (its own supply,
    fine code 0) and the fdiv route, clk2 the clk2 route."""
    return (
        "Vddm vddm 0 {vdd}\n"
        "Xdut clk rst p_0 p_1 p_2 out clk2 vddm 0 mmd\n"
        "* out: the converter's input stage\n"
        "Vddl vddl 0 {vdd}\n"
        "Xld out ld_f 0 0 0 0 0 vddl 0 dtc_front\n"
        + routes.route("fdiv", "out") + routes.route("clk2", "clk2")
    )


# ---------------------------------------------------------------------------------------------
# measurements (pure functions on edge times; tested in tests/test_part_mmd.py)

def cycle_counts(clk_rises, out_rises) -> np.ndarray:
    """Rising clock edges in (out_j, out_j+1] for each pair of neighbouring output edges."""
    c = np.asarray(clk_rises, dtype=float)
    o = np.asarray(out_rises, dtype=float)
    if o.size < 2:
        raise ValueError(f"need two output edges for a cycle, got {o.size}")
    pos = np.searchsorted(c, o, side="right")
    return np.diff(pos)


def ratio_at(sched, t: float) -> int:
    """Ratio in force at time t of a schedule [(t0, N0), (t1, N1), ...] (t0 <= t1 <= ...)."""
    times = [s[0] for s in sched]
    k = int(np.searchsorted(times, t, side="right")) - 1
    if k < 0:
        raise ValueError(f"time {t:g} is before the schedule starts")
    return sched[k][1]


def expected_ratios(clk_rises, out_rises, sched, lead: int = SAMPLE_LEAD) -> np.ndarray:
    """Expected count of each output cycle: the ratio in force at the sampling instant, the
    rising clock edge `lead` edges before the one that launched the cycle's first output edge."""
    c = np.asarray(clk_rises, dtype=float)
    starts = np.asarray(out_rises, dtype=float)[:-1]
    launch = np.searchsorted(c, starts, side="left") - 1
    if np.any(launch - lead < 0):
        raise ValueError("an output cycle starts fewer than `lead` clock edges into the record")
    return np.array([ratio_at(sched, c[i - lead]) for i in launch], dtype=int)


def ratio_errors(clk_rises, out_rises, sched, n_cycles: int, lead: int = SAMPLE_LEAD
                 ) -> tuple[int, np.ndarray, np.ndarray]:
    """Wrong output cycles among the first n_cycles: count != expected ratio, plus every cycle
    missing from the record; a cycle that starts before its sampling edge exists (an output edge
    too early after the restart) is wrong too (expected -1). Returns (errors, counts, expected)
    of the cycles measured."""
    c = np.asarray(clk_rises, dtype=float)
    o = np.asarray(out_rises, dtype=float)[: n_cycles + 1]
    if o.size < 2:
        return n_cycles, np.array([], int), np.array([], int)
    counts = cycle_counts(c, o)
    launch = np.searchsorted(c, o[:-1], side="left") - 1
    exp = np.array([ratio_at(sched, c[i - lead]) if i - lead >= 0 else -1 for i in launch],
                   dtype=int)
    errors = int(np.sum(counts != exp)) + (n_cycles - counts.size)
    return errors, counts, exp


def clk2_ratio_error(clk_rises, clk2_rises, t0: float, t1: float) -> int:
    """Worst |rising clk edges in (c_k, c_k+1] - 2| over the clk2 periods inside [t0, t1]."""
    c2 = np.asarray(clk2_rises, dtype=float)
    c2 = c2[(c2 >= t0) & (c2 <= t1)]
    if c2.size < 2:
        raise ValueError(f"fewer than two clk2 edges in [{t0:g}, {t1:g}]")
    counts = cycle_counts(clk_rises, c2)
    return int(np.max(np.abs(counts - 2)))


def pulse_widths(out_rises, out_falls) -> np.ndarray:
    """Width of each output pulse: its rise to the next fall (pulses without a fall dropped)."""
    r = np.asarray(out_rises, dtype=float)
    f = np.asarray(out_falls, dtype=float)
    pos = np.searchsorted(f, r, side="right")
    keep = pos < f.size
    if not np.any(keep):
        raise ValueError("no output pulse has a falling edge")
    return f[pos[keep]] - r[keep]


def first_edge_index(clk_rises, out_rises) -> int:
    """Rising clock edges before the first output edge (9 for a clean start from reset)."""
    o = np.asarray(out_rises, dtype=float)
    if o.size == 0:
        raise ValueError("no output edge")
    return int(np.searchsorted(np.asarray(clk_rises, dtype=float), o[0], side="left"))


def restart_check(clk_rises, out_rises, clk2_rises, n: int, cycles: int,
                  first_edge: int = FIRST_EDGE) -> tuple[bool, str]:
    """Clean restart: out's first rise follows the first_edge-th rising clock edge, the first
    `cycles` output cycles count n, and clk2 counts two clock edges a period from its first rise,
    which must follow the first clock edge. Returns (ok, reason)."""
    c = np.asarray(clk_rises, dtype=float)
    o = np.asarray(out_rises, dtype=float)
    c2 = np.asarray(clk2_rises, dtype=float)
    if o.size < cycles + 1:
        return False, f"only {o.size} output edges, {cycles + 1} needed"
    first = first_edge_index(c, o)
    if first != first_edge:
        return False, f"first output edge after {first} clock edges, not {first_edge}"
    counts = cycle_counts(c, o[: cycles + 1])
    if np.any(counts != n):
        return False, f"first cycles counted {counts.tolist()}, not {n}"
    if c2.size < 2:
        return False, "clk2 did not run"
    if int(np.searchsorted(c, c2[0], side="left")) != 1:
        return False, "clk2's first rise does not follow the first clock edge"
    c2 = c2[c2 <= o[cycles]]
    if c2.size >= 2 and np.any(cycle_counts(c, c2) != 2):
        return False, "clk2 is not clk / 2 after the restart"
    return True, "clean"


def search_fmax(trial, f_start: float, top: float = FMAX_TOP, bisections: int = FMAX_BISECT,
                down_step: float = FMAX_DOWN_STEP, down: int = FMAX_DOWN
                ) -> tuple[float, float, dict]:
    """Highest passing frequency with trial(f) -> bool. f_start is tried first: if it passes,
    geometric bisection of [f_start, top * f_start], the top tried only when no trial failed;
    if it fails, steps down by down_step until a trial passes, then bisection up to the lowest
    failure. Returns (highest pass, lowest fail above it, {f: passed})."""
    tried: dict[float, bool] = {}

    def t(f):
        if f not in tried:
            tried[f] = bool(trial(f))
        return tried[f]

    def bisect(lo, hi):
        for _ in range(bisections):
            mid = math.sqrt(lo * hi)
            if t(mid):
                lo = mid
            else:
                hi = mid
        return lo, hi

    if t(f_start):
        lo, hi = bisect(f_start, f_start * top)
    else:
        hi, lo = f_start, None
        for k in range(1, down + 1):
            f = f_start / down_step ** k
            if t(f):
                lo = f
                break
            hi = f
        if lo is None:
            raise ValueError(f"fails at every frequency down to {hi:.4g} Hz: fmax not bracketed")
        lo, hi = bisect(lo, hi)
    if hi not in tried and t(hi):
        raise ValueError(f"passes at {hi:.4g} Hz, the top of the search: fmax not bracketed")
    return lo, hi, tried


def node_ic_lines(raw_path: Path) -> str:
    """`.ic` lines setting every circuit node to its value at the last point of an ascii ngspice
    raw file (device-internal nodes, named with '#', and currents are left out)."""
    text = Path(raw_path).read_text()
    head, sep, body = text.partition("Values:")
    if not sep:
        raise ValueError(f"{raw_path} is not an ascii raw file")
    names = []
    in_vars = False
    for line in head.splitlines():
        if line.startswith("Variables:"):
            in_vars = True
            continue
        if in_vars:
            parts = line.split()
            if len(parts) >= 3:
                names.append((parts[1], parts[2]))
    nvar = len(names)
    tokens = body.split()
    # each point: index, then nvar values
    per = nvar + 1
    if nvar == 0 or len(tokens) < per:
        raise ValueError(f"{raw_path} holds no complete point")
    npts = len(tokens) // per
    last = tokens[(npts - 1) * per: npts * per]
    values = [float(x) for x in last[1:]]
    ics = []
    for (name, kind), val in zip(names, values):
        if kind == "voltage" and "#" not in name and name.startswith("v("):
            ics.append(f"{name}={val:.9g}")
    if not ics:
        raise ValueError(f"{raw_path} holds no node voltage")
    lines = []
    for k in range(0, len(ics), 6):
        lines.append(".ic " + " ".join(ics[k: k + 6]))
    return "\n".join(lines)


# ---------------------------------------------------------------------------------------------
# runs

def _edges(data: np.ndarray, col: int, vdd: float, edge: str = "rise") -> np.ndarray:
    return measure.crossings(data[:, 0], data[:, col], vdd / 2, edge)


def _deck(sources: str, tran: str, save: str, extra: str = "") -> str:
    return (
        f"{dut_lines()}{sources}\n{extra}\n"
        ".options method=trap\n"
        f"{tran}\n"
        ".control\nset wr_singlescale\nrun\n"
        f"{save}\n"
        ".endc\n.end\n"
    )


def _raw_save(name: str) -> str:
    return f"set filetype=ascii\nwrite {name}.raw"


def _wave_run(ctx: Ctx, name: str, sources: str, t_stop: float, tmax: float,
              extra: str = "", tran_extra: str = "") -> np.ndarray:
    tran = f".tran {tmax:.3e} {t_stop:.6e} 0 {tmax:.3e}{tran_extra}"
    save = f"wrdata {name}.txt v(clk) v(out) v(clk2) i(Vddm)"
    folder = run_deck(ctx, name, _deck(sources, tran, save, extra))
    data = read_wrdata(folder / f"{name}.txt")
    if data.shape[1] != 5:
        raise SimError(f"{name}: expected 5 columns, got {data.shape[1]}")
    if data[-1, 0] < t_stop * 0.999:
        raise SimError(f"{name}: the run stopped at {data[-1, 0]:g} s, not {t_stop:g} s")
    return data


def _ratio_run(ctx: Ctx, drv: drive.Driver, name: str, freq: float, seq, tmax: float,
               t_rst: float = 1e-9, t_clk: float = 3e-9):
    """From reset: rst falls at t_rst, the clock starts at t_clk at freq; output cycles seq."""
    n_rises = FIRST_EDGE + sum(seq) + 2
    falls, rises = clock_edges(t_clk, [1.0 / freq] * n_rises)
    sched, idx = ratio_schedule(rises, seq)
    t_stop = rises[idx[-1]] + max(1.5 / freq, 1e-9)
    src = sources(drv, pwl_text(clock_points(falls, rises)), [(t_rst, 0)], 1, sched)
    data = _wave_run(ctx, name, src, t_stop, tmax)
    return data, sched


def _main(ctx: Ctx, drv: drive.Driver) -> dict[str, float]:
    data, sched = _ratio_run(ctx, drv, "mmd_main", F_LOOP, MAIN_SEQ, TMAX_SLOW)
    clk = _edges(data, 1, ctx.vdd)
    out = _edges(data, 2, ctx.vdd)
    outf = _edges(data, 2, ctx.vdd, "fall")
    clk2 = _edges(data, 3, ctx.vdd)
    n = len(MAIN_SEQ)
    errors, counts, exp = ratio_errors(clk, out, sched, n)
    if out.size < n + 1:
        raise SimError(f"mmd_main: {out.size} output edges, {n + 1} expected "
                       f"({errors} wrong or missing cycles; counts {counts.tolist()})")
    widths = pulse_widths(out[: n + 1], outf) * 1e9
    # N = 9: cycle 0; N = 8: cycles 1 and 5
    win9 = (out[0], out[1])
    err2 = max(clk2_ratio_error(clk, clk2, *win9),
               clk2_ratio_error(clk, clk2, out[1], out[2]),
               clk2_ratio_error(clk, clk2, out[5], out[6]))
    power = measure.supply_power(data[:, 0], -data[:, 4], ctx.vdd, *win9)
    return {
        "mmd_ratio_errors": float(errors),
        "mmd_pulse_ns": float(np.min(widths)),
        "mmd_clk2_ratio_err": float(err2),
        "mmd_power_mw": power * 1e3,
        "_mmd_main_counts": counts,
    }


def fmax_trial(ctx: Ctx, drv: drive.Driver, name: str, freq: float, tmax: float
               ) -> tuple[bool, str]:
    """One fmax trial: from reset at freq through FMAX_SEQ. Passes when every cycle counts its
    ratio, out rises on the 9th rising clock edge and clk2 counts two clock edges a period."""
    data, sched = _ratio_run(ctx, drv, name, freq, FMAX_SEQ, tmax)
    clk = _edges(data, 1, ctx.vdd)
    out = _edges(data, 2, ctx.vdd)
    clk2 = _edges(data, 3, ctx.vdd)
    errors, counts, _ = ratio_errors(clk, out, sched, len(FMAX_SEQ))
    if errors:
        return False, f"{errors} wrong cycles (counts {counts.tolist()})"
    # the latency from reset must be the designed one: a ripple path that settles one input
    # period late (above the first failing band) can be caught a period later and still count
    # right, but it moves the first output edge
    first = first_edge_index(clk, out)
    if first != FIRST_EDGE:
        return False, f"first output edge after {first} clock edges"
    if clk2.size < 2 or clk2_ratio_error(clk, clk2, clk2[0], out[-1]) != 0:
        return False, "clk2 is not clk / 2"
    return True, "pass"


def _fmax(ctx: Ctx, drv: drive.Driver, results: dict) -> dict[str, float]:
    f_band = F_BAND.get(ctx.corner, F_BAND["tt"])
    tmax = TMAX_FAST_PER_HZ / f_band
    f_start = f_band
    dco = results.get("fmax_mhz")
    if dco is not None and math.isfinite(dco) and dco * 1e6 > f_start:
        f_start = dco * 1e6
    runs = {"k": 0}

    def run(f, step):
        runs["k"] += 1
        return fmax_trial(ctx, drv, f"mmd_fmax_{runs['k']}", f, step)[0]

    def trial(f):
        # the start lies far below the races: the 468.75 MHz runs' step, and the fast one if
        # it fails there
        if f == f_start and run(f, TMAX_SLOW):
            return True
        return run(f, tmax)

    lo, hi, tried = search_fmax(trial, f_start)
    return {"mmd_fmax_mhz": lo / 1e6, "mmd_fmax_step_mhz": (hi - lo) / 1e6,
            "_mmd_fmax_tried": tried}


def _restart(ctx: Ctx, drv: drive.Driver) -> dict[str, float]:
    temp = f".temp {RESTART_TEMP:g}\n"
    freq = F_LOOP
    bits_sched = [(0.0, RESTART_N)]
    # 1. run: out of reset, 13 clock periods (the divider stops mid-cycle), clock stops high,
    #    rst rises 5 ns later; the state 1 ns after that is handed on.
    falls, rises = clock_edges(3e-9, [1.0 / freq] * RESTART_RUN_PERIODS)
    t_stop_clk = rises[-1]
    t_rst_on = t_stop_clk + 5e-9
    t1 = t_rst_on + 1e-9
    src = sources(drv, pwl_text(clock_points(falls, rises)), [(1e-9, 0), (t_rst_on, 1)], 1,
                  bits_sched)
    name = "mmd_restart_run"
    tran = f".tran {TMAX_SLOW:.3e} {t1:.6e} {t1 - 0.2e-9:.6e} {TMAX_SLOW:.3e}"
    folder = run_deck(ctx, name, _deck(src, tran, _raw_save(name), temp))
    ic1 = node_ic_lines(folder / f"{name}.raw")
    # 2. hold: rst high, clock stopped high, 10 us from the state above
    name = "mmd_restart_hold"
    src = sources(drv, "{vdd}", [], 1, bits_sched)
    tran = f".tran 10n {HOLD_S:.6e} {HOLD_S - 20e-9:.6e} 10n uic"
    folder = run_deck(ctx, name, _deck(src, tran, _raw_save(name), temp + ic1))
    ic2 = node_ic_lines(folder / f"{name}.raw")
    # 3. restart: rst falls at 1 ns, the clock starts RESTART_GAP_S later
    n_rises = FIRST_EDGE + RESTART_N * RESTART_CYCLES + 2
    falls, rises = clock_edges(1e-9 + RESTART_GAP_S, [1.0 / freq] * n_rises)
    t_stop = rises[FIRST_EDGE - 1 + RESTART_N * RESTART_CYCLES] + max(1.5 / freq, 1e-9)
    src = sources(drv, pwl_text(clock_points(falls, rises)), [(1e-9, 0)], 1, bits_sched)
    data = _wave_run(ctx, "mmd_restart", src, t_stop, TMAX_SLOW, extra=temp + ic2,
                     tran_extra=" uic")
    clk = _edges(data, 1, ctx.vdd)
    out = _edges(data, 2, ctx.vdd)
    clk2 = _edges(data, 3, ctx.vdd)
    ok, why = restart_check(clk, out, clk2, RESTART_N, RESTART_CYCLES)
    return {"mmd_restart_ok": 1.0 if ok else 0.0, "_mmd_restart_reason": why}


MAIN_FIGURES = ("mmd_ratio_errors", "mmd_pulse_ns", "mmd_clk2_ratio_err", "mmd_power_mw")
ALL_FIGURES = MAIN_FIGURES + ("mmd_fmax_mhz", "mmd_fmax_step_mhz", "mmd_restart_ok")


def run(ctx: Ctx, results: dict) -> dict[str, float]:
    """The part's figures at this corner. In a mismatch sample only the 468.75 MHz run is made
    (its four figures): the fmax search and the 125 C restart are corner checks."""
    figures: dict[str, float] = {}
    drv = drive.for_bench(ctx, results)
    try:
        figures.update(_main(ctx, drv))
        if not ctx.sampled:
            figures.update(_fmax(ctx, drv, results))
            tried = figures["_mmd_fmax_tried"]
            print("# mmd fmax trials: " + ", ".join(
                f"{f / 1e6:.0f} MHz {'pass' if ok else 'fail'}" for f, ok in sorted(tried.items())),
                flush=True)
            figures.update(_restart(ctx, drv))
            print(f"# mmd restart at {RESTART_TEMP:g} C: {figures['_mmd_restart_reason']}",
                  flush=True)
    except ValueError as err:
        raise SimError(f"mmd: {err}") from err
    for key in (MAIN_FIGURES if ctx.sampled else ALL_FIGURES):
        if key not in figures:
            raise SimError(f"mmd: figure {key} was not measured")
    return figures
