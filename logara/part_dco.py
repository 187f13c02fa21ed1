"""Blocks bench, part dco: the digitally controlled ring's range, band steps and fine stages.

The real ring (spice/dco.sp: dco_coarse and dco_fine) runs with a load standing in for the
divider's and the output buffer's inputs on its output: 5 fF each (the output buffer's first
stage is at most 5 fF; the divider's first TSPC stage is taken as the same).

Codes step inside running transients. A digital sequencer (an XSPICE d_state machine) clocked by
the ring itself applies one code a period: its clock is tap_0 falling (the NAND's answer to the
ring output's rising edge), when the fine stage has just finished its rising traversal and the
coarse path still holds the edge for at least the selector's delay. So every period measured
from one falling edge of the fine stage's input (node csel) to the next runs under one code,
and the state read from the sequencer's monitor bits at the period's first edge names it. Band
codes never change in a running ring (Logara: the design as built, section Modes and
sequencer states): each band is its own run, started by en. Each run stops on its sequencer's
last state (a count of ring cycles); its stop time is only a bound.

Three runs a corner (run 1 as two decks: up to the F3 sweep, and from a fresh start the F3
sweep and all 1; its decks and run 2 share the bench's two ngspice runs at once):
  1. band 0: the fastest code (fine all 0: fmax, t_min), then the fine stages swept one at a time
     with the others at mid (F1 0..4, F2 0..32, F3 0..16; mid = F1 2, F2 16, F3 8), all 1.
     Each sweep starts with one unread period at its first code: the period right after many
     units switch reads up to 0.3 ps long (F3 8 -> 0, blocks bench at tt: a first F3 step of
     0.09 ps against 0.44 ps).
     Between the F2 and F3 sweeps the code returns from F2 32 to mid, so 16 F2 units switch off
     at once, and stays there 4 periods: f2_settle_ps is the second period's error against the
     f1:2 state (the same code, reached by F1 cells switching on).
  2. band 47, fine all 1: the slowest code (fmin, t_max), and the crossing times of all 48 taps,
     which give every OR cell's rising and falling delay in one run (and the NAND's and the
     selector's, for the balance figures coarse_*_skew_ps).
  3. the band whose mid-fine period is nearest 468.75 MHz (estimated from runs 1 and 2): mid,
     each stage's two ends, mid again, each code after a change held one unread period first:
     the stages' ranges at the operating point.
Band periods at mid fine: band 0 is measured in run 1; band k in 1..46 is band B (run 3) plus
the cells' delays between tap B and tap k (run 2); band 47 is run 2's period less the fine
stage's all-1 offset at band 0. A cell's delay does not depend on the band or the fine code, and
every tap carries the same load in every band (tap inverters). Checks printed:
dco_band0_check_ps (band 0 derived this way less band 0 measured) and
dco_band47_derived_less_measured_ps (the last cell's lighter load, about -5 ps at tt).
Ranges: the smaller of band 0's and band B's; steps from band 0's sweeps.

Numerical noise: the mid code recurs (three times in run 1's two decks, twice in run 3);
dco_noise_ps is the largest spread of one code's periods in a run (it also holds any slow drift of the ring),
and dco_lsb_over_noise the F3 LSB over it. With a ring free of floating nodes the spread is
about 0.01 ps (a stand-in fine stage, 5 ps steps: +-0.006 ps a period).

Mismatch samples (SIGNOFF_SEED set): F3 takes only its ends and mid, and run 3 is skipped (band
47 is the anchor, so the step from band 0 reads about 5 ps large); f3_step_max_ps,
backstep_max_lsb and k23 are not printed there. This keeps the rows the samples judge
(f1/f2/f3 margins) for about half the time.

Measurement helpers are here and in logara/measure.py; each is tested in tests/test_part_dco.py.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from logara import measure as M
from logara.spice import Ctx, SimError, read_wrdata, run_deck

N_CELLS = 47
N_BANDS = 48
F_BITS = {"f1": 4, "f2": 32, "f3": 16}
MID = {"f1": 2, "f2": 16, "f3": 8}
LOAD_F = {"mmd": 5e-15, "outbuf": 5e-15}   # stand-ins for the divider and buffer inputs
TARGET_MHZ = 468.75                       # the loop's test point (N = 9.375)
# Band 47: ngspice's default reltol (1e-3) and a 10 ps max step. Checked at tt against
# reltol 1e-4 with 5 ps and 2.5 ps steps (band 47, all fine bits 1): T_max 7104.5 ps against
# 7084.1 ps (5 ps) and 7077.7 ps (2.5 ps, earlier sizes: 7077.3 at 5 ps), the mean cell step
# 107.1 ps against 106.6 ps: periods read 0.3 % long, steps 0.5 % large (both on the safe side
# of fmax and the margins), for 2.4 times fewer time points.
# Band 0 and band B, where fine steps are read, take 4 ps: at ff with 10 ps (reltol 1e-4) one
# period's noise is still about +-0.1 ps (F2 steps 2.51 to 2.81 ps, f2_settle_ps 0.14 ps), with
# 4 ps about +-0.02 ps (F2 steps 2.65 to 2.73 ps, f2_settle_ps 0.02 ps); band-0 deck at ff.
MAX_STEP = {"band0": 4e-12, "band47": 10e-12, "bandB": 4e-12}  # ngspice max time step (s)
SEQ_CLK_DELAY = 30e-12   # sequencer clock to output (after tap_0's 50 % crossing)
DAC_EDGE = 20e-12        # code edges from the sequencer (0-100 %)
EN_AT = 0.2e-9           # en rises here in every run
GUARD_PERIOD = {"band0": 4e-9, "band47": 25e-9, "bandB": 8e-9}  # tstop per clock (a bound only)
# reltol 1e-4 where fine steps are read. The band-0 deck at tt, one netlist at both tolerances:
# at 1e-3 a period's numerical noise is about +-0.1 ps (F3 steps 0.0 to 0.63 ps for a 0.41 ps
# mean, the largest F2 step 4.0 ps for a 3.4 ps mean), as large as the f2_settle_ps target;
# at 1e-4 about +-0.03 ps (F2 steps 3.25 to 3.68 ps), for 2.3 times the run time. Band 47
# keeps 1e-3 (see above).
SIM_OPTIONS = {"band0": "method=trap reltol=1e-4 klu", "band47": "method=trap reltol=1e-3 klu",
               "bandB": "method=trap reltol=1e-4 klu"}
MON_BITS = 7             # sequencer state index written out in binary for the check
F2_OFF_HOLD = 4          # periods held at mid after F2 32 -> 16, before the F3 sweep

# ngspice 45 replaces a node named like a .param ("vdd") on an instance line of more than about
# 100 nodes by the text "{vdd}", which leaves the dco's supply floating: the supply node of these
# decks is therefore named vdda.
SUPPLY = "vdda"


# ------------------------------------------------------------------ codes and the sequencer
@dataclass
class State:
    """One sequencer state: the fine codes it applies (thermometer counts) and a tag."""
    f1: int
    f2: int
    f3: int
    tag: str = ""

    def bits(self) -> list[int]:
        out = []
        for name in ("f1", "f2", "f3"):
            n = getattr(self, name)
            if not 0 <= n <= F_BITS[name]:
                raise ValueError(f"{name} = {n} is outside 0..{F_BITS[name]}")
            out += [1 if i < n else 0 for i in range(F_BITS[name])]
        return out


def fine_names() -> list[str]:
    return [f"{s}_{i}" for s in ("f1", "f2", "f3") for i in range(F_BITS[s])]


def band_levels(band: int) -> dict[str, int]:
    """cdis, s1 and s2 levels (0/1) of band k = 8 * group + index (thermometer cdis)."""
    if not 0 <= band < N_BANDS:
        raise ValueError(f"band {band} is outside 0..{N_BANDS - 1}")
    g, j = divmod(band, 8)
    lv = {f"cdis_{i}": int(i >= band) for i in range(N_CELLS)}
    lv.update({f"s1_{i}": int(i == j) for i in range(8)})
    lv.update({f"s2_{i}": int(i == g) for i in range(6)})
    return lv


def state_file_text(states: list[State]) -> str:
    """d_state file: state i outputs its fine bits, its index (MON_BITS, LSB first) and `done`
    (1 in the last state only); every clock moves to the next state; the last state stays."""
    if len(states) > 2 ** MON_BITS:
        raise ValueError(f"{len(states)} states do not fit {MON_BITS} monitor bits")
    lines = []
    last = len(states) - 1
    for i, st in enumerate(states):
        bits = st.bits() + [(i >> b) & 1 for b in range(MON_BITS)] + [int(i == last)]
        word = " ".join("1s" if b else "0s" for b in bits)
        nxt = min(i + 1, last)
        for inp in ("0", "1"):
            lines.append(f"{i} {word} {inp} -> {nxt}")
    return "\n".join(lines) + "\n"


def sweep_states(f3_every_code: bool = True) -> list[State]:
    """Run 1's sequence (state 0 is the start-up state, before the first clock). Without
    f3_every_code, F3 takes only its two ends (the mismatch samples need its range only)."""
    z = {"f1": 0, "f2": 0, "f3": 0}
    one = dict(F_BITS)
    st = [State(**z, tag="init"), State(**z, tag="fmax")]
    for stage in ("f1", "f2", "f3"):
        codes = range(F_BITS[stage] + 1)
        if stage == "f3" and not f3_every_code:
            codes = (0, MID["f3"], F_BITS["f3"])
        first = dict(MID)
        first[stage] = 0
        st.append(State(**first, tag="settle"))   # the first period after a change is not read
        for n in codes:
            code = dict(MID)
            code[stage] = n
            st.append(State(**code, tag=f"{stage}:{n}"))
        if stage == "f2":
            # F2 32 -> 16: 16 units switch off at once (f2_settle_ps)
            st += [State(**MID, tag=f"f2off:{k}") for k in range(1, F2_OFF_HOLD + 1)]
    st.append(State(**one, tag="all1"))
    st += [State(**one, tag="pad"), State(**one, tag="done")]
    return st


def split_sweep(states: list[State]) -> tuple[list[State], list[State]]:
    """Run 1 as two decks side by side: up to the F3 sweep (F2's switch-off included), and a
    fresh start-up state then the F3 sweep to the end. Each deck ends on pad and done."""
    tags = [s.tag for s in states]
    cut = tags.index("f3:0") - 1            # the F3 sweep's unread first period
    if states[cut].tag != "settle":
        raise ValueError("the F3 sweep does not start with an unread period")
    last = states[cut - 1]
    head = states[:cut] + [State(last.f1, last.f2, last.f3, "pad"), State(last.f1, last.f2, last.f3, "done")]
    tail = [State(0, 0, 0, "init")] + states[cut:]
    return head, tail


def range_states() -> list[State]:
    """Run 3's sequence: mid, each stage's two ends (others at mid), mid again; every code
    after a change is held one unread period first (many units switch at each)."""
    st = [State(**MID, tag="init"), State(**MID, tag="mid")]
    for stage in ("f1", "f2", "f3"):
        for n in (0, F_BITS[stage]):
            code = dict(MID)
            code[stage] = n
            st += [State(**code, tag="settle"), State(**code, tag=f"{stage}:{n}")]
    st += [State(**MID, tag="settle"), State(**MID, tag="mid")]
    st += [State(**MID, tag="pad"), State(**MID, tag="done")]
    return st


def slow_states() -> list[State]:
    """Run 2's sequence (clocked by csel falling, codes constant): it only counts to the stop."""
    one = dict(F_BITS)
    return [State(**one, tag="init"), State(**one, tag="first"), State(**one, tag="done")]


# ------------------------------------------------------------------ deck
def ring_body(ctx: Ctx, band: int, states: list[State], clock_node: str, probes: list[str],
              max_step: float, tstop: float, out_file: str,
              options: str = SIM_OPTIONS["band0"]) -> str:
    vdd = ctx.vdd
    lv = band_levels(band)
    L = [f"* DCO ring, band {band}, {len(states)} sequencer states",
         f"Vdd {SUPPLY} 0 {{vdd}}",
         f"Ven en 0 pwl(0 0 {EN_AT:.4g} 0 {EN_AT + DAC_EDGE:.4g} {{vdd}})"]
    for name, v in lv.items():
        L.append(f"V{name} {name} 0 {'{vdd}' if v else '0'}")
    nodes = (["en", "out"] + [f"cdis_{i}" for i in range(N_CELLS)] + [f"s1_{i}" for i in range(8)]
             + [f"s2_{i}" for i in range(6)] + fine_names() + [SUPPLY, "0"])
    L.append("Xdco " + " ".join(nodes) + " dco")
    L.append(f"Cmmd out 0 {LOAD_F['mmd']:.3g} $ divider input stand-in (first TSPC stage)")
    L.append(f"Cbuf out 0 {LOAD_F['outbuf']:.3g} $ output buffer's first stage (<= 5 fF)")
    mon = [f"mon_{b}" for b in range(MON_BITS)]
    outs = fine_names() + mon + ["done"]
    qs = [f"q_{i}" for i in range(len(outs))]
    L += ["* sequencer: one state a clock; clock = the falling edge of " + clock_node,
          "Vzero zero 0 0",
          f"Aclk [{clock_node} zero] [dclkn dzero] dco_adc",
          "Ainv dclkn dclk dco_inv",
          f"Asm [dzero] dclk dzero [{' '.join(qs)}] dco_sm",
          f"Adac [{' '.join(qs)}] [{' '.join(outs)}] dco_dac",
          f".model dco_adc adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} "
          "rise_delay=1e-12 fall_delay=1e-12)",
          ".model dco_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
          f".model dco_sm d_state(clk_delay={SEQ_CLK_DELAY:.3g} reset_delay=1e-12 "
          'state_file="states.txt" reset_state=0)',
          f".model dco_dac dac_bridge(out_low=0 out_high={vdd:.4g} t_rise={DAC_EDGE:.3g} "
          f"t_fall={DAC_EDGE:.3g})",
          f".options {options}",
          f".tran {max_step:.3g} {tstop:.4g} 0 {max_step:.3g}",
          ".control",
          # only the written vectors: with every node kept a deck took 1.3 GB (doc/failures.md)
          "save " + " ".join(f"v({p})" for p in probes + mon + ["done"]),
          "set wr_singlescale",
          # the stop prints "doAnalyses: Too many iterations without convergence" as it halts
          # the run; the data are identical to a run ended by tstop at the same time (checked)
          f"stop when v(done) > {vdd / 2:.4g}",
          "run",
          f"wrdata {out_file} " + " ".join(f"v({p})" for p in probes + mon + ["done"]),
          ".endc"]
    return "\n".join(L) + "\n"


@dataclass
class Run:
    t: np.ndarray
    wave: dict[str, np.ndarray]
    states: list[State]
    folder: Path
    vdd: float
    extra: dict = field(default_factory=dict)


def run_ring(ctx: Ctx, name: str, band: int, states: list[State], clock_node: str,
             probes: list[str], max_step: float, guard_period: float,
             options: str = SIM_OPTIONS["band0"]) -> Run:
    tstop = EN_AT + guard_period * (len(states) + 1)
    body = ring_body(ctx, band, states, clock_node, probes, max_step, tstop, f"{name}.txt",
                     options)
    folder = ctx.dir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "states.txt").write_text(state_file_text(states))
    folder = run_deck(ctx, name, body, levels=["dco"])
    data = read_wrdata(folder / f"{name}.txt")
    cols = probes + [f"mon_{b}" for b in range(MON_BITS)] + ["done"]
    if data.shape[1] != len(cols) + 1:
        raise SimError(f"{name}: expected {len(cols) + 1} columns, got {data.shape[1]}")
    wave = {c: data[:, i + 1] for i, c in enumerate(cols)}
    t = data[:, 0]
    if wave["done"][-1] < ctx.vdd / 2:
        raise SimError(f"{name}: the sequencer did not reach its last state by "
                       f"{t[-1] * 1e9:.3g} ns (ring stopped or too slow)")
    return Run(t, wave, states, folder, ctx.vdd)


