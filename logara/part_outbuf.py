"""Output buffer parts: duty at the 0.5 pF load on the real ring (blocks), the oe gate (outbuf)."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from logara import drive, part_dco, routes
from logara import measure as M
from logara.spice import Ctx, SimError, read_wrdata, run_deck

N_BANDS = 48
F_BITS = {"f1": 4, "f2": 32, "f3": 16}
MID = {"f1": 2, "f2": 16, "f3": 8}
TARGETS_MHZ = (600.0, 400.0)   # run 1's two segments, in this order
LOAD_PF = 0.5                  # clock-tree load at the buffer's output (the bench's, not the leaf's)
# ring runs: 20 ps, reltol 1e-3; detail's duty_step_error_pct holds it against 5 ps, reltol 1e-4
RING_SIM = part_dco.Sim(20e-12, 1e-3)
FINE_SIM = part_dco.Sim(5e-12, 1e-4)
SKIP_PERIODS = 1.0             # periods after (re)start before the measured window opens
DUTY_PERIODS = 2               # whole periods measured in each segment (noiseless: all alike)
RUNT_FRACTION = 0.4            # a pulse shorter than this share of a period is a runt
N_TOGGLES = 16
TOGGLE_PERIODS = 3 + 1.0 / 16  # oe toggles every this many ring periods
GATE_MAX_STEP = 5e-12
# oe and the ring's enable falling: the real ring, near 468.75 MHz
STOP_BAND = 6                  # at mid fine band 0 is 1.317 ns at tt and band 7 2.311 ns
STOP_PERIOD_GUESS = 2.17e-9    # band 6 at tt: schedules the order deck only
STOP_PHASES = 8                # restarts of the together deck, one an eighth of a period apart
ORDER_PHASES = 4               # oe falls of the order deck, a quarter of a period apart
OE_ON_PERIODS = 2              # oe rises this long after a start
FALL_PERIODS = 5               # the first fall after a start
ORDER_TOGGLE_PERIODS = 6       # oe falls this often in the order deck, plus the phase step
PARKED = 4e-9                  # the ring stands stopped before the next start
REF_CYCLE = 20e-9              # the logic's 50 MHz reference
ORDER_DELAY = 2 * REF_CYCLE    # the enable falls two reference cycles after oe


# ------------------------------------------------------------------ codes (tested)
def choose_code(band_periods_ns, t_min_ns: float, target_mhz: float,
                fine_steps_ps: dict | None = None) -> tuple[int, dict, float]:
    """Band, fine code and predicted period (ns) for a target frequency.

    The band is the one whose mid-fine period is nearest the target (band 0 when the target is
    faster). The fine stages then trim the rest from mid:
    - with fine_steps_ps (mean period step of one code of each stage, ps: {"f1": .., "f2": ..,
      "f3": ..}), greedily: F1 by whole steps, then F2, then F3, each clamped to its range;
    - without, the fine word is taken as linear from all-zero (band 0: t_min_ns) through mid
      and on to all-one with the same slope, and every stage is set to the same fraction of its
      way from mid toward zero or full.
    Targets beyond the fine range clamp at all-zero or all-one (the predicted period then is
    the clamped one, not the target).
    """
    p = np.asarray(band_periods_ns, dtype=float)
    if p.size != N_BANDS or not np.all(np.isfinite(p)):
        raise ValueError(f"need {N_BANDS} finite band periods, got {p.size}")
    half_span = p[0] - t_min_ns          # mid fine to all-zero, in ns
    if not half_span > 0:
        raise ValueError(f"t_min {t_min_ns} ns is not below band 0 at mid fine ({p[0]} ns)")
    target = 1e3 / target_mhz
    band = int(np.argmin(np.abs(p - target)))
    code = {}
    if fine_steps_ps:
        rest = (target - p[band]) * 1e3   # ps still to move
        pred = p[band] * 1e3
        for s in ("f1", "f2", "f3"):
            step = float(fine_steps_ps[s])
            if not step > 0:
                raise ValueError(f"fine step of {s} must be positive, got {step}")
            n = int(np.clip(round(rest / step), -MID[s], F_BITS[s] - MID[s]))
            code[s] = MID[s] + n
            rest -= n * step
            pred += n * step
        return band, code, float(pred * 1e-3)
    x = float(np.clip((target - p[band]) / half_span, -1.0, 1.0))
    for s, mid in MID.items():
        room = mid if x < 0 else F_BITS[s] - mid
        code[s] = int(round(mid + x * room))
    return band, code, float(p[band] + x * half_span)


# ------------------------------------------------------------------ measurements (tested)
def duty_pct(t, v, vdd: float, t0: float, t1: float, min_cycles: int = DUTY_PERIODS) -> float:
    """Duty cycle in % at vdd/2 over the whole cycles inside [t0, t1]; needs min_cycles."""
    rises = M.crossings(t, v, vdd / 2, "rise")
    w = M.whole_cycle_window(rises, t0, t1)
    if w.cycles < min_cycles:
        raise ValueError(f"{w.cycles} whole cycles in the window, {min_cycles} needed")
    return 100.0 * M.duty(t, v, vdd / 2, w.start, w.end).mean


def worst_edge_ps(t, v, vdd: float, t0: float, t1: float) -> float:
    """Worst 10-90 % rise or fall time in ps inside [t0, t1] (full transitions only)."""
    sel = (t >= t0) & (t <= t1)
    er = M.edge_rate(t[sel], v[sel], 0.0, vdd)
    return 1e12 * max(er.rise, er.fall)


def count_runts(t, v, vdd: float, period: float, t0: float, t1: float,
                fraction: float = RUNT_FRACTION) -> int:
    """Pulses (high or low) at vdd/2 narrower than fraction*period, or not reaching 90 % (high)
    or 10 % (low) of vdd, inside [t0, t1]; also dips that cross 25 %/75 % but not 50 %."""
    sel = (t >= t0) & (t <= t1)
    ts, vs = t[sel], v[sel]
    n = 0
    if M.crossings(ts, vs, vdd / 2, "both").size >= 2:  # at least one whole pulse
        n = M.runts(ts, vs, vdd / 2, fraction * period, "both", swing=(0.1 * vdd, 0.9 * vdd))
    # excursions that never reach mid-rail: up through 25 % and back, or down through 75 % and back
    for lev, edge in ((0.25 * vdd, "rise"), (0.75 * vdd, "fall")):
        cr = M.crossings(ts, vs, lev, "both")
        mid = M.crossings(ts, vs, vdd / 2, "both")
        for a, b in zip(cr[:-1], cr[1:]):
            if np.any((mid > a) & (mid < b)):
                continue
            va = np.interp(0.5 * (a + b), ts, vs)
            if (edge == "rise" and va > lev) or (edge == "fall" and va < lev):
                n += 1
    return int(n)


def toggle_times(t_first: float, period: float, n: int = N_TOGGLES,
                 every: float = TOGGLE_PERIODS) -> np.ndarray:
    """Times of the oe toggles: every `every` periods from t_first."""
    return t_first + period * every * np.arange(n)


def toggle_phases(toggles, in_rises, period: float) -> np.ndarray:
    """Phase (0..1) of each toggle after the last rising edge of the ring before it."""
    r = np.asarray(in_rises, dtype=float)
    out = []
    for x in np.asarray(toggles, dtype=float):
        before = r[r <= x]
        if before.size == 0:
            raise ValueError(f"no ring edge before the toggle at {x:.6g} s")
        out.append(((x - before[-1]) / period) % 1.0)
    return np.array(out)


def input_cap_ff(t, i_in, vdd: float, t0: float, t1: float) -> float:
    """Charge drawn by the input over [t0, t1] (one full edge) over vdd, in fF."""
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 3:
        raise ValueError("input edge window holds too few points")
    q = abs(float(np.trapezoid(i_in[sel], t[sel])))
    return 1e15 * q / vdd


@dataclass
class Schedule:
    """Level changes of the ring's enable and of oe after the first start (ramps begin at each
    time), the end of each segment (one oe fall a segment) and the run's end."""
    en_changes: list[tuple[float, int]]
    oe_changes: list[tuple[float, int]]
    ends: list[float]
    end_at: float


