"""The loop bench at N = 9.375: the fit, settling runs on the model's deck, the transistor run."""
from __future__ import annotations

import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np

from logara import drive, measure, model
from logara.loopdeck import (
    BLOCKS, FINE_CODES, N_TARGET, OPEN_FAST, REF_PERIOD, STEP_CYCLE, SUPPLIES, TAIL_MAX, TMAX, Setup,
    Table, deck_cpu, fit, run_loop)
from logara.spice import Ctx, SimError

# settling runs
SETTLE_FIRST = 8                # decisions start at this reference cycle after the start
SETTLE_DWELL = 32               # decisions a gear (GEAR_DWELL of rtl/logara_ctrl.sv)
SETTLE_TRACK = 32               # decisions at the tracking gear over which the hold is judged
SETTLE_STEP = 150e-12           # phase step of the settling runs
# transistor run: the start command is taken at R0, the divider released at R4, decisions are
# used from R8, and with a lock window of 2 oe rises at R9; the step written at R6 meets the
# edge judged at R8 (K_STEP), and the power is read from R10 on. The step is STEP_BANDS settle
# bands (SETTLE_PROP proportional steps at TR_GEAR): at gear 3 about 240 ps, whose slew and
# undershoot the transistor runs end by cycle 28 at every corner (36-cycle runs at 10 ps).
TR_CYCLES = 30
TR_GEAR = 3                     # its gear: the limit cycle stays within TAIL_MAX
STEP_BANDS = 5.2                # the phase step, in settle bands (at least five)
TR_LOCK_WINDOW = 2
K_STEP = STEP_CYCLE + 2         # the first judged edge that carries it
SIGN_FLOOR = 5e-12              # detector signs are judged only beyond this error
END_CYCLES = 3                  # the response's start and end, in judged cycles
# make loop
FULL_CYCLES = 100              # as the settling runs: the lock must assert and hold in it
COUNT_WINDOW = 64               # the ring must make 600 +/- 1 cycles in the last 64

# ---------------------------------------------------------------- start timing
START_CYCLES = 8       # reference cycles of the start-up run after the start command


def first_error(res: dict, vdd: float) -> tuple[float, float]:
    """The first detector edge after the start: its timing error and its reference edge."""
    c = res["cols"]
    t = c["time"]
    ref_r = measure.crossings(t, c["v(ref)"], vdd / 2, "rise")
    ck_r = measure.crossings(t, c["v(ck)"], vdd / 2, "rise")
    ck_r = ck_r[ck_r > res["t_start"]]
    if not len(ck_r):
        raise SimError("the start-up run made no detector edge to time")
    j = int(np.argmin(np.abs(ref_r - ck_r[0])))
    return float(ck_r[0] - ref_r[j]), float(ref_r[j])


def place_start(ctx: Ctx, drv: drive.Driver, setup: Setup, table: Table) -> tuple[Setup, float]:
    """Time the first detector edge with every block a fitted stand-in (seconds of simulation),
    and step the reference once before that edge so that the loop starts in lock."""
    pre = run_loop(ctx, drv, "start", replace(setup, step_codes=0), set(), START_CYCLES, table.params())
    e0, r_first = first_error(pre, ctx.vdd)
    return replace(setup, ref_step=e0, ref_step_after=r_first - REF_PERIOD / 4), e0


# ---------------------------------------------------------------- the loop deck's accuracy
ACC_CYCLES = 3         # reference cycles of the open-loop runs after the start command
ACC_Q_CYCLES = 2       # the quarter-step run's: oe rises as the ring starts, no low periods
ACC_FROM = 10e-9       # ring periods read from this long after oe rises ...
ACC_LOW_FROM = 6e-9    # ... and with oe low from this long after the cycle before it began
ACC_RELTOL = 1e-4      # the quarter-step run's reltol (the loop deck's default is 1e-3)


def open_loop_periods(res: dict, vdd: float, low_needed: bool = True) -> tuple[np.ndarray, np.ndarray]:
    """The ring's periods in an open-loop run: with oe low in the reference cycle before oe
    rose (OL_START), and with oe high from ACC_FROM after it rose."""
    c = res["cols"]
    oe_up = measure.crossings(c["time"], c["v(oe)"], vdd / 2, "rise")
    if not len(oe_up):
        raise SimError(f"{res['name']}: oe never rose in the open-loop run")
    ring = _edges(c, "v(dco_out)", vdd)
    low = ring[(ring > oe_up[0] - REF_PERIOD + ACC_LOW_FROM) & (ring < oe_up[0])]
    high = ring[ring > oe_up[0] + ACC_FROM]
    if len(high) < 10 or (low_needed and len(low) < 4):
        raise SimError(f"{res['name']}: {len(low)} ring edges with oe low and {len(high)} with "
                       "oe high to read periods from")
    return np.diff(low), np.diff(high)