# ------------------------------------------------------------------ measurements (tested)
def monitor_at(t, mon: list[np.ndarray], at, vdd: float) -> np.ndarray:
    """Sequencer state index at the times `at`, from the monitor bit waveforms (LSB first).

    A bit between 20 % and 80 % of vdd at a sampling time is no level: ValueError."""
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < t[0] or at.max() > t[-1]):
        raise ValueError("a sampling time lies outside the record")
    idx = np.zeros(at.size, dtype=int)
    for b, w in enumerate(mon):
        v = np.interp(at, t, w)
        if np.any((v > 0.2 * vdd) & (v < 0.8 * vdd)):
            raise ValueError(f"monitor bit {b} is between levels at a sampling time")
        idx += (v >= 0.5 * vdd).astype(int) << b
    return idx


def state_periods(t, ref, mon: list[np.ndarray], vdd: float) -> dict[int, list[float]]:
    """Periods of `ref` (falling edge to falling edge at vdd/2) grouped by the sequencer state
    read at each period's first edge; a period whose end edge shows a state other than this one
    or the next is dropped (a state that lasted less than a period). Needs >= 2 edges."""
    falls = M.crossings(t, ref, vdd / 2, "fall")
    if falls.size < 2:
        raise ValueError(f"need 2 falling edges, found {falls.size}")
    s0 = monitor_at(t, mon, falls[:-1], vdd)
    s1 = monitor_at(t, mon, falls[1:], vdd)
    out: dict[int, list[float]] = {}
    for a, b, p in zip(s0, s1, np.diff(falls)):
        if b in (a, a + 1):
            out.setdefault(int(a), []).append(float(p))
    return out


