"""Converter part (benches blocks, dtc, dtc_detail): delays, range, INL, span, edges, supply."""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from logara import drive, measure, routes
from logara.spice import Ctx, SimError, read_wrdata, run_deck

NROW, NCOL, NTAP, NFINE = 9, 8, 72, 32
NCODE = NTAP * NFINE              # 2304
FINE_SCAN = 16                    # fine code held during the scan
CTRL = ([f"dsel1_{i}" for i in range(NROW)] + [f"dsel2_{i}" for i in range(NCOL)]
        + [f"dcap_{i}" for i in range(5)])
TR = 30e-12                       # input source ramps, before the divider's output stage
MMD_BO1 = (1.26, 2.52)            # the divider's output stage (wn, wp in um), as in spice/mmd.sp
MMD_BO2 = (4.0, 8.0)
# the detector's ck input as armed (spice/bbpd.sp): clock-gate NAND with arm high, its driver
# (name, type, drain, gate, source, w in um); l = 0.15
CK_INPUT = [
    ("XGn_p1", "p", "pd_ng", "out", "vpd", 0.84),
    ("XGn_p2", "p", "pd_ng", "vpd", "vpd", 0.84),
    ("XGn_n1", "n", "pd_ng", "out", "pd_gn1", 0.64),
    ("XGn_n2", "n", "pd_gn1", "vpd", "0", 0.64),
    ("XGi_p", "p", "pd_sclk", "pd_ng", "vpd", 1.26),
    ("XGi_n", "n", "pd_sclk", "pd_ng", "0", 0.64),
]
STEP = "10p"                      # every deck of the part
STEP_CHECK = "2.5p"               # the fine and scan decks at a quarter of it (bench dtc)
TAP_TT = 76e-12                   # nominal tap at tt; the scan's timing scales with tap/TAP_TT
T_LOOP = 1 / 468.75e6             # the residue's span at the loop's operating point
SUPPLY_STEP = 0.01                # V, the supply sensitivity's step


def _analysis(step: str, tstop: float, big: bool) -> str:
    """Analysis lines: trap at a fixed maximum step; KLU for the whole leaf."""
    return f".options method=trap{' klu' if big else ''}\n.tran {step} {tstop:.6e} 0 {step}"


# ------------------------------------------------------------------------------------------------
# codes and sources

def split(code: int) -> tuple[int, int]:
    """Code -> (tap, fine)."""
    if not 0 <= code < NCODE:
        raise ValueError(f"code {code} outside 0..{NCODE - 1}")
    return divmod(int(code), NFINE)


def levels(tap: int, fine: int) -> dict[str, int]:
    """Logic levels of every code input for tap t and fine f (one-hot row and column)."""
    if not (0 <= tap < NTAP and 0 <= fine < NFINE):
        raise ValueError(f"tap {tap} or fine {fine} out of range")
    row, col = divmod(tap, NCOL)
    out = {f"dsel1_{i}": int(i == row) for i in range(NROW)}
    out.update({f"dsel2_{i}": int(i == col) for i in range(NCOL)})
    out.update({f"dcap_{i}": (fine >> i) & 1 for i in range(5)})
    return out


def control_sources(changes, drv: drive.Driver, names=CTRL) -> str:
    """Deck lines driving each code input through the buffer's driver. changes: [(time, tap,
    fine)], time increasing, the first applying from t = 0; a line's source starts its ramp at
    the time of a change only where its level changes."""
    if not changes:
        raise ValueError("no code given")
    lead = max(drv.ramp_rise, drv.ramp_fall) / 2
    times = [c[0] for c in changes]
    if any(b - a < 4 * lead for a, b in zip(times, times[1:])):
        raise ValueError("code changes closer than two ramps")
    out = []
    for name in names:
        lv = [levels(t, f)[name] for _, t, f in changes]
        steps = [(time + (drv.ramp_rise if new else drv.ramp_fall) / 2, new)
                 for (time, _, _), new in zip(changes[1:], lv[1:])]
        out.append(drv.drive(name, drv.pwl(steps, lv[0])))
    return drv.comment() + "".join(out)


def input_source(pwl: str) -> str:
    """Deck lines of the input: a PWL source through the divider's output stage (its own
    supply), and the fdiv route on `in`."""
    return (f"Vin in_src 0 PWL({pwl})\nVbo vbo 0 {{vdd}}\n"
            + drive.inverter_pair("in_src", "in", "bo", MMD_BO1, MMD_BO2, "vbo")
            + routes.route("fdiv", "in"))


def ck_load(node: str = "out") -> str:
    """Deck lines of out's load: the detector's ck input on its own supply, and the ck route."""
    lines = ["* the detector's ck input as armed (spice/bbpd.sp); its sclk load left out",
             "Vpd vpd 0 {vdd}"]
    for name, kind, d, g, src, w in CK_INPUT:
        g = node if g == "out" else g
        bulk = "vpd" if kind == "p" else "0"
        model = f"sky130_fd_pr__{kind}fet_01v8"
        lines.append(f"{name} {d} {g} {src} {bulk} {model} w={w:g} l=0.15 ad={0.29 * w:.4g} "
                     f"as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}")
    return "\n".join(lines) + "\n" + routes.route("ck", node)