def together_schedule(period: float, start: float, n: int = STOP_PHASES) -> Schedule:
    """n starts of the ring. After each, oe rises OE_ON_PERIODS later, then oe and the enable
    fall at once FALL_PERIODS + k/n periods after the start; the ring stands PARKED, and the
    segment ends at the next start."""
    en, oe, ends = [], [], []
    for k in range(n):
        fall = start + (FALL_PERIODS + k / n) * period
        if k:
            en.append((start, 1))
        oe += [(start + OE_ON_PERIODS * period, 1), (fall, 0)]
        en.append((fall, 0))
        start = fall + PARKED
        ends.append(start)
    return Schedule(en, oe, ends, start)


def order_schedule(period: float, start: float, n: int = ORDER_PHASES) -> Schedule:
    """One run of the ring. oe falls n times, ORDER_TOGGLE_PERIODS + 1/n periods apart, and rises
    again OE_ON_PERIODS after each fall but the last; the enable falls ORDER_DELAY after the
    last, and the ring stands PARKED."""
    oe, ends = [], []
    for k in range(n):
        fall = start + (FALL_PERIODS + k * (ORDER_TOGGLE_PERIODS + 1 / n)) * period
        oe.append((fall, 0))
        if k < n - 1:
            rise = fall + OE_ON_PERIODS * period
            oe.append((rise, 1))
            ends.append(rise)
    stop = oe[-1][0] + ORDER_DELAY
    ends.append(stop + PARKED)
    return Schedule([(stop, 0)], oe, ends, stop + PARKED)