def tap_delays(t, taps: list[np.ndarray], vdd: float, t_from: float) -> tuple[np.ndarray, np.ndarray]:
    """Delays from tap_0 to every tap, for a tap_0 falling edge and for a rising edge.

    Uses the first falling and the first rising edge of tap_0 after t_from whose edge reaches
    the last tap before tap_0's next edge of the same polarity. Returns (fall, rise) arrays of
    len(taps), fall[k] = time of tap_k falling - time of tap_0 falling (the edge that starts at
    tap_0 falling; OR cells do not invert, so it falls at every tap)."""
    res = []
    for edge in ("fall", "rise"):
        e0 = M.crossings(t, taps[0], vdd / 2, edge)
        e0 = e0[e0 >= t_from]
        if e0.size == 0:
            raise ValueError(f"no {edge} edge of tap_0 after {t_from:g}")
        found = None
        for start in e0:
            d = []
            for w in taps:
                ek = M.crossings(t, w, vdd / 2, edge)
                ek = ek[ek >= start]
                if ek.size == 0:
                    break
                d.append(ek[0] - start)
            if len(d) == len(taps) and np.all(np.diff(d) > 0):
                found = np.array(d)
                break
        if found is None:
            raise ValueError(f"no {edge} edge of tap_0 reaches every tap in order")
        res.append(found)
    return res[0], res[1]


