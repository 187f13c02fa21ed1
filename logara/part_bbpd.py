"""Part bbpd: the bang-bang detector's offset, metastable band, power and decisions."""
from __future__ import annotations

import numpy as np

from logara import drive, routes
from logara import measure as M
from logara.spice import Ctx, SimError, read_wrdata, run_deck

PERIOD_NS = 20.0          # reference period (50 MHz)
FIRST_EDGE_NS = 5.0       # R_0; cycle 0 is a warm-up (arm latch and flop start unknown)
CK_EDGE_PS = 60.0         # ck source's 0-100 % ramps, before the DTC output stage
DTC_O1 = (2.0, 5.6)       # DTC output stage (wn, wp in um), as in spice/dtc.sp
DTC_O2 = (3.0, 8.4)
CK_LEAD_PS = 44.5         # ck's source leads by the DTC stage's delay less the ref driver's
                          # (44.6 ps at tt, from this part's run): port timings near the planned
MAX_SKEW_SPREAD_PS = 0.5  # the ports' skew may move this much from cycle to cycle
SKEW_WITHIN_PS = 40.0     # skew from cycles timed within this: ref's edge in ck's fine window
CK_PULSE_NS = 2.0         # ck high time (MMD pulse 1.5-4 ns, design value)
SAMPLE_AT_NS = 16.0       # late is read at R_k + 16 ns
DENSE_PS = 20             # 1 ps steps over +-DENSE_PS
OUTER_PS = (25, 30, 40, 50, 70, 100, 150, 250, 500, 1000, 3000)
REFINE_PS = 6             # a flip outside the 1 ps span gets a second sweep, 1 ps over +-6 ps
GUARD_PS = 20.0           # decisions beyond +-20 ps must be right
DOUBLE_EDGES_PS = ((-300.0, 400.0), (-1000.0, 150.0))  # (first, stray) ck edges in two cycles
SEED = 20240601
MAX_STEP_PS = 200.0       # time step limit away from the sampling windows
FINE_STEP_PS = 10.0       # ck's PWL carries a point every FINE_STEP_PS over its sampling window,
FINE_WINDOW_PS = (-20.0, 200.0)  # (start, end) around the ck edge: the sense amp's evaluation.
# ngspice restarts from a small step at every breakpoint, so these points hold the step near
# 1-4 ps while the sense amplifier integrates and let it grow elsewhere. Convergence: a
# bisection of the flip on a first version at tt read 19.3 ps with a 200 ps max step, 21.0 at
# 5 ps, 21.2 at 2, 1 and 0.5 ps; the final circuit's sweep with points every 10 ps against
# every 2 ps: offset 2.5 against 2.5 ps at tt, -3.5 against -2.5 ps at ss (an earlier version
# at ss: -9.5 ps with points every 10, 5 and 1 ps, -10.5 at 2 ps): the figure holds to about
# the sweep's 1 ps step.


# ------------------------------------------------------------------ measurement helpers (tested)
def sweep_timings(dense_ps: int = DENSE_PS, outer_ps=OUTER_PS, seed: int = SEED) -> np.ndarray:
    """The ck-to-ref timings of the sweep in ps, one a reference cycle: 1 ps steps across the
    dense span, coarser points out to 3 ns, in a fixed shuffle, so that a decision merely held
    from the previous cycle reads wrong or out of order."""
    pts = list(range(-dense_ps, dense_ps + 1)) + [s * o for o in outer_ps for s in (-1, 1)]
    arr = np.array(sorted(set(float(p) for p in pts)))
    rng = np.random.default_rng(seed)
    return arr[rng.permutation(arr.size)]