def stop_segments(t, v_in, v_out, v_oe, v_en, vdd: float, period: float, ends) -> list[dict]:
    """For each fall of oe (one a segment, each segment ending at `ends`): its phase after the
    ring's last rising edge, the runts at the output from 1.5 periods before it, the output's
    edges after it, the output's level at the segment's end, and the enable's fall after oe's
    (None when the enable did not fall within the segment). Each segment must show an output
    pulse in the two periods before oe fell, and a segment in which the enable fell must end with
    the ring stopped (no ring edge in the second half of the time from the enable's fall)."""
    ends = np.asarray(ends, dtype=float)
    if t[-1] < ends[-1] * (1 - 1e-9):
        raise ValueError(f"the run ends at {t[-1]:.6g} s, before its last segment "
                         f"({ends[-1]:.6g} s)")
    oe_falls = M.crossings(t, v_oe, vdd / 2, "fall")
    if oe_falls.size != ends.size:
        raise ValueError(f"oe fell {oe_falls.size} times, {ends.size} planned")
    en_falls = M.crossings(t, v_en, vdd / 2, "fall")
    in_edges = M.crossings(t, v_in, vdd / 2, "both")
    out_rises = M.crossings(t, v_out, vdd / 2, "rise")
    out_edges = M.crossings(t, v_out, vdd / 2, "both")
    phases = toggle_phases(oe_falls, M.crossings(t, v_in, vdd / 2, "rise"), period)
    out = []
    for a, b, phase in zip(oe_falls, ends, phases):
        if not b > a:
            raise ValueError(f"oe fell at {a:.6g} s, after its segment's end {b:.6g} s")
        if not np.any((out_rises > a - 2 * period) & (out_rises < a)):
            raise ValueError(f"no output pulse in the two periods before oe fell at {a:.6g} s")
        en = en_falls[(en_falls > a - 1e-9) & (en_falls < b)]
        if en.size > 1:
            raise ValueError(f"the enable fell {en.size} times in the segment from {a:.6g} s")
        if en.size and np.any((in_edges > 0.5 * (en[0] + b)) & (in_edges <= b)):
            raise ValueError(f"the ring still runs {b - en[0]:.3g} s after its enable fell")
        out.append({"phase": float(phase),
                    "runts": count_runts(t, v_out, vdd, period, a - 1.5 * period, b),
                    "edges": int(((out_edges > a) & (out_edges <= b)).sum()),
                    "end_v": float(np.interp(b, t, v_out)),
                    "en_after": float(en[0] - a) if en.size else None})
    return out


def stop_figures(segments: list[dict], vdd: float, n_phases: int) -> dict[str, float]:
    """Runts in all, the highest end level and the count of high ends over the segments whose
    enable fell, the most edges after an oe fall, the n_phases-ths of a period the oe falls
    covered, and the largest distance from oe's fall to the enable's."""
    stopped = [s for s in segments if s["en_after"] is not None]
    if not stopped:
        raise ValueError("the enable fell in no segment")
    phases = np.array([s["phase"] for s in segments])
    return {"runts": float(sum(s["runts"] for s in segments)),
            "end_v": max(s["end_v"] for s in stopped),
            "high_ends": float(sum(s["end_v"] > vdd / 2 for s in stopped)),
            "edges": float(max(s["edges"] for s in segments)),
            "phases": float(np.unique(np.floor(phases * n_phases + 1e-9) % n_phases).size),
            "en_after": max(abs(s["en_after"]) for s in stopped)}