def open_loop_run(ctx: Ctx, drv: drive.Driver, setup: Setup, table: Table, tag: str,
                  tmax: float = TMAX, reltol: float | None = None, low: bool = True
                  ) -> tuple[np.ndarray, np.ndarray]:
    """The transistor run's deck in the open-loop test mode at the table's stored code: the
    ring's periods with oe low, then high; low False: oe high only, a shorter run."""
    w = table.n2_w * setup.k23 + table.n3_w
    ol = replace(setup, open_loop=True, integ=w, step_codes=0, ref_step=0.0,
                 open_fast=OPEN_FAST if low else OPEN_FAST + 1)
    res = run_loop(ctx, drv, tag, ol, set(BLOCKS), ACC_CYCLES if low else ACC_Q_CYCLES,
                   table.params(), tmax=tmax, reltol=reltol)
    return open_loop_periods(res, ctx.vdd, low)


def table_on_loop_deck(ctx: Ctx, drv: drive.Driver, setup: Setup, table: Table
                       ) -> tuple[Table, np.ndarray, dict[str, float]]:
    """The table's period at its stored code, and the enable's shift, read on the transistor
    run's own deck and step (open loop)."""
    low, p = open_loop_run(ctx, drv, setup, table, "acc")
    t_fit = float(table.period(table.n2_w, table.n3_w, True, loop_step=True))
    t_w = float(np.mean(p))
    shift = float(np.mean(low)) - t_w
    new = replace(table, t_w=t_w, oe_low_step=shift)
    ps = 1e12
    figs = {"acc_period_ps": t_w * ps, "acc_spread_ps": float(np.ptp(p)) * ps,
            "acc_fit_table_err_ps": (t_w - t_fit) * ps,
            "acc_oe_low_ps": shift * ps, "acc_fit_oe_low_ps": table.oe_low_step * ps,
            "acc_low_periods": float(len(low))}
    return new, p, figs


def deck_accuracy(p: np.ndarray, q: np.ndarray, table: Table) -> dict[str, float]:
    """The open-loop periods at the run's step (p) against a quarter of it with reltol
    ACC_RELTOL (q): the deck's accuracy, against the bound B it judges."""
    ps = 1e12
    return {"acc_period_q_ps": float(np.mean(q)) * ps,
            "acc_step_err_ps": float(np.mean(p) - np.mean(q)) * ps,
            "acc_spread_q_ps": float(np.ptp(q)) * ps,
            # a reference cycle's mean period scatters by this at the run's step (the finer
            # run shows the ring itself steady): the comparison with a table from this deck
            "acc_cycle_noise_ps": float(np.std(p) / np.sqrt(N_TARGET)) * ps,
            "acc_cycle_noise_q_ps": float(np.std(q) / np.sqrt(N_TARGET)) * ps,
            "acc_periods": float(min(len(p), len(q))), "acc_b_ps": table.b * ps}


# ---------------------------------------------------------------- analysis of a run
def _edges(c, name, vdd, edge="rise"):
    if name not in c:
        raise SimError(f"the run saved no {name}")
    return measure.crossings(c["time"], c[name], vdd / 2, edge)


def _level(c, name, times, vdd):
    """Logic level of an analog node at each time (interpolated record)."""
    return np.interp(times, c["time"], c[name]) > vdd / 2


