"""Blocks bench, part outbuf: duty cycle at the loaded buffer driven by the real ring, edges,
power, input load and runts when oe toggles.

Run 1 (outbuf_ring): the real ring (spice/dco.sp) drives the buffer, whose output carries the 0.5 pF
clock-tree load. The ring first runs at a code near 600 MHz, is stopped (en low), its band changed
(band codes change only in a stopped ring) and restarted at a code near 400 MHz. Each segment skips
its first ring periods and then measures the duty cycle at the load over whole cycles, the 10-90 %
edges at the load, and, at 600 MHz, the buffer's own supply power. The codes come from the DCO part
of the same bench run (results["_dco_band_period_ns"]: the 48 band periods at mid fine, t_min_ns,
and the mean fine steps in results["_dco_fine_ps"] when present: see choose_code); without them, a
short run of the ring (outbuf_bands) measures band 0 at mid and zero fine code and band 16 at mid
fine, and the band periods are interpolated from those.

Run 2 (outbuf_gate): the buffer's oe gate. A ring-like source (a pulse through two inverters
shaped like the ring's output edge) at the 600 MHz period measured in run 1 drives the buffer
while oe toggles 16 times, every (3 + 1/16) periods: each of 16 phases of the ring period is
hit once (8 phases by a falling oe, 8 by a rising oe). Every pulse at the load narrower than 40 %
of a period or not reaching 10 %/90 % of the supply counts as a runt. The same run measures the
buffer's input capacitance from the charge its `in` pin draws over an edge.

The ring's codes, en and oe come through the kit buffer's Thevenin driver (logara/drive.py).

Figures: duty_400_pct, duty_600_pct, outbuf_f400_mhz, outbuf_f600_mhz, outbuf_edge_ps,
outbuf_power_mw, outbuf_runts, outbuf_cin_ff, outbuf_ring_duty_400_pct, outbuf_ring_duty_600_pct.
"""
from __future__ import annotations

import numpy as np

from logara import drive
from logara import measure as M
from logara.part_dco import band_levels  # noqa: F401  (the ring's band codes, one definition)
from logara.spice import Ctx, SimError, read_wrdata, run_deck

N_CELLS = 47
N_BANDS = 48
F_BITS = {"f1": 4, "f2": 32, "f3": 16}
MID = {"f1": 2, "f2": 16, "f3": 8}
TARGETS_MHZ = (600.0, 400.0)   # run 1's two segments, in this order
LOAD_PF = 0.5                  # clock-tree load at the buffer's output (the bench's, not the leaf's)
MMD_LOAD_F = 5e-15             # divider input on the ring node (as the DCO part takes it)
MAX_STEP = 10e-12              # ring runs: duty and period converged, see below
# Convergence at tt, the ring and buffer alone (ring node to the 0.5 pF load), max step 5/10/20 ps:
#   band 0, mid fine:  duty at the load 50.84/50.84/50.89 %, period 1.6449/1.6461/1.6499 ns;
#   band 13, mid fine: duty at the load 50.27/50.26/50.29 %, period 2.5349/2.5461/2.5847 ns.
# The duty holds to 0.05 % even at 20 ps, but the period (printed as outbuf_f400/600_mhz) reads
# 2 % long at 20 ps and 0.4 % at 10 ps; 10 ps keeps it honest at about 1.4x the time of 20 ps.
EN_AT = 0.2e-9                 # en rises here
SKIP_PERIODS = 1.0             # periods after (re)start before the measured window opens
DUTY_PERIODS = 2               # whole periods measured in each segment (noiseless: all alike)
STOP_NS = 2.0                  # the ring stands stopped this long between segments (code
                               # lines' port edges take up to a few hundred ps)
RUNT_FRACTION = 0.4            # a pulse shorter than this share of a period is a runt
N_TOGGLES = 16
TOGGLE_PERIODS = 3 + 1.0 / 16  # oe toggles every this many ring periods
GATE_MAX_STEP = 5e-12
SUPPLY = "vdda"   # the dco's supply node: a node named vdd on a long instance line breaks ngspice 45


# ------------------------------------------------------------------ codes (tested)


def fine_levels(code: dict[str, int]) -> dict[str, int]:
    """Thermometer levels of the fine codes (counts of ones per stage)."""
    out = {}
    for s, n in F_BITS.items():
        k = code[s]
        if not 0 <= k <= n:
            raise ValueError(f"{s} = {k} is outside 0..{n}")
        out.update({f"{s}_{i}": int(i < k) for i in range(n)})
    return out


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


def bands_from_two(t0_mid: float, t16_mid: float) -> np.ndarray:
    """Mid-fine band periods from band 0 and band 16, taken as linear in the band."""
    step = (t16_mid - t0_mid) / 16.0
    if not step > 0:
        raise ValueError(f"band 16 ({t16_mid}) is not slower than band 0 ({t0_mid})")
    return t0_mid + step * np.arange(N_BANDS)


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