def edge_skews(t, a, b, vdd: float, t_from: float, invert: bool = False) -> tuple[float, float]:
    """Delay from a's rising edge to b's next edge (b's falling edge if invert) and from a's
    falling edge, for the first such edges after t_from: (from a rising, from a falling)."""
    out = []
    for edge in ("rise", "fall"):
        ea = M.crossings(t, a, vdd / 2, edge)
        ea = ea[ea >= t_from]
        be = ("fall" if edge == "rise" else "rise") if invert else edge
        eb = M.crossings(t, b, vdd / 2, be)
        got = None
        for x in ea:
            nxt = eb[eb > x]
            if nxt.size:
                got = float(nxt[0] - x)
                break
        if got is None:
            raise ValueError(f"no {be} edge of b follows a {edge} edge of a after {t_from:g}")
        out.append(got)
    return out[0], out[1]


def band_periods(t_band0: float, anchor: int, t_anchor: float, d_fall, d_rise) -> np.ndarray:
    """Mid-fine period of every band: band 0 measured, band k >= 1 from the anchor band's
    measured period plus the cells' delays between the anchor's tap and tap k (both edges)."""
    d = np.asarray(d_fall, dtype=float) + np.asarray(d_rise, dtype=float)
    if not 1 <= anchor < d.size:
        raise ValueError(f"anchor band {anchor} must be 1..{d.size - 1}")
    p = t_anchor + (d - d[anchor])
    p[0] = t_band0
    return p