def logic_levels(t: np.ndarray, v: np.ndarray, at: np.ndarray, vdd: float,
                 margin: float = 0.2) -> np.ndarray:
    """The logic level (0 or 1) of v at the times `at`, by linear interpolation.

    A value within `margin`*vdd of mid-rail on neither side (between margin and 1-margin of vdd)
    is not a logic level: SimError.
    """
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < t[0] or at.max() > t[-1]):
        raise SimError("a sampling time lies outside the simulated span")
    vals = np.interp(at, t, v)
    low, high = vals < margin * vdd, vals > (1 - margin) * vdd
    bad = ~(low | high)
    if bad.any():
        raise SimError(f"{int(bad.sum())} samples sit between logic levels "
                       f"(first {vals[bad][0]:.3f} V at {at[bad][0]:.4g} s)")
    return high.astype(int)


def flip_from_sweep(timings_ps, decisions) -> tuple[float, float, float]:
    """From a sweep of timings and 0/1 decisions, return (offset, band, resolution) in ps.

    band: the width of the span where decisions are not all the same (from the lowest timing
    that read 1 to the highest that read 0); 0 when every 0 lies below every 1.
    offset: the middle of that span, or when there is none, the middle of the gap between the
    highest 0 and the lowest 1; resolution: that gap (or the band's edges' spacing).
    Fails when the sweep holds no 0 or no 1 (the flip lies outside it).
    """
    t = np.asarray(timings_ps, dtype=float)
    d = np.asarray(decisions, dtype=int)
    if t.shape != d.shape or t.size == 0:
        raise ValueError("timings and decisions must be non-empty and of one length")
    if not (d == 0).any() or not (d == 1).any():
        raise SimError("the sweep does not cross the detector's flip (all decisions equal)")
    last0 = t[d == 0].max()
    first1 = t[d == 1].min()
    if last0 < first1:
        return 0.5 * (last0 + first1), 0.0, first1 - last0
    band = last0 - first1
    grid = np.unique(t)
    inside = grid[(grid >= first1) & (grid <= last0)]
    step = np.diff(inside).max() if inside.size > 1 else 0.0
    return 0.5 * (last0 + first1), band, step


def decisions_right(timings_ps, decisions, guard_ps: float = GUARD_PS) -> tuple[int, int]:
    """(1 when every decision with |timing| > guard is right, else 0; count of wrong ones).

    Right means late (1) for positive timing (ck after ref) and early (0) for negative.
    """
    t = np.asarray(timings_ps, dtype=float)
    d = np.asarray(decisions, dtype=int)
    wrong = ((t > guard_ps) & (d != 1)) | ((t < -guard_ps) & (d != 0))
    n = int(wrong.sum())
    return (1 if n == 0 else 0), n


def port_skew(ref_cross, ck_cross, ref_mids, ck_mids, max_spread_ps: float = MAX_SKEW_SPREAD_PS,
              window: float = 1e-9) -> float:
    """Mean of (ck port - ref port) - (ck source - ref source) over the cycles, in ps.

    ref_mids, ck_mids: the sources' 50 % points (one pair a cycle); ref_cross, ck_cross: rising
    50 % crossings at the ports. Each source edge takes the first port crossing within `window`
    after it. Fails when a cycle has none or the skew spreads more than max_spread_ps.
    """
    rc, cc = np.asarray(ref_cross, dtype=float), np.asarray(ck_cross, dtype=float)
    skews = []
    for rm, cm in zip(np.asarray(ref_mids, dtype=float), np.asarray(ck_mids, dtype=float)):
        r = rc[(rc >= rm) & (rc < rm + window)]
        c = cc[(cc >= cm) & (cc < cm + window)]
        if r.size == 0 or c.size == 0:
            raise SimError(f"no port edge within {window * 1e9:g} ns of the source edges at "
                           f"{rm:.6g} s")
        skews.append((c[0] - r[0]) - (cm - rm))
    if not skews:
        raise SimError("no cycle to read the ports' skew from")
    sk = np.array(skews) * 1e12
    if sk.max() - sk.min() > max_spread_ps:
        raise SimError(f"the ports' skew spreads {sk.max() - sk.min():.2f} ps over the cycles")
    return float(sk.mean())