# ------------------------------------------------------------------ decks
def divider_load(node: str, drv: drive.Driver) -> list[str]:
    """Deck lines: the real divider on the ring node, running at N = 9, and the routes."""
    lines = ["Vmmd vmmd 0 {vdd}"]
    lines += [drv.drive(n, f"DC {v}").rstrip() for n, v in
              (("mmd_rst", 0), ("mmd_p0", "{vdd}"), ("mmd_p1", 0), ("mmd_p2", 0))]
    lines += [f"Xmmd {node} mmd_rst mmd_p0 mmd_p1 mmd_p2 fdiv clk2 vmmd 0 mmd",
              routes.route("dco_out", node).rstrip(), routes.route("fdiv").rstrip(),
              routes.route("clk2").rstrip()]
    return lines


def lines(items: list[str]) -> str:
    return "".join(x + "\n" for x in items)


def gate_deck(period: float, toggles: np.ndarray, tstop: float, out_file: str,
              drv: drive.Driver) -> str:
    """Ring-like source at `period` driving the buffer; oe starts high and its source crosses
    half-way at `toggles`."""
    changes = [(x, k % 2) for k, x in enumerate(toggles)]  # 0, 1, 0, ...
    edge = 0.1 * period
    return f"""* oe gate: ring-like source (pulse and two inverters) at {period * 1e9:.4f} ns
Vsrc vsrc 0 {{vdd}}
Vbuf vbuf 0 {{vdd}}
Vp p 0 PULSE(0 {{vdd}} 0.1n {edge:.4g} {edge:.4g} {period / 2 - edge:.6g} {period:.6g})
* the fine stage's output stage (inverter 6/7 um) after a small inverter
{drive.inverter_pair("p", "ring", "r", (1.0, 2.0), (6.0, 7.0), "vsrc")}{lines(divider_load("ring", drv))}Vsense ring in 0
{drv.comment()}{drv.drive("oe", drv.pwl(changes, 1))}Xbuf in oe out vbuf 0 outbuf
Cload out 0 {LOAD_PF}p
.options method=trap
.tran {GATE_MAX_STEP:.3g} {tstop:.6e} 0 {GATE_MAX_STEP:.3g}
.control
set wr_singlescale
run
wrdata {out_file} v(in) v(out) v(oe) i(Vsense)
.endc
"""


# ------------------------------------------------------------------ the part
def _targets(results: dict) -> list[tuple[int, dict, float]]:
    """(band, fine code, predicted period) for 600 and 400 MHz from the DCO part's tables of
    the same bench run."""
    missing = [k for k in ("_dco_band_period_ns", "t_min_ns", "_dco_fine_ps") if k not in results]
    if missing:
        raise SimError("duty part: the DCO part left no " + ", ".join(missing))
    bands, t_min = np.asarray(results["_dco_band_period_ns"]), float(results["t_min_ns"])
    fine = results["_dco_fine_ps"]
    steps = {s: fine[f"{s}_step"] for s in F_BITS}
    return [choose_code(bands, t_min, f, steps) for f in TARGETS_MHZ]


def ring_figures(t, v_ring, v_out, i_buf, times, vdd: float) -> dict[str, float]:
    """Duty at the load and at the ring node, period, edges and (first segment) the buffer's
    power, for each segment of a ring run."""
    fig: dict[str, float] = {}
    edges = []
    rises = M.crossings(t, v_ring, vdd / 2, "rise")
    for k, (t0, t1) in enumerate(times):
        r = rises[(rises > t0) & (rises <= t1)]
        if r.size < 2:
            raise ValueError(f"ring segment {k}: fewer than 2 ring edges")
        per = float(r[-1] - r[-2])
        w0 = t0 + SKIP_PERIODS * per
        fig[f"duty_{k}"] = duty_pct(t, v_out, vdd, w0, t1)
        fig[f"ring_duty_{k}"] = duty_pct(t, v_ring, vdd, w0, t1)
        fig[f"period_{k}"] = M.mean_period(t, v_out, vdd / 2, w0, t1, DUTY_PERIODS)
        edges.append(worst_edge_ps(t, v_out, vdd, w0, t1))
        if k == 0:
            win = M.whole_cycle_window(rises, w0, t1)
            fig["power_mw"] = 1e3 * M.supply_power(t, i_buf, vdd, win.start, win.end)
    fig["edge_ps"] = max(edges)
    return fig