def judged_errors(ref_r: np.ndarray, ck_r: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Reference rises that judge a detector edge (one within half a reference period), and
    that edge's timing error: (indices into ref_r, errors)."""
    if not len(ck_r):
        raise SimError("no detector clock edges")
    j = np.clip(np.searchsorted(ck_r, ref_r), 1, max(1, len(ck_r) - 1))
    j0 = np.clip(j - 1, 0, len(ck_r) - 1)
    j1 = np.clip(j, 0, len(ck_r) - 1)
    near = np.where(np.abs(ck_r[j0] - ref_r) < np.abs(ck_r[j1] - ref_r), j0, j1)
    err = ck_r[near] - ref_r
    idx = np.flatnonzero(np.abs(err) < REF_PERIOD / 2)
    return idx, err[idx]


HOLD_MIN = 16         # a lock must hold at least this many reference cycles to the end,
                      # its timing error within TAIL_MAX over them


def settle_figures(res: dict, vdd: float, window: int = HOLD_MIN) -> dict[str, float]:
    """A settling run: the lock flag asserts and holds to the end (at least HOLD_MIN cycles) with
    the timing error within TAIL_MAX over them, one detector edge a reference cycle, and every
    reference edge reached the logic."""
    c = res["cols"]
    t = c["time"]
    t_start, t_stop = res["t_start"], res["t_stop"]
    ref_r = _edges(c, "v(ref)", vdd)
    ref_r = ref_r[(ref_r > t_start - 1e-9) & (ref_r < t_stop)]
    ticks = (np.abs(np.diff((c["v(tick)"] > vdd / 2).astype(int))) > 0).sum()
    ref_all = _edges(c, "v(ref)", vdd)
    ref_all = ref_all[ref_all < t[-1] - 0.2e-9]
    out: dict[str, float] = {"ref_edges_lost": float(len(ref_all) - ticks)}
    lk = c["v(locked)"] > vdd / 2
    if lk[-1]:
        low = np.flatnonzero(~lk)
        t_lock = t[low[-1] + 1] if low.size else t[0]
        out["lock_cycle"] = (t_lock - t_start) / REF_PERIOD
    else:
        out["lock_cycle"] = -1.0
    ck_r = _edges(c, "v(ck)", vdd)
    ck_r = ck_r[ck_r > t_start]
    if not len(ck_r):
        raise SimError(f"{res['name']} made no detector clock edge")
    ref_r = ref_r[ref_r > ck_r[0] - REF_PERIOD / 2]     # from the divider's first edge on
    out["ck_edges_per_ref"] = len(ck_r) / max(1, len(ref_r))
    tail = ref_r[-window:]
    idx, err = judged_errors(tail, ck_r)
    if len(idx) < window:
        raise SimError(f"{res['name']}: {window - len(idx)} of the last {window} reference edges judged no edge")
    out["tail_error_mean_ps"] = float(np.mean(err) * 1e12)
    out["tail_error_max_ps"] = float(np.max(np.abs(err)) * 1e12)
    held = (0 <= out["lock_cycle"] <= (t_stop - t_start) / REF_PERIOD - HOLD_MIN
            and out["tail_error_max_ps"] <= TAIL_MAX * 1e12)
    one_edge = abs(len(ck_r) - len(ref_r)) <= 1
    out["locked"] = float(held and one_edge and out["ref_edges_lost"] == 0)
    out["sim_ns"] = (t_stop - t[0]) * 1e9
    out["seconds"] = res["seconds"]
    return out


def fine_counts(c: dict, times: np.ndarray, vdd: float) -> tuple[np.ndarray, np.ndarray]:
    """Bits set in F2 and F3 at each time."""
    n2 = sum(_level(c, f"v(f2_{i})", times, vdd).astype(int) for i in range(32))
    n3 = sum(_level(c, f"v(f3_{i})", times, vdd).astype(int) for i in range(16))
    return np.asarray(n2), np.asarray(n3)


def transistor_figures(res: dict, vdd: float, table: Table, k_step: int = K_STEP,
                       offset: float = 0.0) -> dict[str, float]:
    """The transistor run's checks: divider counts, detector signs, fine word moves, the ring's
    period against the table; and the supply power over whole cycles with clk_out toggling."""
    c = res["cols"]
    t = c["time"]
    t_start, t_stop = res["t_start"], res["t_stop"]
    out: dict[str, float] = {}
    ref_r = _edges(c, "v(ref)", vdd)
    ref_r = ref_r[(ref_r > t_start - 1e-9) & (ref_r < t_stop - 1e-9)]
    ring = _edges(c, "v(dco_out)", vdd)
    fdiv = _edges(c, "v(fdiv)", vdd)
    ck = _edges(c, "v(ck)", vdd)
    ck = ck[ck > t_start]
    fdiv = fdiv[fdiv > t_start]
    if not len(ck):
        raise SimError("the transistor run made no detector clock edge")
    judged_refs = ref_r[ref_r > ck[0] - REF_PERIOD / 2]
    out["ck_edges_per_ref"] = np.sum(ck < ref_r[-1] + REF_PERIOD / 2) / max(1, len(judged_refs))
    # exactly one detector edge within half a reference period of each judged reference edge
    per_ref = [int(np.sum(np.abs(ck - r) < REF_PERIOD / 2)) for r in judged_refs]
    out["ck_cycles_not_one"] = float(sum(n != 1 for n in per_ref))
    # divider: ring edges between divider edges against 8 + p written a reference cycle earlier
    p_at = lambda tt: sum(_level(c, f"v(p_{i})", tt, vdd).astype(int) << i for i in range(3))
    checked = errors = 0
    for j in range(len(fdiv) - 1):
        ck_j = ck[ck > fdiv[j]]
        if not len(ck_j):
            continue
        k = int(np.argmin(np.abs(ref_r - ck_j[0])))
        if k < 1:
            continue
        n = int(np.sum((ring > fdiv[j]) & (ring <= fdiv[j + 1])))
        want = 8 + int(p_at(np.array([ref_r[k - 1] + 5e-9]))[0])
        checked += 1
        errors += int(n != want)
    out["count_checked"], out["count_errors"] = float(checked), float(errors)
    # detector: its decision against the measured ck - ref error less its offset (its flip)
    idx, err = judged_errors(ref_r, ck)
    if len(idx) < 3:
        raise SimError(f"only {len(idx)} reference edges judged a detector edge")
    late_all = _level(c, "v(late)", ref_r + 15e-9, vdd)
    late = late_all[idx]
    err_d = err - offset
    judged = np.abs(err_d) > SIGN_FLOOR
    out["sign_checked"] = float(judged.sum())
    out["sign_errors"] = float(np.sum(judged & (late != (err_d > 0))))
    out["start_error_ps"] = float(err[0] * 1e12)
    after = np.flatnonzero(idx >= k_step)      # idx counts cycles from the start edge
    out["error_after_step_ps"] = float(err[after[0]] * 1e12) if after.size else float("nan")
    out["error_last_ps"] = float(err[-1] * 1e12)
    # the response: its largest error over the last END_CYCLES against the first after the step
    e_step = np.abs(err[after[:END_CYCLES]]) if after.size else np.array([])
    e_end = np.abs(err[-END_CYCLES:])
    out["error_step_max_ps"] = float(e_step.max() * 1e12) if e_step.size else float("nan")
    out["error_end_max_ps"] = float(e_end.max() * 1e12)
    out["error_shrinks"] = float(bool(e_step.size) and after.size >= 2 * END_CYCLES
                                 and e_end.max() < e_step.max() and e_end.max() <= TAIL_MAX)
    # fine word: the decision on the edge at R_k sets the codes after R_(k+1); a late edge
    # must shorten the period (moves under 2 F3 LSB can be sigma-delta dither: not judged)
    n2, n3 = fine_counts(c, ref_r + 5e-9, vdd)
    # the run's own step against readings at that step (the enable's shift included)
    tab = table.period(n2, n3, _level(c, "v(oe)", ref_r + 5e-9, vdd), loop_step=True)
    moves = np.diff(table.period(n2, n3))      # moves[k]: codes after R_(k+1) minus after R_k
    fine_checked = fine_wrong = 0
    for k, e in zip(idx, err_d):
        if abs(e) <= SIGN_FLOOR or k >= len(moves) or abs(moves[k]) < 1.5 * table.d_f3:
            continue
        fine_checked += 1
        fine_wrong += int((moves[k] > 0) == (e > 0))
    out["fine_checked"], out["fine_wrong"] = float(fine_checked), float(fine_wrong)
    # the ring's period at the applied codes against the table's
    diffs = []
    for k in range(len(ref_r) - 1):
        e = ring[(ring > ref_r[k] + 0.5e-9) & (ring < ref_r[k + 1])]
        if len(e) >= 3:
            diffs.append(np.mean(np.diff(e)) - tab[k])
    if not diffs:
        raise SimError("no reference cycle with ring edges to compare with the table")
    out["period_err_ps"] = float(np.mean(diffs) * 1e12)
    out["period_err_max_ps"] = float(np.max(np.abs(diffs)) * 1e12)
    out["b_ps"] = table.b * 1e12
    out.update(power_figures(c, ref_r, vdd))
    out["sim_ns"] = (t_stop - t[0]) * 1e9
    out["seconds"] = res["seconds"]
    out["points_per_ref"] = len(t) / ((t[-1] - t[0]) / REF_PERIOD)
    return out


def open_period(ring: np.ndarray, ref_r: np.ndarray, ck0: float, n2: np.ndarray, n3: np.ndarray,
                oe: np.ndarray, table: Table) -> dict[str, float]:
    """The ring's period in the run's open-loop cycles: whole reference cycles from the first
    judged one (the divider runs) while the codes stay the start's and oe is low, before the
    first decision moves them; and the table's period at those codes with oe high."""
    k_a = int(np.argmin(np.abs(ref_r - ck0)))
    stored = (n2 == n2[k_a]) & (n3 == n3[k_a]) & ~oe
    k_b = k_a
    while k_b < len(ref_r) - 1 and stored[k_b]:
        k_b += 1
    if k_b - k_a < 2:
        raise SimError(f"{k_b - k_a} open-loop cycles at the start's codes to read the ring from")
    e = ring[(ring > ref_r[k_a]) & (ring < ref_r[k_b])]
    e_b = ring[ring > ref_r[k_b]]
    if len(e) < 2 or not len(e_b):
        raise SimError("too few ring edges in the open-loop cycles")
    period = (e_b[0] - e[0]) / len(e)
    ps = 1e12
    return {"open_period_ps": period * ps, "open_cycles": float(k_b - k_a),
            "open_table_ps": float(table.period(n2[k_a], n3[k_a], True)) * ps}


def run_open_period(res: dict, vdd: float, table: Table) -> dict[str, float]:
    """open_period of a transistor run's record."""
    c = res["cols"]
    ref_r = _edges(c, "v(ref)", vdd)
    ref_r = ref_r[(ref_r > res["t_start"] - 1e-9) & (ref_r < res["t_stop"] - 1e-9)]
    ck = _edges(c, "v(ck)", vdd)
    ck = ck[ck > res["t_start"]]
    if not len(ck):
        raise SimError("the transistor run made no detector clock edge")
    n2, n3 = fine_counts(c, ref_r + 5e-9, vdd)
    return open_period(_edges(c, "v(dco_out)", vdd), ref_r, ck[0], n2, n3,
                       _level(c, "v(oe)", ref_r + 5e-9, vdd), table)


def power_figures(c: dict, ref_r: np.ndarray, vdd: float) -> dict[str, float]:
    """Supply power over whole reference cycles from the first after oe rose (clk_out
    toggling), each block's and the sum, and clk_out's edges a reference cycle."""
    t = c["time"]
    oe_up = measure.crossings(t, c["v(oe)"], vdd / 2, "rise")
    ok = ref_r[ref_r > (oe_up[0] if len(oe_up) else np.inf)]
    if len(ok) < 3:
        raise SimError("oe was high over fewer than two whole reference cycles")
    t0, t1 = ok[0], ok[-1]
    clk = _edges(c, "v(clk_out)", vdd)
    out, total = {}, 0.0
    for s in SUPPLIES:
        ps = measure.supply_power(t, -c[f"i(vdd_{s})"], vdd, t0, t1, period=REF_PERIOD)
        out[f"power_{s}_mw"] = ps * 1e3
        total += ps
    out["power_mw"] = total * 1e3
    out["power_cycles"] = float(round((t1 - t0) / REF_PERIOD))
    out["clk_out_edges_per_ref"] = float(np.sum((clk >= t0) & (clk < t1)) / ((t1 - t0) / REF_PERIOD))
    return out


MIN_CHECKED = {"count_checked": 6, "sign_checked": 3, "fine_checked": 1}


def decide(settle: list[dict[str, float]], tr: dict[str, float], acc: dict[str, float]) -> float:
    """`locked`: every settling run locked, and the transistor run's checks all hold, each on
    enough cycles to judge (an undecided check is a failure): divider counts, detector signs,
    fine moves, one detector edge a reference cycle, an error that shrinks after the step and
    ends within TAIL_MAX, and the ring's period within B of the table at every cycle, judged
    only where the comparison's own error is under B/2: the table's period comes from this deck
    at this step, so its step error cancels, and what is left is the scatter of a cycle's
    mean period at the step, which the quarter-step run shows to be the simulator's."""
    if not settle or not all(s["locked"] == 1 for s in settle):
        return 0.0
    for key, need in MIN_CHECKED.items():
        if tr[key] < need:
            return 0.0
    if tr["count_errors"] or tr["sign_errors"] or tr["fine_wrong"] or tr["ck_cycles_not_one"]:
        return 0.0
    if tr["error_shrinks"] != 1:
        return 0.0
    if not acc["acc_cycle_noise_ps"] < tr["b_ps"] / 2:
        return 0.0
    return float(tr["period_err_max_ps"] <= tr["b_ps"])


# ---------------------------------------------------------------- the bench
FULL_RUN_VARIABLE = "LOGARA_LOOP_FULL"


SHIFTS = (("settle", 0.0), ("settle_plus", 1.0), ("settle_minus", -1.0))   # table shifts in B


def settle_run(ctx: Ctx, setup: Setup, table: Table, offset: float, tag: str,
               shift_b: float) -> dict[str, float]:
    """A settling run on the model's deck (logara/model.py): the ring's table shifted by shift_b
    times B, the converter as fitted, the detector with its offset measured on transistors."""
    f = model.fit_from_table(replace(table, shift=shift_b * table.b), offset)
    s = model.place_start(ctx, f, model.start_from_setup(setup), f"{tag}_start")
    res = model.run_model(ctx, f, s, settle_cycles(setup.gear), tag)
    return model_settle_figures(res, ctx.vdd, SETTLE_TRACK)


def settle_cycles(gear: int) -> int:
    """A settling run's reference cycles: until the gear has reached the tracking gear (0) and
    made SETTLE_TRACK decisions there."""
    return SETTLE_FIRST + SETTLE_DWELL * gear + SETTLE_TRACK


def model_settle_figures(res: dict, vdd: float, window: int = HOLD_MIN) -> dict[str, float]:
    """settle_figures for a run of the model's deck: the lock flag asserts and holds to the end
    (at least `window` cycles) with the timing error within TAIL_MAX over them, one divider
    edge a reference cycle, and every checked decision of the error's sign."""
    tr, rec = res["trace"], res["rec"]
    t_start, t_stop = res["t_start"], res["t_stop"]
    rises = res["rises"][:-1]
    judged = rises[rises > t_start - REF_PERIOD / 2]
    if len(judged) < window:
        raise SimError(f"{res['name']}: {len(judged)} reference edges, fewer than {window}")
    t_flag, held = model.lock_time(tr, t_start, t_stop, window)
    out: dict[str, float] = {"lock_cycle": t_flag / REF_PERIOD if held else -1.0}
    fdiv = measure.crossings(rec["time"], rec["v(fdiv)"], vdd / 2, "rise")
    fdiv = fdiv[fdiv > t_start]
    if not len(fdiv):
        raise SimError(f"{res['name']}: the divider made no edge")
    out["slips"] = float(model.slips(fdiv, judged, fdiv[0] - REF_PERIOD / 2))
    err = model.timing_errors(rec, judged[-window:])
    out["tail_error_mean_ps"] = float(np.mean(err) * 1e12)
    out["tail_error_max_ps"] = float(np.max(np.abs(err)) * 1e12)
    checked, wrong = model.decision_errors(rec, tr, res["rises"], t_start)
    out["det_checked"] = float(checked)
    out["locked"] = float(held and out["slips"] == 0 and wrong == 0
                          and out["tail_error_max_ps"] <= TAIL_MAX * 1e12)
    out["sim_ns"] = (t_stop - rec["time"][0]) * 1e9
    out["seconds"] = res["seconds"]
    return out


def tr_setup(setup: Setup, table: Table) -> Setup:
    """The transistor run's start: lock window 2, the step's gear, the phase step."""
    s = replace(setup, lock_w=TR_LOCK_WINDOW, gear=TR_GEAR)
    step = STEP_BANDS * SETTLE_PROP * prop_step(s, table)
    return replace(s, step_codes=int(np.ceil(step / table.dtc_lsb)))


def transistor_run(ctx: Ctx, drv: drive.Driver, setup: Setup, table: Table) -> dict:
    """The transistor run's record."""
    return run_loop(ctx, drv, "tr", tr_setup(setup, table), set(BLOCKS), TR_CYCLES, table.params(),
                    extra=[f"v({n})" for n in FINE_CODES])


def transistor_results(res: dict, vdd: float, table: Table, offset: float
                       ) -> tuple[dict[str, float], dict[int, float]]:
    """The transistor run's figures (decisions judged against the detector's offset, periods
    against the table), its open-loop period, and its ck - ref error by cycle."""
    figs = transistor_figures(res, vdd, table, offset=offset)
    figs.update(run_open_period(res, vdd, table))
    return figs, cycle_errors(res, vdd)


def cycle_errors(res: dict, vdd: float) -> dict[int, float]:
    """A loop run's ck - ref error (s) at each judged reference edge, by its cycle from the
    start command's edge."""
    c = res["cols"]
    ref_r = _edges(c, "v(ref)", vdd)
    ref_r = ref_r[(ref_r > res["t_start"] - REF_PERIOD / 2) & (ref_r < res["t_stop"] - 1e-9)]
    ck = _edges(c, "v(ck)", vdd)
    idx, err = judged_errors(ref_r, ck[ck > res["t_start"]])
    k = np.round((ref_r[idx] - res["t_start"]) / REF_PERIOD).astype(int)
    return {int(a): float(b) for a, b in zip(k, err)}


# ---------------------------------------------------------------- the model on the same step
# The model (logara/model.py) runs the transistor run's start from the same codes, gains and
# step, with the loop deck's table as its ring (its open-loop periods with oe high), the
# enable's shift the transistor ring ran with in the run's own open-loop cycles, and the fit's
# divider and converter. Both runs' errors are taken in the detector's frame (ck - ref less the
# detector's flip offset) and the model's reference is placed so that its first judged error
# equals the transistor run's; decisions start after it. The runs are compared in 8-cycle
# means over the whole response, from the step's edge to the run's end.
SETTLE_PROP = 3       # the settle band: this many proportional steps at the run's gear
MEAN_CYCLES = 8       # the responses are compared in means over this many cycles
KP_FACTOR = 2         # the project's check: Kp doubled must read over 20 % against nominal
FLOOR_OFFSET = 1e-12  # the floor: the model against itself with this detector offset
PLACE_TOL = 1e-12     # the placed model's first error within this of the transistor run's


def prop_step(setup: Setup, table: Table) -> float:
    """Edge movement of one proportional decision at the setup's gear (s)."""
    return setup.kp / 256 * 2 ** setup.gear * table.d_f3 * N_TARGET


def cycle_means(e: dict[int, float], k_from: int, k_to: int, n: int = MEAN_CYCLES) -> dict[int, float]:
    """Means of a run's errors over n cycles from each cycle k_from..k_to - n + 1 (every cycle
    k_from..k_to must be there)."""
    ks = range(k_from, k_to + 1)
    missing = [k for k in ks if k not in e]
    if missing:
        raise SimError(f"cycles {missing} have no judged error")
    if k_to - k_from + 1 < n:
        raise SimError(f"{k_to - k_from + 1} cycles, fewer than one {n}-cycle mean")
    return {k: float(np.mean([e[j] for j in range(k, k + n)])) for k in range(k_from, k_to - n + 2)}


def difference_pct(a: dict[int, float], b: dict[int, float], k_from: int, k_to: int, step: float) -> float:
    """Largest difference of the two runs' MEAN_CYCLES-cycle means over cycles k_from..k_to,
    as a share of the step (%)."""
    ma, mb = cycle_means(a, k_from, k_to), cycle_means(b, k_from, k_to)
    return max(abs(ma[k] - mb[k]) for k in ma) / abs(step) * 100


def model_agreement(ctx: Ctx, setup: Setup, table: Table, tr: dict[str, float],
                    e_tr: dict[int, float], offset: float) -> dict[str, float]:
    """The model on the transistor run's step, its ring at the transistor ring's open-loop
    period: agreement over the whole response, the floor (model against itself with 1 ps of
    detector offset) and Kp doubled."""
    t0 = time.time()
    s_tr = tr_setup(setup, table)
    d_tr = {k: e - offset for k, e in e_tr.items()}
    k0, k_end = min(d_tr), max(d_tr)
    if k0 >= K_STEP:
        raise SimError(f"the transistor run's first judged edge is at cycle {k0}, after the step")
    step = s_tr.step_codes * table.dtc_lsb
    band = SETTLE_PROP * prop_step(s_tr, table)
    out = {"model_settle_band_ps": band * 1e12, "model_step_ps": step * 1e12,
           "model_step_bands": step / band, "model_offset_ps": offset * 1e12}
    if step < 5 * band:
        raise SimError(f"the step ({step * 1e12:.0f} ps) is under five settle bands ({band * 1e12:.0f} ps)")
    # the model's ring at the transistor ring's open-loop periods: with oe high as the loop
    # deck's open-loop run read them (the table), with oe low as this run's open-loop cycles
    ring = replace(table, oe_low_step=(tr["open_period_ps"] - tr["open_table_ps"]) * 1e-12)
    out["model_oe_low_ps"] = ring.oe_low_step * 1e12
    f = model.fit_from_table(ring, loop_step=True)
    start = model.start_from_setup(s_tr)
    pre = model.run_model(ctx, f, start, k_end + 2, "model_place")
    e_pre = model.cycle_errors(pre)
    if k0 not in e_pre:
        raise SimError(f"the model judged no edge at cycle {k0}")
    start = replace(start, ref_step=e_pre[k0] - d_tr[k0],
                    ref_step_after=pre["t_start"] + (k0 - 0.25) * REF_PERIOD)
    f_floor = model.fit_from_table(ring, FLOOR_OFFSET, loop_step=True)
    runs = {"model": (f, start), "model_floor": (f_floor, start),
            "model_kp2": (f, replace(start, kp=KP_FACTOR * start.kp))}
    e = {tag: model.cycle_errors(model.run_model(ctx, fi, si, k_end + 2, tag)) for tag, (fi, si) in runs.items()}
    out["model_first_error_ps"] = e["model"].get(k0, float("nan")) * 1e12
    if abs(e["model"].get(k0, np.inf) - d_tr[k0]) > PLACE_TOL:
        raise SimError(f"the placed model's first error is {out['model_first_error_ps']:.2f} ps, "
                       f"the transistor run's {d_tr[k0] * 1e12:.2f} ps")
    out["model_response_cycles"] = float(k_end - K_STEP + 1)
    out["model_error_pct"] = difference_pct(d_tr, e["model"], K_STEP, k_end, step)
    out["model_floor_pct"] = difference_pct(e["model"], e["model_floor"], K_STEP, k_end, step)
    out["model_kp2_pct"] = difference_pct(e["model"], e["model_kp2"], K_STEP, k_end, step)
    for k in sorted(d_tr):          # the runs' errors in the detector's frame, for the plot
        for tag in ("model", "model_kp2"):
            if k in e[tag]:
                out[f"{tag}_e_{k}_ps"] = e[tag][k] * 1e12
    out["model_seconds"] = time.time() - t0
    return out


def run(ctx: Ctx) -> dict[str, float]:
    """The loop bench at this corner."""
    drv = drive.measure(ctx)
    setup, table, figs = fit(ctx, drv)
    setup, e0 = place_start(ctx, drv, setup, table)
    figs["start_error_model_ps"] = e0 * 1e12
    if os.environ.get(FULL_RUN_VARIABLE) == "1":
        figs.update(full_run(ctx, drv, setup, table))
        return figs
    settle_setup = replace(setup, step_codes=int(round(SETTLE_STEP / table.dtc_lsb)))
    # the detector's offset first (both runs judge against it); then two workers: the
    # transistor run from the fit's stored codes on one; on the other the table read on the
    # transistor run's own deck (open loop), the settling runs on the model's deck with it and
    # the deck's quarter-step run; the transistor run judged against that table at the end
    offset = model.bbpd_offset(ctx, drv)

    def table_settle_accuracy():
        tab, p_acc, f_acc = table_on_loop_deck(ctx, drv, setup, table)
        settle = [(tag, settle_run(ctx, settle_setup, tab, offset, tag, sh)) for tag, sh in SHIFTS]
        _, q = open_loop_run(ctx, drv, setup, table, "acc_q", TMAX / 4, ACC_RELTOL, low=False)
        return tab, f_acc, settle, deck_accuracy(p_acc, q, tab)

    with ThreadPoolExecutor(max_workers=2) as pool:
        fut_t = pool.submit(transistor_run, ctx, drv, setup, table)
        fut_s = pool.submit(table_settle_accuracy)
        res = fut_t.result()
        table, f_acc, settle, acc = fut_s.result()
    tr, e_tr = transistor_results(res, ctx.vdd, table, offset)
    figs.update(f_acc)
    figs.update(acc)
    for tag, f in settle:
        figs.update({f"{tag}_{k}": v for k, v in f.items()})
    figs["settle_on_model"] = 1.0      # converter and detector as fitted, not transistors
    figs.update({f"tr_{k}": v for k, v in tr.items()})
    figs.update({f"tr_error_{k}_ps": e * 1e12 for k, e in sorted(e_tr.items())})
    figs.update(model_agreement(ctx, setup, table, tr, e_tr, offset))
    figs["tr_ngspice_cpu_s"] = deck_cpu(["tr"])
    figs["settle_ngspice_cpu_s"] = deck_cpu(["start", "bbpd"] + [t + x for t, _ in SHIFTS for x in ("", "_start")])
    figs["model_ngspice_cpu_s"] = deck_cpu(["model_place", "model", "model_floor", "model_kp2"])
    figs["acc_ngspice_cpu_s"] = deck_cpu(["acc", "acc_q"])
    figs["locked"] = decide([f for _, f in settle], tr, acc)
    figs["power_mw"] = tr["power_mw"]
    return figs


def full_run(ctx: Ctx, drv: drive.Driver, setup: Setup, table: Table) -> dict[str, float]:
    """make loop: every leaf on transistors for FULL_CYCLES from a 150 ps step at the start gear."""
    full = replace(setup, step_codes=int(round(SETTLE_STEP / table.dtc_lsb)))
    res = run_loop(ctx, drv, "full", full, set(BLOCKS), FULL_CYCLES, table.params())
    f = settle_figures(res, ctx.vdd)
    ring = _edges(res["cols"], "v(dco_out)", ctx.vdd)
    n = measure.count_cycles(ring, res["t_stop"] - COUNT_WINDOW * REF_PERIOD, res["t_stop"],
                             record=(res["cols"]["time"][0], res["cols"]["time"][-1]))
    f["dco_cycles_64"] = float(n)
    f["locked"] = float(f["locked"] == 1 and abs(n - COUNT_WINDOW * N_TARGET) <= 1)
    ref_r = _edges(res["cols"], "v(ref)", ctx.vdd)
    f.update(power_figures(res["cols"], ref_r[ref_r > res["t_start"] - 1e-9], ctx.vdd))
    out = {f"full_{k}": v for k, v in f.items()}
    out["locked"] = f["locked"]
    out["power_mw"] = f["power_mw"]
    return out


def main(argv: list[str]) -> int:
    """Development entry: python3 -m logara.loop [settle] [acc] [tr], under signoff's variables."""
    ctx = Ctx.from_env()
    drv = drive.measure(ctx)
    setup, table, figs = fit(ctx, drv)
    setup, e0 = place_start(ctx, drv, setup, table)
    figs["start_error_model_ps"] = e0 * 1e12
    tab, p_acc, f_acc = table_on_loop_deck(ctx, drv, setup, table)
    figs.update(f_acc)
    off = model.bbpd_offset(ctx, drv)
    if "settle" in argv:
        st = replace(setup, step_codes=int(round(SETTLE_STEP / table.dtc_lsb)))
        for tag, sh in SHIFTS:
            figs.update({f"{tag}_{k}": v for k, v in settle_run(ctx, st, tab, off, tag, sh).items()})
    if "acc" in argv:
        _, q = open_loop_run(ctx, drv, setup, table, "acc_q", TMAX / 4, ACC_RELTOL, low=False)
        figs.update(deck_accuracy(p_acc, q, tab))
    if "tr" in argv:
        tr, e_tr = transistor_results(transistor_run(ctx, drv, setup, table), ctx.vdd, tab, off)
        figs.update({f"tr_{k}": v for k, v in tr.items()})
        figs.update(model_agreement(ctx, setup, tab, tr, e_tr, off))
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv[1:]))