# ------------------------------------------------------------------ deck
def _pwl(points: list[tuple[float, float]]) -> str:
    lines, row = [], []
    for tp, vp in points:
        row.append(f"{tp:.9e} {vp}")
        if len(row) == 4:
            lines.append("+ " + " ".join(row))
            row = []
    if row:
        lines.append("+ " + " ".join(row))
    return "\n".join(lines)


def _ck_level(x: float, up0: float, up1: float) -> str:
    """The level of a linear ck rise from up0 to up1 at time x, as a deck expression."""
    if x <= up0:
        return "0"
    if x >= up1:
        return "{vdd}"
    return f"{{vdd*{(x - up0) / (up1 - up0):.6f}}}"


def build_deck(timings_ps: np.ndarray, drv: drive.Driver, max_step_ps: float = MAX_STEP_PS,
               fine_step_ps: float = FINE_STEP_PS):
    """Return (body, ref_edges_s, n_cycles) for the sweep; cycle k >= 1 carries timing k-1.
    The times are the sources' 50 % points; ck's source leads its timing by CK_LEAD_PS."""
    n = 1 + len(timings_ps) + len(DOUBLE_EDGES_PS)
    per = PERIOD_NS * 1e-9
    r = FIRST_EDGE_NS * 1e-9 + per * np.arange(n)  # 50 % points of the ref source's rising edges
    tr_ck = CK_EDGE_PS * 1e-12
    ck_edges: list[list[float]] = [[0.0]]
    ck_edges += [[d * 1e-12] for d in timings_ps]
    ck_edges += [[a * 1e-12, b * 1e-12] for a, b in DOUBLE_EDGES_PS]
    pts = [(0.0, "0")]
    for k in range(n):
        for j, d in enumerate(ck_edges[k]):
            mid = r[k] + d - CK_LEAD_PS * 1e-12
            # the stray edge of a double-edge cycle is a 0.3 ns pulse after a 0.3 ns dip
            width = CK_PULSE_NS * 1e-9 if len(ck_edges[k]) == 1 or j == 1 else \
                ck_edges[k][1] - d - 0.3e-9
            up0, up1 = mid - tr_ck / 2, mid + tr_ck / 2
            dn0 = up1 + width - tr_ck
            dn1 = dn0 + tr_ck
            # extra PWL points (breakpoints) every fine_step_ps over the sampling window force
            # small time steps while the sense amplifier evaluates, and only then
            # from the source's edge to the end of the evaluation after ck's port edge
            w0 = mid + FINE_WINDOW_PS[0] * 1e-12
            w1 = min(mid + (CK_LEAD_PS + FINE_WINDOW_PS[1]) * 1e-12, dn0 - 1e-12)
            fine = np.arange(w0, w1, fine_step_ps * 1e-12)
            gap = 0.5e-12  # fine points closer than this to a corner of the edge are left out
            fine = fine[(np.abs(fine - up0) > gap) & (np.abs(fine - up1) > gap)]
            pts += [(x, _ck_level(x, up0, up1)) for x in fine if x < up0]
            pts += [(up0, "0")]
            pts += [(x, _ck_level(x, up0, up1)) for x in fine if up0 < x < up1]
            pts += [(up1, "{vdd}")]
            pts += [(x, "{vdd}") for x in fine if x > up1]
            pts += [(dn0, "{vdd}"), (dn1, "0")]
    tstop = r[-1] + SAMPLE_AT_NS * 1e-9 + 1e-9
    body = f"""
* bbpd sweep: {n} reference cycles, ck-to-ref timing stepped once a cycle
Vsup vdd 0 {{vdd}}
Vpd vpd 0 {{vdd}}
* ---- ref from the logic's clock buffer
{drv.comment()}{drv.drive("ref", drv.pulse(r[0], per, per / 2))}\
* ---- ck from the DTC's output stage
Vck ck_src 0 PWL(
{_pwl(pts)}
+ )
Xdut ck ref late vpd 0 bbpd
{drive.inverter_pair("ck_src", "ck", "o", DTC_O1, DTC_O2)}{routes.route("ck")}{routes.route("ref")}{routes.route("late")}.options method=trap
.tran {fine_step_ps * 1e-12:.3e} {tstop:.6e} 0 {max_step_ps * 1e-12:.3e}
.control
set wr_singlescale
run
wrdata bbpd.txt v(late) i(Vpd) v(ref) v(ck)
.endc
"""
    return body, r, n