def ring_at(name: str, band: int, code: dict, period: float, sim) -> "part_dco.Ring":
    """The ring (its coarse leaf pruned to the band, the buffer whole, the divider by its input
    stage) held at one code for the start, SKIP_PERIODS and DUTY_PERIODS, its buffer's output
    and power written."""
    n = int(SKIP_PERIODS + DUTY_PERIODS) + 3
    states = [part_dco.State(code["f1"], code["f2"], code["f3"], "run") for _ in range(n)]
    return part_dco.Ring(name, band, states, True, ("out", "rise"), ["out", "clk_out", "i_buf"],
                         sim, 1.1 * period, whole_loads=("outbuf",))


def _run_figures(ctx: Ctx, run) -> dict[str, float]:
    w = run.wave
    try:
        return ring_figures(run.t, w["out"], w["clk_out"], -w["i_buf"],
                            [(part_dco.EN_AT, run.t[-1])], ctx.vdd)
    except ValueError as err:
        raise SimError(f"{run.name}: {err}") from err


def _ring_figures(ctx: Ctx, drv: drive.Driver, rings: list) -> list[dict[str, float]]:
    return [_run_figures(ctx, run) for run in part_dco.run_all(ctx, drv, rings)]


def stop_ring(name: str, schedule: Schedule, period: float) -> "part_dco.Ring":
    """The ring at STOP_BAND, mid fine, its enable and oe as scheduled, the buffer whole."""
    states = [part_dco.State(MID["f1"], MID["f2"], MID["f3"], "run") for _ in range(2)]
    return part_dco.Ring(name, STOP_BAND, states, True, ("out", "rise"),
                         ["out", "clk_out", "oe", "en"], RING_SIM, period,
                         whole_loads=("outbuf",), en_changes=tuple(schedule.en_changes),
                         oe_changes=tuple(schedule.oe_changes), end_at=schedule.end_at)


def _stop_figures(ctx: Ctx, run, schedule: Schedule, period: float, n_phases: int) -> dict:
    w = run.wave
    try:
        segments = stop_segments(run.t, w["out"], w["clk_out"], w["oe"], w["en"], ctx.vdd,
                                 period, schedule.ends)
        return stop_figures(segments, ctx.vdd, n_phases)
    except ValueError as err:
        raise SimError(f"{run.name}: {err}") from err


def duty(ctx: Ctx, results: dict) -> dict[str, float]:
    """Bench blocks: the real ring at 600 and 400 MHz drives the buffer into 0.5 pF."""
    drv = drive.for_bench(ctx, results)
    tags = [f"{x:.0f}" for x in TARGETS_MHZ]
    rings = [ring_at(f"outbuf_{tag}", band, code, est_ns * 1e-9, RING_SIM)
             for tag, (band, code, est_ns) in zip(tags, _targets(results))]
    figs = _ring_figures(ctx, drv, rings)
    out = {f"duty_{tag}_pct": f["duty_0"] for tag, f in zip(tags, figs)}
    out.update({f"outbuf_f{tag}_mhz": 1e-6 / f["period_0"] for tag, f in zip(tags, figs)})
    out.update({f"outbuf_ring_duty_{tag}_pct": f["ring_duty_0"] for tag, f in zip(tags, figs)})
    out["outbuf_edge_ps"] = max(f["edge_ps"] for f in figs)
    out["outbuf_power_mw"] = figs[0]["power_mw"]
    return out