def nearest_band(periods, f_hz: float) -> int:
    """The band whose period is nearest 1/f."""
    p = np.asarray(periods, dtype=float)
    return int(np.argmin(np.abs(p - 1.0 / f_hz)))


def stage_sweep(periods_by_code) -> M.StageSteps:
    """Range, largest step, mean step and largest backward step of a stage's thermometer sweep."""
    return M.stage_range_step(periods_by_code, direction=1)


def margin_pct(stage_range: float, step_above: float) -> float:
    """100 * (range / largest step of the stage above - 1)."""
    return 100.0 * M.stage_margin(stage_range, step_above)


def tracking_map(p2, p3, k23: int) -> np.ndarray:
    """Periods along the tracking word (F2:F3 joined by K23): word w -> F2 = w // K23,
    F3 = w % K23, from the F2 sweep (F3 at mid) and the F3 sweep (F2 at mid), taken as
    separable: T = p2[F2] + p3[F3] - p3[mid]. Runs from F2 = 0 to its top (F3 = 0 there)."""
    p2 = np.asarray(p2, dtype=float)
    p3 = np.asarray(p3, dtype=float)
    if not 1 <= k23 <= p3.size - 1:
        raise ValueError(f"K23 = {k23} needs F3 codes 0..{k23 - 1}, F3 has 0..{p3.size - 1}")
    words = np.arange((p2.size - 1) * k23 + 1)
    f2, f3 = np.divmod(words, k23)
    return p2[f2] + p3[f3] - p3[(p3.size - 1) // 2]


def largest_backstep(periods) -> float:
    """Largest decrease between neighbours of a sequence meant to rise (0 if none)."""
    d = np.diff(np.asarray(periods, dtype=float))
    return float(max(0.0, -d.min())) if d.size else 0.0


def settle_error(after, settled) -> float:
    """Period error two periods after a code change: |after[1] - mean(settled)|, where `after`
    holds the periods under the new code in order (after[0] is the first one) and `settled` the
    periods of the same code reached another way (units switched on, which is immediate)."""
    after = np.asarray(after, dtype=float)
    settled = np.asarray(settled, dtype=float)
    if after.size < 2:
        raise ValueError(f"need 2 periods after the change, found {after.size}")
    if settled.size == 0:
        raise ValueError("no settled period of the same code")
    return float(abs(after[1] - settled.mean()))


def noise_spread(groups: list[list[float]]) -> float:
    """Largest spread (max - min) among groups of periods of one code."""
    spreads = [max(g) - min(g) for g in groups if len(g) >= 2]
    if not spreads:
        raise ValueError("no code was measured twice")
    return float(max(spreads))


# ------------------------------------------------------------------ the part
def _periods_by_tag(run: Run, ref: str) -> dict[str, list[float]]:
    mon = [run.wave[f"mon_{b}"] for b in range(MON_BITS)]
    by_state = state_periods(run.t, run.wave[ref], mon, run.vdd)
    out: dict[str, list[float]] = {}
    for i, st in enumerate(run.states):
        if st.tag in ("init", "pad", "done", "settle", "first"):
            continue
        if i not in by_state:
            raise SimError(f"{run.folder.name}: no clean period for state {i} ({st.tag})")
        out.setdefault(st.tag, []).extend(by_state[i])
    return out


def _sweep(tags: dict[str, list[float]], stage: str) -> np.ndarray:
    return np.array([np.mean(tags[f"{stage}:{n}"]) for n in range(F_BITS[stage] + 1)])


def run(ctx: Ctx, results: dict) -> dict:
    try:
        return _run(ctx, results)
    except ValueError as err:
        raise SimError(f"dco part: {err}") from err


def _run(ctx: Ctx, results: dict) -> dict:
    csel, tap0 = "xdco.csel", "xdco.xcoarse.tap_0"
    full = not ctx.sampled   # mismatch samples: F3 ends only, no band-B run (see the docstring)
    # run 1: band 0, fmax and the fine sweeps, in two decks; run 2 beside them
    head, tail = split_sweep(sweep_states(full))
    taps = [f"xdco.xcoarse.tap_{k}" for k in range(N_BANDS)]
    with ThreadPoolExecutor(max_workers=3) as pool:
        futs = [pool.submit(run_ring, ctx, name, 0, states, tap0, [csel, "out", tap0],
                            MAX_STEP["band0"], GUARD_PERIOD["band0"], SIM_OPTIONS["band0"])
                for name, states in (("dco_band0", head), ("dco_band0_f3", tail))]
        fut2 = pool.submit(run_ring, ctx, "dco_band47", N_BANDS - 1, slow_states(), csel,
                           [csel, "out"] + taps, MAX_STEP["band47"], GUARD_PERIOD["band47"],
                           SIM_OPTIONS["band47"])
        r1 = [f.result() for f in futs]
        r2 = fut2.result()
    tags1 = {**_periods_by_tag(r1[0], csel), **_periods_by_tag(r1[1], csel)}
    t_min = float(np.mean(tags1["fmax"]))
    sw = {s: _sweep(tags1, s) for s in (("f1", "f2", "f3") if full else ("f1", "f2"))}
    mid_b0 = [tags1[f"{s}:{MID[s]}"][0] for s in ("f1", "f2", "f3")]
    f2_off = [tags1[f"f2off:{k}"][0] for k in range(1, F2_OFF_HOLD + 1)]
    f2_settle = settle_error(f2_off, mid_b0[:1])   # f1:2: mid reached by F1 cells switching on
    t0_mid = float(np.mean(mid_b0))
    t0_all1 = float(np.mean(tags1["all1"]))

    # run 2: band 47, fine all 1: fmin and the taps
    falls = M.crossings(r2.t, r2.wave[csel], ctx.vdd / 2, "fall")
    if falls.size < 2:
        raise SimError("band 47: fewer than 2 falling edges at the fine stage's input")
    t_max = float(falls[1] - falls[0])
    d_fall, d_rise = tap_delays(r2.t, [r2.wave[x] for x in taps], ctx.vdd, EN_AT)
    d_sum = d_fall + d_rise
    t47_mid = t_max - (t0_all1 - t0_mid)   # band 47 at mid fine: the fine stage's offset at band 0

    # coarse balance (band 47 run): each cell's rising and falling delay, the NAND's answer to
    # the ring output's edges, and the selector from tap_47 to the fine stage's input
    cell_skew = np.diff(d_rise) - np.diff(d_fall)
    nand_r, nand_f = edge_skews(r2.t, r2.wave["out"], r2.wave[taps[0]], ctx.vdd, falls[0],
                                invert=True)
    sel_r, sel_f = edge_skews(r2.t, r2.wave[taps[-1]], r2.wave[csel], ctx.vdd, EN_AT)

    figures: dict = {}
    if full:
        # run 3: the band nearest the target (estimated with band 0 as anchor), measured
        est = t0_mid + (d_sum - d_sum[0])
        band_b = min(N_BANDS - 2, max(1, nearest_band(est, TARGET_MHZ * 1e6)))
        r3 = run_ring(ctx, "dco_bandB", band_b, range_states(), tap0, [csel, "out", tap0],
                      MAX_STEP["bandB"], GUARD_PERIOD["bandB"], SIM_OPTIONS["bandB"])
        tags3 = _periods_by_tag(r3, csel)
        tb_mid = float(np.mean(tags3["mid"]))
        periods = band_periods(t0_mid, band_b, tb_mid, d_fall, d_rise)
        # band 47 from its own measurement: in the band 47 run every cell but the last drives
        # an enabled next cell, while in band k the last active cell drives a disabled one (a
        # little less load); that offset cancels between bands 1..46 and the anchor only.
        figures["dco_band47_derived_less_measured_ps"] = float(periods[-1] - t47_mid) * 1e12
        periods[-1] = t47_mid
        figures["dco_band0_check_ps"] = float(tb_mid - (d_sum[band_b] - d_sum[0]) - t0_mid) * 1e12
        figures["dco_band_target"] = float(band_b)
        figures["dco_band_target_mhz"] = 1e-6 / tb_mid
    else:
        # anchor band 47: bands 1..46 then read one last-cell offset (about 5 ps at tt) long,
        # which makes the step from band 0 read that much larger (on the safe side)
        periods = band_periods(t0_mid, N_BANDS - 1, t47_mid, d_fall, d_rise)
        band_b, tags3 = None, None
    steps = np.diff(periods)
    if np.any(steps <= 0):
        raise SimError(f"band periods not increasing: smallest step {steps.min() * 1e12:.3g} ps")
    coarse_step_max = float(steps.max())

    # fine stages: steps from band 0's sweeps; ranges at band 0 and (full) band B, smaller kept
    st = {s: stage_sweep(sw[s]) for s in sw}
    rng = {}
    for s in ("f1", "f2", "f3"):
        r_0 = st[s].range if s in st else float(np.mean(tags1[f"f3:{F_BITS['f3']}"])
                                                 - np.mean(tags1["f3:0"]))
        if tags3 is not None:
            r_b = float(np.mean(tags3[f"{s}:{F_BITS[s]}"]) - np.mean(tags3[f"{s}:0"]))
            rng[s] = min(r_b, r_0)
        else:
            rng[s] = r_0
    f3_lsb = rng["f3"] / F_BITS["f3"] if not full else st["f3"].mean_step
    groups = [mid_b0] + ([tags3["mid"]] if tags3 is not None else [])
    noise = noise_spread(groups)

    ps = 1e12
    spare_600 = 1.0 / 600e6 - t_min
    figures.update({
        "fmin_mhz": 1e-6 / t_max,
        "fmax_mhz": 1e-6 / t_min,
        "t_min_ns": t_min * 1e9,
        "t_max_ns": t_max * 1e9,
        "coarse_step_max_ps": coarse_step_max * ps,
        "coarse_step_min_ps": float(steps.min()) * ps,
        "f1_range_ps": rng["f1"] * ps,
        "f1_step_max_ps": st["f1"].largest_step * ps,
        "f2_range_ps": rng["f2"] * ps,
        "f2_step_max_ps": st["f2"].largest_step * ps,
        "f3_range_ps": rng["f3"] * ps,
        "f3_lsb_ps": f3_lsb * ps,
        "f1_margin_pct": margin_pct(rng["f1"], coarse_step_max),
        "f2_margin_pct": margin_pct(rng["f2"], st["f1"].largest_step),
        "f3_margin_pct": margin_pct(rng["f3"], st["f2"].largest_step),
        "spare_600_pct": 100.0 * spare_600 / (coarse_step_max + rng["f1"] / 2),
        "spare_600_ps": spare_600 * ps,
        "spare_400_ps": (t_max - 2.5e-9) * ps,
        "coarse_cell_skew_max_ps": float(np.max(np.abs(cell_skew))) * ps,
        "coarse_nand_skew_ps": (nand_r - nand_f) * ps,
        "coarse_sel_skew_ps": (sel_r - sel_f) * ps,
        "coarse_nand_delay_ps": 0.5 * (nand_r + nand_f) * ps,
        "coarse_sel_delay_ps": 0.5 * (sel_r + sel_f) * ps,
        "f2_settle_ps": f2_settle * ps,
        "dco_noise_ps": noise * ps,
        "dco_lsb_over_noise": f3_lsb / max(noise, 1e-16),
    })
    if full:
        # tracking map (design review R6): F2:F3 joined by K23 = round(F2 step / F3 step);
        # K23 beyond F3's codes is clamped (F3 then cannot bridge an F2 step: f3_margin < 0)
        k23_meas = st["f2"].mean_step / f3_lsb
        k23 = int(min(F_BITS["f3"], max(1, round(k23_meas))))
        back = largest_backstep(tracking_map(sw["f2"], sw["f3"], k23))
        figures.update({"f3_step_max_ps": st["f3"].largest_step * ps,
                        "backstep_max_lsb": back / f3_lsb, "k23": k23_meas})
    figures["_dco_band_period_ns"] = [float(p) * 1e9 for p in periods]
    figures["_dco_fine_ps"] = {
        "f1_step": st["f1"].mean_step * ps, "f2_step": st["f2"].mean_step * ps,
        "f3_step": f3_lsb * ps,
        "f1_range": rng["f1"] * ps, "f2_range": rng["f2"] * ps, "f3_range": rng["f3"] * ps,
        "band_target": band_b,
    }
    for s in sw:
        figures["_dco_fine_ps"][f"{s}_steps"] = [float(x) * ps for x in np.diff(sw[s])]
    return figures


# bench entries (logara/bench.py)
blocks = run


def detail(ctx: Ctx, results: dict) -> dict:
    return {}