def simulate(ctx: Ctx, timings: np.ndarray, drv: drive.Driver, name: str = "bbpd",
             fine_step_ps: float = FINE_STEP_PS):
    """Run the sweep; return (sweep decisions, double-edge decisions, power in mW, the ports'
    skew in ps: port timing less planned timing)."""
    body, r, n = build_deck(timings, drv, fine_step_ps=fine_step_ps)
    folder = run_deck(ctx, name, body)
    data = read_wrdata(folder / "bbpd.txt")
    if data.shape[1] != 5:
        raise SimError(f"{name}: expected 5 columns, got {data.shape[1]}")
    t, v_late, i_pd = data[:, 0], data[:, 1], data[:, 2]
    half = ctx.vdd / 2
    # the skew from the cycles whose edges both fall where the time step is fine (a refining
    # sweep around a flip beyond the dense span has no dense cycle)
    timings = np.asarray(timings, dtype=float)
    dense = np.abs(timings) <= SKEW_WITHIN_PS
    r_sweep = r[1:1 + len(timings)][dense]
    skew = port_skew(M.crossings(t, data[:, 3], half, "rise"),
                     M.crossings(t, data[:, 4], half, "rise"),
                     r_sweep, r_sweep + (timings[dense] - CK_LEAD_PS) * 1e-12) - CK_LEAD_PS
    at = r + SAMPLE_AT_NS * 1e-9
    lv = logic_levels(t, v_late, at, ctx.vdd)
    try:
        power = 1e3 * M.supply_power(t, -i_pd, ctx.vdd, r[1], r[-1])
    except ValueError as err:
        raise SimError(f"bbpd power: {err}") from err
    return lv[1:1 + len(timings)], lv[1 + len(timings):], power, skew


def run(ctx: Ctx, results: dict) -> dict[str, float]:
    drv = drive.for_bench(ctx, results)
    timings = sweep_timings()
    sweep, double, power, skew = simulate(ctx, timings, drv)
    offset, band, resolution = flip_from_sweep(timings, sweep)
    all_t, all_d = timings, sweep
    if resolution > 1.0 + 1e-9:
        # the flip lies in the coarse part of the sweep: a second sweep at 1 ps around it
        centre = round(offset)
        refine = np.arange(centre - REFINE_PS, centre + REFINE_PS + 1, dtype=float)
        refine = refine[~np.isin(refine, timings)]
        rng = np.random.default_rng(SEED + 1)
        refine = refine[rng.permutation(refine.size)]
        sweep2, double2, _, skew2 = simulate(ctx, refine, drv, name="bbpd_refine")
        if abs(skew2 - skew) > MAX_SKEW_SPREAD_PS:
            raise SimError(f"the ports' skew moved from {skew:.2f} to {skew2:.2f} ps")
        all_t = np.concatenate((timings, refine))
        all_d = np.concatenate((sweep, sweep2))
        double = np.concatenate((double, double2))
        offset, band, resolution = flip_from_sweep(all_t, all_d)
        if resolution > 1.0 + 1e-9:
            raise SimError(f"flip resolution {resolution:.2f} ps is coarser than 1 ps")
    # the figures are timings at the ports: the sources' timings plus the paths' skew
    print(f"# bbpd: ck-to-ref skew from the sources to the ports {skew:.2f} ps", flush=True)
    ok, _ = decisions_right(all_t + skew, all_d)
    rearm_ok = int(all(x == 0 for x in double))
    return {
        "bbpd_offset_ps": offset + skew,
        "bbpd_metastable_ps": band,
        "bbpd_power_mw": power,
        "bbpd_decisions_ok": float(ok),
        "bbpd_rearm_ok": float(rearm_ok),
        "bbpd_cycles": float(len(all_t)),
    }