def gate_figures(t, v_in, v_out, v_oe, i_in, period: float, t_first: float, vdd: float
                 ) -> dict[str, float]:
    """Runts, oe phases covered and input capacitance from the gate run; pulses must pass while
    oe is high and stop within two periods of oe falling."""
    in_rises = M.crossings(t, v_in, vdd / 2, "rise")
    oe_cross = M.crossings(t, v_oe, vdd / 2, "both")
    if oe_cross.size != N_TOGGLES:
        raise ValueError(f"oe crossed mid-rail {oe_cross.size} times, {N_TOGGLES} planned")
    phases = toggle_phases(oe_cross, in_rises, period)
    octants = np.unique(np.floor(phases * 16).astype(int)).size
    out_rises = M.crossings(t, v_out, vdd / 2, "rise")
    for k in range(N_TOGGLES - 1):
        a, b = oe_cross[k], oe_cross[k + 1]
        if k % 2 == 1:  # oe rose at a
            if not np.any((out_rises > a) & (out_rises < b)):
                raise ValueError(f"no output pulse while oe was high ({a:.4g}..{b:.4g} s)")
        else:           # oe fell at a
            n = int(((out_rises > a + 2.0 * period) & (out_rises < b)).sum())
            if n:
                raise ValueError(f"{n} output pulses while oe was low ({a:.4g}..{b:.4g} s)")
    runts = count_runts(t, v_out, vdd, period, t_first - 1.5 * period, t[-1])
    r_in = in_rises[in_rises > 2 * period]
    if r_in.size == 0:
        raise ValueError("no input edge after the first two periods")
    cin = input_cap_ff(t, i_in, vdd, r_in[0] - 0.25 * period, r_in[0] + 0.25 * period)
    return {"outbuf_runts": float(runts), "outbuf_oe_phases": float(octants), "outbuf_cin_ff": cin}


def detail(ctx: Ctx, results: dict) -> dict[str, float]:
    """Bench outbuf: the oe gate at 600 MHz, and the duty run's accuracy on the real ring."""
    drv = drive.for_bench(ctx, results)
    period = 1.0 / TARGETS_MHZ[0] / 1e6
    t_first = 0.1e-9 + 4.3 * period
    toggles = toggle_times(t_first, period)
    folder = run_deck(ctx, "outbuf_gate", gate_deck(period, toggles, toggles[-1] + 6 * period,
                                                    "gate.txt", drv))
    g = read_wrdata(folder / "gate.txt")
    try:
        out = gate_figures(g[:, 0], g[:, 1], g[:, 2], g[:, 3], g[:, 4], period, t_first, ctx.vdd)
    except ValueError as err:
        raise SimError(f"outbuf gate run: {err}") from err
    # the fastest band at mid fine, at the duty run's settings and at a quarter step;
    # beside them the new order: oe falls, the enable two reference cycles later
    mid = dict(MID)
    order = order_schedule(STOP_PERIOD_GUESS, part_dco.EN_AT)
    runs = part_dco.run_all(ctx, drv, [ring_at("outbuf_acc", 0, mid, 2.0e-9, RING_SIM),
                                       ring_at("outbuf_acc_fine", 0, mid, 2.0e-9, FINE_SIM),
                                       stop_ring("outbuf_order", order, STOP_PERIOD_GUESS)])
    coarse, fine = (_run_figures(ctx, run) for run in runs[:2])
    out["outbuf_duty_step_error_pct"] = coarse["duty_0"] - fine["duty_0"]
    out["outbuf_period_step_error_pct"] = 100.0 * (coarse["period_0"] / fine["period_0"] - 1.0)
    # the ring's period before oe first fell places the together deck's falls
    r = runs[2]
    try:
        stop_period = M.mean_period(r.t, r.wave["out"], ctx.vdd / 2,
                                    part_dco.EN_AT + OE_ON_PERIODS * STOP_PERIOD_GUESS,
                                    order.oe_changes[0][0], min_cycles=2)
    except ValueError as err:
        raise SimError(f"outbuf_order: {err}") from err
    figs = {"order": _stop_figures(ctx, r, order, stop_period, ORDER_PHASES)}
    together = together_schedule(stop_period, part_dco.EN_AT)
    run = part_dco.run_ring(ctx, drv, stop_ring("outbuf_stop", together, stop_period))
    figs["stop"] = _stop_figures(ctx, run, together, stop_period, STOP_PHASES)
    out["outbuf_stop_period_ns"] = 1e9 * stop_period
    for tag, f in (("stop", figs["stop"]), ("order", figs["order"])):
        for key in ("runts", "end_v", "high_ends", "edges", "phases"):
            out[f"outbuf_{tag}_{key}"] = f[key]
    out["outbuf_stop_skew_ps"] = 1e12 * figs["stop"]["en_after"]
    out["outbuf_order_en_after_ns"] = 1e9 * figs["order"]["en_after"]
    return out