# ------------------------------------------------------------------ decks
def _ring_nodes() -> list[str]:
    return (["en", "ring"] + [f"cdis_{i}" for i in range(N_CELLS)]
            + [f"s1_{i}" for i in range(8)] + [f"s2_{i}" for i in range(6)]
            + [f"{s}_{i}" for s in F_BITS for i in range(F_BITS[s])] + [SUPPLY, "0"])


def ring_deck(segments: list[tuple[int, dict, float]], oe: bool, out_file: str,
              drv: drive.Driver, with_buffer: bool = True):
    """Deck body: the ring runs each (band, fine code, duration) in turn, stopped for STOP_NS
    between them while the codes change. Returns (body, [(start, end) of each segment])."""
    times, t = [], EN_AT
    for _, _, dur in segments:
        times.append((t, t + dur))
        t += dur + STOP_NS * 1e-9
    tstop = times[-1][1]
    levels = [{**band_levels(b), **fine_levels(f)} for b, f, _ in segments]
    L = [f"* ring with {len(segments)} segment(s)",
         f"V{SUPPLY} {SUPPLY} 0 {{vdd}}",
         "Vbuf vbuf 0 {vdd}"]
    en_changes = []
    for k, (t0, t1) in enumerate(times):
        en_changes.append((t0, 1))
        if k < len(times) - 1:
            en_changes.append((t1, 0))
    L.append(drv.comment() + drv.drive("en", drv.pwl(en_changes, 0, start=True)))
    for name in levels[0]:
        changes = []
        for k in range(1, len(levels)):
            t_change = times[k - 1][1] + 0.5 * STOP_NS * 1e-9
            changes.append((t_change, levels[k][name]))
        L.append(drv.drive(name, drv.pwl(changes, levels[0][name], start=True)))
    L.append("Xdco " + " ".join(_ring_nodes()) + " dco")
    L.append(f"Cmmd ring 0 {MMD_LOAD_F:.3g} $ the divider's input on the ring node")
    if with_buffer:
        L.append(drv.drive("oe", f"DC {'{vdd}' if oe else '0'}"))
        L.append("Xbuf ring oe out vbuf 0 outbuf")
        L.append(f"Cload out 0 {LOAD_PF}p $ the clock tree")
        probes = "v(ring) v(out) i(Vbuf)"
    else:
        probes = "v(ring)"
    L += [".options method=trap",
          f".tran {MAX_STEP:.3g} {tstop:.6e} 0 {MAX_STEP:.3g}",
          ".control", "set wr_singlescale", "run", f"wrdata {out_file} {probes}", ".endc"]
    return "\n".join(L) + "\n", times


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
* two inverters sized like the ring's last stage (1 um / 2 um), so `in` has a ring-like edge
X1p p1 p vsrc vsrc sky130_fd_pr__pfet_01v8 w=2 l=0.15
X1n p1 p 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2p ring p1 vsrc vsrc sky130_fd_pr__pfet_01v8 w=2 l=0.15
X2n ring p1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cring ring 0 10f $ the ring node's own wire and the divider's input
Vsense ring in 0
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
def _find_bands(ctx: Ctx, drv: drive.Driver) -> tuple[np.ndarray, float]:
    """Short ring run when the DCO part left no band table: band 0 (mid, then zero fine) and
    band 16 (mid fine); returns (48 mid-fine band periods in ns, t_min in ns)."""
    zero = {s: 0 for s in F_BITS}
    segs = [(0, dict(MID), 6e-9), (0, zero, 5e-9), (16, dict(MID), 12e-9)]
    body, times = ring_deck(segs, oe=False, out_file="bands.txt", drv=drv)
    folder = run_deck(ctx, "outbuf_bands", body, levels=["dco"])
    d = read_wrdata(folder / "bands.txt")
    t, v = d[:, 0], d[:, 1]
    per = []
    for t0, t1 in times:
        rises = M.crossings(t, v, ctx.vdd / 2, "rise")
        r = rises[(rises > t0) & (rises <= t1)]
        # the ring starts from rest with every node high, so its first rise-to-rise interval
        # is already a full period
        if r.size < 2:
            raise SimError(f"band search: only {r.size} ring edges in [{t0:.3g}, {t1:.3g}] s")
        per.append(float(r[-1] - r[-2]) * 1e9)
    return bands_from_two(per[0], per[2]), per[1]