def pulse_pwl(rises, width: float, vdd: float, tr: float = TR) -> str:
    """PWL text of input pulses rising at each time in rises (50 % points), each width long."""
    rises = list(rises)
    if any(b - a < width + 2 * tr for a, b in zip(rises, rises[1:])) or width < 2 * tr:
        raise ValueError("input pulses overlap or are too narrow")
    pts = [(0.0, 0.0)]
    for r in rises:
        pts += [(r - tr / 2, 0.0), (r + tr / 2, vdd), (r + width - tr / 2, vdd),
                (r + width + tr / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in pts)


def tap_node(tap: int, inst: str = "x1") -> str:
    """Node name of tap node t inside instance inst of dtc."""
    row, col = divmod(tap, NCOL)
    return f"{inst}.e{row}" if col == NCOL - 1 else f"{inst}.xr{row}.n{col}"


def select_at(changes, time: float) -> tuple[int, int, int]:
    """(row, column, fine) in force at time (a change counts once its ramp has started)."""
    cur = changes[0]
    for ch in changes:
        if ch[0] <= time:
            cur = ch
        else:
            break
    row, col = divmod(cur[1], NCOL)
    return row, col, cur[2]


def stable(change_times, t0: float, t1: float, margin: float, settle: float = 0.0) -> bool:
    """True when no change, taken as lasting from its start to start + settle, overlaps
    [t0 - margin, t1 + margin]."""
    ct = np.asarray(change_times, dtype=float)
    return not np.any((ct + settle >= t0 - margin) & (ct <= t1 + margin))


# ------------------------------------------------------------------------------------------------
# measurement functions (tested in tests/test_part_dtc.py)

def edge_arrivals(edges, crossings_at_node, name: str = "node") -> np.ndarray:
    """Arrival of each input edge at a node whose rising crossings come one per edge, in order
    (a line node): crossing k belongs to edge k. Returns crossing - edge, one per edge."""
    e = np.asarray(edges, dtype=float)
    c = np.asarray(crossings_at_node, dtype=float)
    if c.size != e.size:
        raise SimError(f"{name}: {c.size} crossings for {e.size} input edges")
    d = c - e
    if np.any(d <= 0) or np.any(np.diff(c) <= 0):
        raise SimError(f"{name}: crossings out of order with the input edges")
    return d


def clean_passages(src_cross, dst_cross, change_times, lo: float, hi: float,
                   margin: float, settle: float = 0.0) -> list[tuple[float, float]]:
    """Pair each crossing at a destination node with the source crossing that caused it.

    For each destination crossing x, the source crossing s is the latest one with
    lo <= x - s <= hi; the pair is kept only if no select change (lasting settle from its start)
    overlaps [s - margin, x + margin]. Returns [(s, x)] for the kept pairs."""
    src = np.sort(np.asarray(src_cross, dtype=float))
    out = []
    for x in np.asarray(dst_cross, dtype=float):
        cand = src[(x - src >= lo) & (x - src <= hi)]
        if cand.size == 0:
            continue
        s = float(cand.max())
        if stable(change_times, s, x, margin, settle):
            out.append((s, float(x)))
    return out


def settled(t, v, at: float, level: float, tol: float) -> bool:
    """True when the waveform v(t) is within tol of level at time `at` (the node had settled
    before a passage started)."""
    return abs(float(np.interp(at, t, v)) - level) <= tol


def column_sequence(n: int) -> list[int]:
    """Columns for n intervals, stepping by one (0..7..0..), the last 8 being 0..7: a column change
    then moves every row node to the neighbouring tap, one tap delay away, which disturbs it
    least."""
    return [NCOL - 1 - abs(((j - (n - NCOL)) % 14) - (NCOL - 1)) for j in range(n)]


def compose_delays(arrival, fine, l1, l2, fine_ref: int = FINE_SCAN) -> np.ndarray:
    """Delay of every code: d[t, f] = arrival[t] + fine[f] - fine[fine_ref] + l1[t] + l2[t // 8].
    arrival, l1: 72 values; fine: 32 values; l2: 9 values. Returns a (72, 32) array."""
    a = np.asarray(arrival, dtype=float)
    f = np.asarray(fine, dtype=float)
    p1 = np.asarray(l1, dtype=float)
    p2 = np.asarray(l2, dtype=float)
    if a.shape != (NTAP,) or p1.shape != (NTAP,) or f.shape != (NFINE,) or p2.shape != (NROW,):
        raise ValueError("compose_delays needs 72 arrivals, 32 fine delays, 72 L1, 9 L2")
    for name, v in (("arrival", a), ("fine", f), ("l1", p1), ("l2", p2)):
        if not np.all(np.isfinite(v)):
            raise ValueError(f"{name} holds an unmeasured value")
    rows = np.arange(NTAP) // NCOL
    return (a + p1 + p2[rows])[:, None] + (f - f[fine_ref])[None, :]


def span_ratios(d) -> np.ndarray:
    """Full fine span (31 LSB + 1, i.e. (d[t,31] - d[t,0]) * 32/31) over the local tap delay
    d[t+1,0] - d[t,0], for t = 0..70."""
    d = np.asarray(d, dtype=float)
    if d.ndim != 2 or d.shape[1] != NFINE or d.shape[0] < 2:
        raise ValueError("d must be (taps, 32)")
    span = (d[:-1, -1] - d[:-1, 0]) * NFINE / (NFINE - 1)
    tap = d[1:, 0] - d[:-1, 0]
    if np.any(tap <= 0):
        raise ValueError("a tap delay is not positive")
    return span / tap


def worst_ratio(ratios) -> float:
    """The ratio farthest from 1."""
    r = np.asarray(ratios, dtype=float)
    if r.size == 0:
        raise ValueError("no ratio")
    return float(r[np.argmax(np.abs(r - 1.0))])


def count_in_windows(edges, windows) -> list[int]:
    """Number of edges inside each window [t0, t1)."""
    e = np.asarray(edges, dtype=float)
    return [int(np.count_nonzero((e >= t0) & (e < t1))) for t0, t1 in windows]


def pulse_energy_power(t, i, vdd: float, quiet: tuple[float, float], busy: tuple[float, float],
                       period: float, pulses: int, f_in: float = 50e6) -> tuple[float, float]:
    """Energy per input pulse and power at input frequency f_in.

    quiet: a window with no activity (leakage); busy: a window of whole train periods holding
    `pulses` pulses. E = (P_busy - P_leak) * (busy length) / pulses; P = E * f_in + P_leak."""
    p_leak = measure.supply_power(t, i, vdd, quiet[0], quiet[1])
    p_busy = measure.supply_power(t, i, vdd, busy[0], busy[1], period=period)
    length = math.floor((busy[1] - busy[0]) / period * (1 + 1e-12)) * period
    if pulses < 1:
        raise ValueError("no pulse in the busy window")
    e = (p_busy - p_leak) * length / pulses
    if not e > 0:
        raise ValueError(f"energy per pulse {e:g} J is not positive")
    return e, e * f_in + p_leak


# ------------------------------------------------------------------------------------------------
# deck 1: fine codes on the input stage and one row

# edge spacing, pulse, code lead: the previous code leaves no trace at ss
FINE_PER, FINE_WIDTH, FINE_SET = 1.5e-9, 0.4e-9, 0.75e-9


def fine_plan() -> tuple[list[float], list[int], list]:
    """Input edges, their fine codes (all 32, code 16 twice) and the code changes of the fine
    deck: each code is set FINE_SET before its edge, once the fine node has fallen."""
    order = [(7 * k) % NFINE for k in range(NFINE)] + [FINE_SCAN]
    rises = [0.3e-9 + k * FINE_PER for k in range(len(order))]
    changes = [(0.0, 0, order[0])] + [(r - FINE_SET, 0, f) for r, f in zip(rises[1:], order[1:])]
    return rises, order, changes


def _fine_deck(ctx: Ctx, drv: drive.Driver, step: str):
    vdd = ctx.vdd
    rises, order, changes = fine_plan()
    tstop = rises[-1] + 2.0e-9     # the last edge reaches tap 7 over 1 ns after its input at ss
    cols = " ".join(["c1"] + ["c0"] * 7)
    colb = " ".join(["cb1"] + ["cb0"] * 7)
    lines = [
        "* fine codes: the leaf's input stage and one row of taps",
        "Vdd vdd 0 {vdd}",
        "XFR in f " + " ".join(f"dcap_{i}" for i in range(5)) + " vdd 0 dtc_front",
        f"XR0 f e0 {cols} {colb} c1 cb1 fin vdd 0 dtc_row",
        "* the next row's first inverter loads tap 7 as in the leaf",
        "XN e0 en vdd 0 dtc_inv",
        "* drivers after the leaf's devices, so the leaf's mismatch draws come first",
        input_source(pulse_pwl(rises, FINE_WIDTH, vdd)),
        "* final node: nine row switches and O1 in the leaf, about 60 fF",
        "Cfin fin 0 60f",
        control_sources(changes, drv, names=[f"dcap_{i}" for i in range(5)]),
        "* column selects of the row, as the leaf's select drivers hold them",
        drv.drive("c1", "DC {vdd}") + drv.drive("c0", "DC 0") + drv.drive("cb1", "DC 0")
        + drv.drive("cb0", "DC {vdd}"),
    ]
    taps = " ".join(f"v(xr0.n{c})" for c in range(7)) + " v(e0)"
    lines += [
        _analysis(step, tstop, False),
        ".control", "set wr_singlescale", "run",
        f"wrdata dtc_fine.txt v(in) v(f) {taps}",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n", rises, order


def run_fine(ctx: Ctx, drv: drive.Driver, step: str = STEP, name: str = "dtc_fine") -> dict:
    """F(f) for every fine code, the tap estimate, the arrival at tap 0 (fine 0) after `in` and
    the delay from the input source's edge to `in`."""
    body, rises, order = _fine_deck(ctx, drv, step)
    folder = run_deck(ctx, name, body)
    x = read_wrdata(folder / "dtc_fine.txt")
    t, half = x[:, 0], ctx.vdd / 2
    tin = measure.crossings(t, x[:, 1], half, "rise")
    if tin.size != len(rises):
        raise SimError(f"{name}: {tin.size} input edges, expected {len(rises)}")
    arr = np.array([edge_arrivals(tin, measure.crossings(t, x[:, 3 + c], half, "rise"),
                                  f"{name} tap {c}") for c in range(NCOL)])   # (8, edges)
    # the fine delay of each edge: arrival averaged over taps 2..7 (the slope of f has died out by
    # tap 2; the average evens out the time grid's phase, about 0.2 ps a crossing at 10 ps)
    fd = arr[2:].mean(axis=0)
    fine = np.full(NFINE, np.nan)
    for k, f in enumerate(order[:NFINE]):
        fine[f] = fd[k]
    if np.any(np.isnan(fine)):
        raise SimError(f"{name}: a fine code was not timed")
    repeat = abs(fd[-1] - fine[FINE_SCAN])                          # same code, 32 edges later
    tap_est = float(np.mean((arr[7] - arr[1]) / 6))
    # the fine step must reach tap 7 as at tap 2 (the slope of f has died out)
    drift = float(np.max(np.abs((arr[7] - arr[7][0]) - (arr[2] - arr[2][0]))))
    front = float(arr[0][order.index(0)])                           # in -> tap 0 at fine 0
    # the input source's edge to `in`: the divider's output stage
    in_delay = float(np.mean(tin - np.asarray(rises)))
    return {"fine": fine, "repeat": float(repeat), "tap_est": tap_est, "drift": drift,
            "front": front, "in_delay": in_delay}


# ------------------------------------------------------------------------------------------------
# deck 2: the whole leaf, fast pulse train, selector paths

def scan_plan(tap: float, front: float, code_edge: float = TR) -> dict:
    """Timing of the scan for a tap delay estimate and the arrival at tap 0 (s).

    First the input train runs with the selects held until two pulses have crossed the whole
    line: their tap arrivals are the clean ones (a select change while a pulse crosses a tap
    couples into that tap's buffer and moves the pulse by up to 1 ps, which it keeps down the
    line). Then nine intervals, each holding one row (out sees that row) and one column (all 9 row
    nodes see that column's taps); an interval is long enough for one pulse to go from a tap to
    out with no select change, settling included. Selector paths are read only once the line is
    full (every row carries pulses), so every path is read with the same neighbours switching
    (while the line fills, a path reads up to 1.5 ps short)."""
    k = max(tap / TAP_TT, 0.5)
    per, width, t0 = 1.2e-9 * k, 0.45e-9 * k, 0.3e-9
    settle = code_edge + 0.3e-9 * k         # select edge, two driver inverters, switch turn-on
    margin = 0.03e-9 * k
    path = 0.4e-9 * k                       # tap -> row node -> out, with room
    interval = per + settle + path + 2 * margin
    n_clean = 2
    reach71 = 1.1 * (front + NTAP * tap) + 0.3e-9 * k   # last tap and its path, 10 % margin
    full = t0 + reach71                     # the first pulse has crossed the line
    # the selects stay until n_clean pulses have crossed the line and the first interval's worth
    # of passages has gone through the full line
    s0 = max(t0 + (n_clean - 1) * per + reach71, full + interval)
    n_int = NROW
    cols = column_sequence(n_int)
    changes = [(0.0, cols[0], FINE_SCAN)]
    changes += [(s0 + (j - 1) * interval, j * NCOL + cols[j], FINE_SCAN) for j in range(1, n_int)]
    end = s0 + (n_int - 1) * interval
    rises = []
    r = t0
    while r < end:
        rises.append(r)
        r += per
    return {"per": per, "width": width, "rises": rises, "changes": changes, "end": end,
            "tstop": end + 0.1e-9, "quiet": (0.0, t0 - 0.05e-9), "margin": margin,
            "settle": settle, "tol": 0.02, "n_clean": n_clean, "full": full,
            "l1": (0.02e-9 * k, per * 0.9), "l2": (0.05e-9 * k, per * 0.95)}


def _scan_deck(ctx: Ctx, plan: dict, drv: drive.Driver, step: str) -> str:
    vdd = ctx.vdd
    ports = " ".join(CTRL)
    lines = [
        "* scan: whole leaf, pulse train, selects stepped through intervals",
        "Vdd vdd 0 {vdd}",
        f"X1 in out {ports} vdd 0 dtc",
        ck_load(),
        input_source(pulse_pwl(plan['rises'], plan['width'], vdd)),
        control_sources(plan["changes"], drv),
    ]
    probes = ["v(in)", "v(out)", "i(vdd)"] + [f"v({tap_node(t)})" for t in range(NTAP)]
    probes += [f"v(x1.xr{r}.o)" for r in range(NROW)] + ["v(x1.fin)"]
    lines += [
        _analysis(step, plan["tstop"], True),
        ".control", "set wr_singlescale", "run",
        "wrdata dtc_scan.txt " + " ".join(probes),
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def run_scan(ctx: Ctx, drv: drive.Driver, tap_est: float, front: float, step: str = STEP,
             name: str = "dtc_scan") -> dict:
    """Arrival at every tap (fine 16), every selector path (L1, L2) and the power at 50 MHz."""
    # a select line's port edge: the buffer's slower edge into its stated load
    plan = scan_plan(tap_est, front, max(drv.edge_rise, drv.edge_fall))
    folder = run_deck(ctx, name, _scan_deck(ctx, plan, drv, step))
    x = read_wrdata(folder / "dtc_scan.txt")
    t, half = x[:, 0], ctx.vdd / 2
    tin = measure.crossings(t, x[:, 1], half, "rise")
    if tin.size != len(plan["rises"]):
        raise SimError(f"{name}: {tin.size} input edges, expected {len(plan['rises'])}")
    tout = measure.crossings(t, x[:, 2], half, "rise")
    idd = -x[:, 3]
    taps = [measure.crossings(t, x[:, 4 + k], half, "rise") for k in range(NTAP)]
    rows = [measure.crossings(t, x[:, 4 + NTAP + r], half, "fall") for r in range(NROW)]
    vfin, vout = x[:, 4 + NTAP + NROW], x[:, 2]
    tol = plan["tol"] * ctx.vdd

    # A_t: arrival at every tap, from the pulses that met no select change on the way
    changes = plan["changes"]
    ctimes = [c[0] for c in changes[1:]]
    m, st = plan["margin"], plan["settle"]
    arrival = np.full(NTAP, np.nan)
    spread_a = 0.0
    for k in range(NTAP):
        n = taps[k].size
        if n < 1:
            raise SimError(f"{name}: no edge reached tap {k}")
        a = edge_arrivals(tin[:n], taps[k], f"{name} tap {k}")
        # only pulses that met no select change on their way from `in` to this tap
        keep = np.array([stable(ctimes, e, x, m, st) for e, x in zip(tin[:n], taps[k])])
        if not np.any(keep):
            raise SimError(f"{name}: no pulse reached tap {k} without a select change")
        a = a[keep]
        arrival[k] = a.mean()
        spread_a = max(spread_a, float(a.max() - a.min()))
    # L1: row node r (falling) after tap 8r + c, with the column held
    l1_vals: dict[int, list[float]] = {}
    clean_rows: list[list[tuple[float, float]]] = [[] for _ in range(NROW)]
    for r in range(NROW):
        for col in range(NCOL):
            tap = r * NCOL + col
            for s, xr in clean_passages(taps[tap], rows[r], ctimes, *plan["l1"], m, st):
                # the row node was settled high when the tap crossed (not left low or half-way by
                # a select change or a recent passage)
                if (select_at(changes, s)[1] == col and s >= plan["full"]
                        and settled(t, x[:, 4 + NTAP + r], s, ctx.vdd, tol)):
                    l1_vals.setdefault(tap, []).append(xr - s)
                    clean_rows[r].append((s, xr))
    missing = [k for k in range(NTAP) if k not in l1_vals]
    if missing:
        raise SimError(f"{name}: no clean passage tap -> row node for taps {missing}")
    l1 = np.array([np.mean(l1_vals[k]) for k in range(NTAP)])
    spread_l1 = max(max(v) - min(v) for v in l1_vals.values())
    # L2: out after a clean row-node passage of row r, with the row held from the tap on, and
    # the row's buffer and out settled low when the tap crossed (at the row node's own crossing
    # a fast row buffer has already left its level)
    l2_vals: dict[int, list[float]] = {}
    for r in range(NROW):
        if not clean_rows[r]:
            continue
        starts = dict((xr, s) for s, xr in clean_rows[r])
        for xr, xo in clean_passages(list(starts), tout, ctimes, *plan["l2"], m, st):
            s = starts[xr]
            if (select_at(changes, s)[0] == r and stable(ctimes, s, xo, m, st)
                    and settled(t, vfin, s, 0.0, tol) and settled(t, vout, s, 0.0, tol)):
                l2_vals.setdefault(r, []).append(xo - xr)
    missing = [r for r in range(NROW) if r not in l2_vals]
    if missing:
        raise SimError(f"{name}: no clean passage row node -> out for rows {missing}")
    l2 = np.array([np.mean(l2_vals[r]) for r in range(NROW)])
    spread_l2 = max(max(v) - min(v) for v in l2_vals.values())
    # power: supply energy per pulse over whole train periods once the line is full (codes spread
    # over the range, fine code 16, select changes included), leakage before the first edge
    busy0 = changes[1][0]
    npulse = sum(1 for r in plan["rises"] if busy0 <= r < plan["end"] - plan["per"])
    busy = (busy0, busy0 + npulse * plan["per"])
    e_pulse, p50 = pulse_energy_power(t, idd, ctx.vdd, plan["quiet"], busy, plan["per"], npulse)
    return {"arrival": arrival, "l1": l1, "l2": l2, "spread_a": spread_a,
            "spread_l1": float(spread_l1), "spread_l2": float(spread_l2),
            "e_pulse": e_pulse, "power": p50, "plan": plan}


# ------------------------------------------------------------------------------------------------
# deck 3: extra edges when the code changes

def edges_plan(lsb: float, tap: float, front: float, path: float) -> dict:
    """Events of the extra-edge deck. lsb, tap (s): this corner's LSB and tap delay; front (s):
    arrival at tap 0 after the input source's edge; path (s): tap node to out. Steps given in ns
    become codes with lsb.

    Product launch first: the line quiet (no edge yet), as 10 ns after an edge in the product, the
    code steps every 0.5 ns from a code of 0.1 ns by +2.4 ns, down to row 0 tap 7 fine 31, across
    the row and back, +0.3 ns, down to code 0 and to the chain's first code (product codes stay
    within one ring period, 2.5 ns). Then one input edge (a 4 ns pulse, the divider's longest)
    and a chain of early changes, each 0.08 ns after the selected code's edge has come out: +1.2,
    +0.6 and +0.3 ns (review R4: out high, the new tap ahead of or just behind the edge), then
    to row r tap 7 fine 31 and across to row r + 1 tap 0 fine 0, both behind the edge."""
    def code_at(delay):                   # code whose delay is about `delay` above code 0
        return int(min(max(round(delay / lsb), 0), NCODE - 1))

    def exit_at(code):                    # a code's edge at out, after the input edge
        return front + code * lsb + path

    base = code_at(0.1e-9)
    r7 = (NCOL - 1) * NFINE + NFINE - 1
    first = code_at(0.6e-9 - front - path - 0.08e-9)
    prod_codes = [code_at(base * lsb + 2.4e-9), r7, NCOL * NFINE, r7,
                  code_at(r7 * lsb + 0.3e-9), 0, first]
    t_quiet = 0.3e-9
    changes = [(0.0, *split(base))]
    changes += [(t_quiet + 0.5e-9 * k, *split(c)) for k, c in enumerate(prod_codes)]
    prod_window = (t_quiet - 0.02e-9, changes[-1][0] + 0.5e-9)
    t_in = prod_window[1] + 0.1e-9
    events, old = [], first
    for step in (1.2e-9, 0.6e-9, 0.3e-9):
        new = code_at(old * lsb + step)
        events.append(("step", exit_at(old) + 0.08e-9, old, new))
        old = new
    tau = events[-1][1] + 0.5e-9
    pos = (tau - front) / tap              # taps the edge has passed at tau
    r = max(0, int(math.floor((pos - 4 - NCOL) / NCOL)))
    row_old, row_new = (r * NCOL + NCOL - 1) * NFINE + NFINE - 1, (r + 1) * NCOL * NFINE
    events += [("back", tau, old, row_old), ("row", tau + 0.5e-9, row_old, row_new)]
    changes += [(t_in + tau_k, *split(new)) for _, tau_k, _, new in events]
    tstop = changes[-1][0] + 0.8e-9
    windows = [(t_in - 0.05e-9, t_in + events[0][1])]
    windows += [(t_in + a[1], t_in + b[1]) for a, b in zip(events, events[1:])]
    windows.append((t_in + events[-1][1], tstop))
    return {"rises": [t_in], "widths": [4.0e-9], "changes": changes, "windows": windows,
            "events": events, "t_in": t_in, "prod_window": prod_window,
            "prod_codes": prod_codes, "base": base, "tstop": tstop}


def _edges_deck(ctx: Ctx, plan: dict, drv: drive.Driver) -> str:
    vdd = ctx.vdd
    pts = [(0.0, 0.0)]
    for r, w in zip(plan["rises"], plan["widths"]):
        pts += [(r - TR / 2, 0.0), (r + TR / 2, vdd), (r + w - TR / 2, vdd), (r + w + TR / 2, 0.0)]
    vin = " ".join(f"{t:.6e} {v:.4g}" for t, v in pts)
    lines = [
        "* extra edges at out when the code changes",
        "Vdd vdd 0 {vdd}",
        f"X1 in out {' '.join(CTRL)} vdd 0 dtc",
        ck_load(),
        input_source(vin),
        control_sources(plan["changes"], drv),
        _analysis(STEP, plan["tstop"], True),
        ".control", "set wr_singlescale", "run",
        "wrdata dtc_edges.txt v(in) v(out)",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def edge_counts(tout, plan: dict) -> dict:
    """Extra rising edges at out: every one in the product window (the line quiet); in the early
    chain every one after the input edge's first. Fails unless the input edge came out through
    the chain's first code."""
    prod = count_in_windows(tout, [plan["prod_window"]])[0]
    counts = count_in_windows(tout, plan["windows"])
    if counts[0] != 1:
        raise SimError(f"dtc_edges: the input edge gave {counts[0]} edges through its first code")
    return {"extra": prod, "extra_early": sum(counts) - 1, "early_counts": counts}


def run_edges(ctx: Ctx, drv: drive.Driver, lsb: float, tap: float, front: float,
              path: float) -> dict:
    plan = edges_plan(lsb, tap, front, path)
    folder = run_deck(ctx, "dtc_edges", _edges_deck(ctx, plan, drv))
    x = read_wrdata(folder / "dtc_edges.txt")
    t, vdd = x[:, 0], ctx.vdd
    tin = measure.crossings(t, x[:, 1], vdd / 2, "rise")
    if tin.size != 1:
        raise SimError(f"dtc_edges: {tin.size} input edges, expected 1")
    # an edge at out is a move across vdd/2 by at least 5 % of vdd each way
    tout = measure.crossings(t, x[:, 2], vdd / 2, "rise", hysteresis=0.05 * vdd)
    return {**edge_counts(tout, plan), "plan": plan}


# ------------------------------------------------------------------------------------------------
# deck 4: supply sensitivity of the span the loop uses

def supply_plan(tap: float, front: float, path: float) -> dict:
    """One input edge (a pulse of one ring period) at code 0; once it has come out the code steps
    to the tap nearest T_LOOP above code 0 (fine 0), ahead of the edge, which then comes out a
    second time: the span is the gap of the two out edges. front (s): tap 0 after the input
    source's edge."""
    t_in = 0.3e-9
    tap_k = int(round(T_LOOP / tap))
    change = t_in + front + path + 0.1e-9
    if change + 0.5e-9 > t_in + front + tap_k * tap:
        raise ValueError("the edge reaches the span's tap before its code has settled")
    return {"t_in": t_in, "width": T_LOOP, "tap": tap_k,
            "changes": [(0.0, 0, 0), (change, tap_k, 0)],
            "tstop": t_in + front + tap_k * tap + path + 0.4e-9}


def span_of_exits(tout, t_in: float) -> float:
    """The gap of the two out edges after the input edge (exactly two)."""
    e = np.asarray(tout, dtype=float)
    e = e[e > t_in]
    if e.size != 2:
        raise SimError(f"dtc_supply: {e.size} out edges after the input edge, expected 2")
    return float(e[1] - e[0])


def _supply_deck(ctx: Ctx, plan: dict, drv: drive.Driver, vdtc: float) -> str:
    lines = [
        f"* the span at T_LOOP, converter supply {vdtc:.4f} V",
        f"Vdd vdd 0 {vdtc:.6g}",
        f"X1 in out {' '.join(CTRL)} vdd 0 dtc",
        ck_load(),
        input_source(pulse_pwl([plan["t_in"]], plan["width"], ctx.vdd)),
        control_sources(plan["changes"], drv),
        _analysis(STEP, plan["tstop"], True),
        ".control", "set wr_singlescale", "run",
        "wrdata dtc_supply.txt v(in) v(out)",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def run_supply(ctx: Ctx, drv: drive.Driver, tap: float, front: float, path: float) -> dict:
    """The span at the corner's supply and SUPPLY_STEP above it (the converter's supply only)."""
    plan = supply_plan(tap, front, path)
    spans = []
    for k, v in enumerate((ctx.vdd, ctx.vdd + SUPPLY_STEP)):
        folder = run_deck(ctx, f"dtc_supply_{k}", _supply_deck(ctx, plan, drv, v))
        x = read_wrdata(folder / "dtc_supply.txt")
        t = x[:, 0]
        tin = measure.crossings(t, x[:, 1], ctx.vdd / 2, "rise")
        if tin.size != 1:
            raise SimError(f"dtc_supply_{k}: {tin.size} input edges, expected 1")
        tout = measure.crossings(t, x[:, 2], v / 2, "rise", hysteresis=0.05 * v)
        spans.append(span_of_exits(tout, tin[0]))
    return {"spans": spans, "tap": plan["tap"],
            "ps_per_mv": abs(spans[1] - spans[0]) * 1e12 / (SUPPLY_STEP * 1e3)}


# ------------------------------------------------------------------------------------------------
# bench entries (logara/bench.py)

def delays(ctx: Ctx, drv: drive.Driver, step: str = STEP, tag: str = "") -> tuple:
    """The composed delay of every code, (72, 32), with the fine and scan runs it came from."""
    fine = run_fine(ctx, drv, step, "dtc_fine" + tag)
    scan = run_scan(ctx, drv, fine["tap_est"], fine["front"], step, "dtc_scan" + tag)
    d = compose_delays(scan["arrival"], fine["fine"], scan["l1"], scan["l2"])
    return d, fine, scan


def figures(d, scan: dict) -> dict:
    """Range, INL, LSB, tap, span ratio and power from the composed delays and the scan."""
    inl = measure.inl_best_fit(np.arange(NCODE), d.reshape(-1))
    return {"dtc_range_ns": (d[-1, -1] - d[0, 0]) * 1e9,
            "dtc_inl_ps": inl.peak * 1e12,
            "dtc_lsb_ps": inl.gain * 1e12,
            "dtc_tap_ps": (d[-1, 0] - d[0, 0]) / (NTAP - 1) * 1e12,
            "dtc_span_ratio": worst_ratio(span_ratios(d)),
            "dtc_power_mw": scan["power"] * 1e3}


def _report(tag: str, d, fine: dict, scan: dict) -> None:
    r = span_ratios(d)
    print(f"# dtc{tag}: fine code 16 timed twice, 32 edges apart: {fine['repeat'] * 1e12:.3f} ps"
          f" apart; fine step change from tap 2 to tap 7 {fine['drift'] * 1e12:.3f} ps", flush=True)
    print(f"# dtc{tag}: repeated passages agree within: taps {scan['spread_a'] * 1e12:.3f} ps, "
          f"tap->row {scan['spread_l1'] * 1e12:.3f} ps, row->out {scan['spread_l2'] * 1e12:.3f} ps",
          flush=True)
    print(f"# dtc{tag}: composed from every tap arrival (72), every fine code (32), every selector"
          f" path (72 + 9); fine span over local tap {r.min():.4f}..{r.max():.4f}; energy per pulse"
          f" {scan['e_pulse'] * 1e15:.1f} fJ", flush=True)


def blocks(ctx: Ctx, results: dict) -> dict:
    """The block rows' figures (range, INL), the same at corners and in samples, and what their
    two decks give besides."""
    drv = drive.for_bench(ctx, results)
    d, fine, scan = delays(ctx, drv)
    _report("", d, fine, scan)
    # the composed delay of every code (ps, code order), for the model's table and plots
    return {"_dtc_delay_ps": d.reshape(-1) * 1e12, **figures(d, scan)}


def fine_inl(fine) -> float:
    """Peak INL of the fine codes' delays against their best-fit line (s)."""
    f = np.asarray(fine, dtype=float)
    return float(measure.inl_best_fit(np.arange(f.size), f).peak)


def rows(ctx: Ctx, results: dict) -> dict:
    """The converter's project rows at a corner (span, fine-code INL) with the LSB, tap and
    power, from the blocks decks at their step (bench dtc, which the planted faults rerun)."""
    drv = drive.for_bench(ctx, results)
    d, fine, scan = delays(ctx, drv)
    fig = figures(d, scan)
    _report("", d, fine, scan)
    return {
        "dtc_span_ratio": fig["dtc_span_ratio"],
        "dtc_fine_inl_ps": fine_inl(fine["fine"]) * 1e12,
        "dtc_lsb_ps": fig["dtc_lsb_ps"],
        "dtc_tap_ps": fig["dtc_tap_ps"],
        "dtc_power_mw": fig["dtc_power_mw"],
    }


def detail(ctx: Ctx, results: dict) -> dict:
    """Bench dtc_detail: the blocks decks' figures at their step and at a quarter of it, then
    the extra edges and the supply sensitivity at the tap and LSB of the first."""
    drv = drive.for_bench(ctx, results)
    with ThreadPoolExecutor(max_workers=1) as pool:
        check = pool.submit(delays, ctx, drv, STEP_CHECK, "_q")
        d, fine, scan = delays(ctx, drv)
        dq, fine_q, scan_q = check.result()
    fig, fig_q = figures(d, scan), figures(dq, scan_q)
    _report("", d, fine, scan)
    _report(f" at {STEP_CHECK}", dq, fine_q, scan_q)
    out = {}
    for key in ("dtc_inl_ps", "dtc_range_ns", "dtc_span_ratio", "dtc_lsb_ps"):
        out[key] = fig[key]
        out[key.replace("dtc_", "dtc_quarter_")] = fig_q[key]
    out["dtc_fine_inl_ps"] = fine_inl(fine["fine"]) * 1e12
    out["dtc_quarter_fine_inl_ps"] = fine_inl(fine_q["fine"]) * 1e12
    out["dtc_inl_step_err_ps"] = abs(fig["dtc_inl_ps"] - fig_q["dtc_inl_ps"])
    out["dtc_range_step_err_ps"] = abs(fig["dtc_range_ns"] - fig_q["dtc_range_ns"]) * 1e3
    out["dtc_span_step_err"] = abs(fig["dtc_span_ratio"] - fig_q["dtc_span_ratio"])

    path = float(np.mean(scan["l1"]) + np.mean(scan["l2"]))
    tap, lsb = fig["dtc_tap_ps"] * 1e-12, fig["dtc_lsb_ps"] * 1e-12
    front = fine["front"] + fine["in_delay"]           # tap 0 after the source's edge
    with ThreadPoolExecutor(max_workers=2) as pool:
        edges_f = pool.submit(run_edges, ctx, drv, lsb, tap, front, path)
        supply_f = pool.submit(run_supply, ctx, drv, tap, front, path)
        edges, supply = edges_f.result(), supply_f.result()
    plan = edges["plan"]
    print(f"# dtc: product codes {plan['prod_codes']} with the line quiet; early chain events "
          f"{[(k, round(tau * 1e9, 3), o, n) for k, tau, o, n in plan['events']]}, rising edges "
          f"per window {edges['early_counts']}", flush=True)
    lo, hi = supply["spans"]
    print(f"# dtc: span code 0 to tap {supply['tap']} (fine 0): {lo * 1e12:.2f} ps at "
          f"{ctx.vdd:.3f} V, {hi * 1e12:.2f} ps at {ctx.vdd + SUPPLY_STEP:.3f} V "
          f"({'shorter' if hi < lo else 'longer'} with more supply)", flush=True)
    out["dtc_power_mw"] = fig["dtc_power_mw"]
    out["dtc_extra_edges"] = float(edges["extra"])
    out["dtc_extra_edges_early"] = float(edges["extra_early"])
    out["dtc_supply_ps_per_mv"] = supply["ps_per_mv"]
    return out