def run(ctx: Ctx, results: dict) -> dict[str, float]:
    vdd = ctx.vdd
    drv = drive.for_bench(ctx, results)
    steps = None
    if "_dco_band_period_ns" in results and "t_min_ns" in results:
        bands, t_min = np.asarray(results["_dco_band_period_ns"]), float(results["t_min_ns"])
        fine = results.get("_dco_fine_ps")
        if isinstance(fine, dict) and all(f"{s}_step" in fine for s in F_BITS):
            steps = {s: fine[f"{s}_step"] for s in F_BITS}
    else:
        bands, t_min = _find_bands(ctx, drv)
    segs = []
    for f in TARGETS_MHZ:
        band, code, est_ns = choose_code(bands, t_min, f, steps)
        est = 1.1 * est_ns * 1e-9  # 10 % margin on the table's prediction
        segs.append((band, code, (SKIP_PERIODS + DUTY_PERIODS + 1.5) * est))
    body, times = ring_deck(segs, oe=True, out_file="ring.txt", drv=drv)
    folder = run_deck(ctx, "outbuf_ring", body, levels=["dco"])
    d = read_wrdata(folder / "ring.txt")
    t, v_ring, v_out, i_buf = d[:, 0], d[:, 1], d[:, 2], -d[:, 3]
    fig: dict[str, float] = {}
    edges = []
    period600 = None
    try:
        for (t0, t1), f in zip(times, TARGETS_MHZ):
            rises = M.crossings(t, v_ring, vdd / 2, "rise")
            r = rises[(rises > t0) & (rises <= t1)]
            if r.size < 2:
                raise SimError(f"ring segment at ~{f:.0f} MHz: fewer than 2 ring edges")
            per = float(r[-1] - r[-2])
            w0 = t0 + SKIP_PERIODS * per
            tag = f"{f:.0f}"
            fig[f"duty_{tag}_pct"] = duty_pct(t, v_out, vdd, w0, t1)
            fig[f"outbuf_ring_duty_{tag}_pct"] = duty_pct(t, v_ring, vdd, w0, t1)
            fig[f"outbuf_f{tag}_mhz"] = 1e-6 / M.mean_period(t, v_out, vdd / 2, w0, t1, DUTY_PERIODS)
            edges.append(worst_edge_ps(t, v_out, vdd, w0, t1))
            if f == TARGETS_MHZ[0]:
                win = M.whole_cycle_window(rises, w0, t1)
                fig["outbuf_power_mw"] = 1e3 * M.supply_power(t, i_buf, vdd, win.start, win.end)
                period600 = M.mean_period(t, v_ring, vdd / 2, w0, t1, DUTY_PERIODS)
    except ValueError as err:
        raise SimError(f"outbuf ring run: {err}") from err
    fig["outbuf_edge_ps"] = max(edges)

    # run 2: the oe gate with a ring-like source at the measured 600 MHz period
    t_first = 0.1e-9 + 4.3 * period600
    toggles = toggle_times(t_first, period600)
    tstop = toggles[-1] + 6 * period600
    folder = run_deck(ctx, "outbuf_gate", gate_deck(period600, toggles, tstop, "gate.txt", drv))
    g = read_wrdata(folder / "gate.txt")
    t, v_in, v_out, v_oe, i_in = g[:, 0], g[:, 1], g[:, 2], g[:, 3], g[:, 4]
    try:
        in_rises = M.crossings(t, v_in, vdd / 2, "rise")
        oe_cross = M.crossings(t, v_oe, vdd / 2, "both")
        if oe_cross.size != N_TOGGLES:
            raise SimError(f"oe crossed mid-rail {oe_cross.size} times, {N_TOGGLES} planned")
        phases = toggle_phases(oe_cross, in_rises, period600)
        octants = np.unique(np.floor(phases * 16).astype(int)).size
        # pulses must pass while oe is high and stop while it is low (the gate's latency is
        # under 2 periods: F1 takes oe at a rising edge, F2 half a period later)
        out_rises = M.crossings(t, v_out, vdd / 2, "rise")
        for k in range(N_TOGGLES - 1):
            a, b = oe_cross[k], oe_cross[k + 1]
            if k % 2 == 1:  # oe rose at a
                n = int(((out_rises > a) & (out_rises < b)).sum())
                if n == 0:
                    raise SimError(f"no output pulse while oe was high ({a:.4g}..{b:.4g} s)")
            else:           # oe fell at a
                n = int(((out_rises > a + 2.0 * period600) & (out_rises < b)).sum())
                if n != 0:
                    raise SimError(f"{n} output pulses while oe was low ({a:.4g}..{b:.4g} s)")
        runts = count_runts(t, v_out, vdd, period600, t_first - 1.5 * period600, t[-1])
        r_in = in_rises[in_rises > 2 * period600]
        cin = input_cap_ff(t, i_in, vdd, r_in[0] - 0.25 * period600, r_in[0] + 0.25 * period600)
    except ValueError as err:
        raise SimError(f"outbuf gate run: {err}") from err
    fig["outbuf_runts"] = float(runts)
    fig["outbuf_oe_phases"] = float(octants)
    fig["outbuf_cin_ff"] = cin
    order = ["duty_400_pct", "duty_600_pct", "outbuf_f400_mhz", "outbuf_f600_mhz",
             "outbuf_ring_duty_400_pct", "outbuf_ring_duty_600_pct", "outbuf_edge_ps",
             "outbuf_power_mw", "outbuf_runts", "outbuf_oe_phases", "outbuf_cin_ff"]
    return {k: fig[k] for k in order}


# bench entries (logara/bench.py)
duty = run


def detail(ctx: Ctx, results: dict) -> dict:
    return {}
