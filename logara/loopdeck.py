"""The loop's shared parts: reference timing, register writes, the loop deck, the sequenced
ring decks and the fit of the stored codes and the table, used by the loop and model benches."""
from __future__ import annotations

import math
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from logara import ctrl_ports, drive, measure, part_dtc, routes, spice
from logara.part_dco import band_levels
from logara.spice import ROOT, Ctx, SimError, deck_costs, read_wrdata, run_deck

REF_PERIOD = 20e-9
FIRST_REF_RISE = 10e-9          # the reference source's first rising edge
N_INT, FRAC = 9, 24576          # N = 9.375
N_TARGET = N_INT + FRAC / 65536
T_TARGET = REF_PERIOD / N_TARGET  # 2.1333 ns
# Maximum time step of every loop deck and of the fits that feed it; the fits and the loop
# share it, so the stored codes match the loop's own ring. At 20 ps single periods of the
# whole loop scattered 18 ps at ff (std 5.0 ps), at 10 ps 0.9 ps (std 0.22 ps), for a third
# more CPU (open-loop runs at ff, doc/failures.md).
TMAX = 10e-12
BLOCKS = ("dco", "mmd", "dtc", "bbpd", "outbuf")
SEGMENT = 8                     # long records are written every 8 reference cycles

TAIL_MAX = 50e-12               # a lock keeps its timing error within this (settled: 10 to 25 ps)
LOCK_WINDOW = 32                # lock detector window W in the settling runs and make loop
STEP_CYCLE = 6                  # a phase step is sampled at this reference edge after the start

# Register map (rtl/regs.sv)
R_CTRL, R_NINT, R_FRAC, R_BAND, R_F1, R_INTEG, R_GAIN, R_KP, R_KI = range(9)
R_LOCKW, R_LOCKR, R_K23, R_MU, R_STATUS, R_DTC_OFFSET, R_GEAR = range(9, 16)
MODE_FRAC, MODE_OPEN = 1, 3
CTRL_START, CTRL_COMMIT, CTRL_RUN, CTRL_LMS = 1 << 2, 1 << 3, 1 << 4, 1 << 5


OPEN_FAST = 3          # fast cycles after the writes of an open-loop run: OFF to OL_START


@dataclass
class Setup:
    """What a loop run starts from: stored codes, gains and the run's stimulus."""
    band: int = 20
    f1: int = 2
    integ: int = 256            # fine word W, integer part (F3 LSBs)
    gain: int = 16 * 1000       # converter gain g, 4 fraction bits: code = (g * acc) >> 20
    kp: int = 256               # proportional step, 1/256 F3 LSB a decision
    ki: int = 16
    k23: int = 10
    mu: int = 1
    lock_w: int = LOCK_WINDOW
    lock_r: int = 16            # longest run of equal decisions in a lock window
    gear: int = 3               # start gear: gains 2^gear higher, halving every 32 decisions
    step_codes: int = 0         # converter offset written at STEP_CYCLE (a phase step)
    ref_step: float = 0.0       # the reference's one phase step (s) ...
    ref_step_after: float = 1.0  # ... on every edge after this time (s)
    open_loop: bool = False     # open-loop test mode: W from INTEG, the loop not closed
    open_fast: int = OPEN_FAST  # fast cycles after the writes of an open-loop run


# ---------------------------------------------------------------- digital stimulus
def register_writes(setup: Setup) -> list[tuple[int, int]]:
    """The register writes that set up a start from stored codes (or the open-loop test at
    them), in order."""
    if setup.open_loop:
        return [(R_NINT, N_INT), (R_FRAC, FRAC), (R_CTRL, MODE_FRAC | CTRL_COMMIT),
                (R_BAND, setup.band), (R_F1, setup.f1), (R_INTEG, setup.integ),
                (R_GAIN, setup.gain), (R_K23, setup.k23), (R_CTRL, MODE_OPEN | CTRL_RUN)]
    return [
        (R_NINT, N_INT), (R_FRAC, FRAC), (R_CTRL, MODE_FRAC | CTRL_COMMIT),
        (R_BAND, setup.band), (R_F1, setup.f1), (R_INTEG, setup.integ), (R_GAIN, setup.gain),
        (R_KP, setup.kp), (R_KI, setup.ki), (R_LOCKW, setup.lock_w), (R_LOCKR, setup.lock_r),
        (R_K23, setup.k23), (R_MU, setup.mu), (R_GEAR, setup.gear),
        (R_CTRL, MODE_FRAC | CTRL_RUN | CTRL_LMS | CTRL_START),
    ]


SETUP_PERIOD = 2e-9    # reference period while the registers are written (see ref_rise)
EDGE = 50e-12          # the reference's 0-100 % edge


def n_setup(setup: Setup) -> int:
    """Fast reference cycles: all register writes but the last (the start command); in an
    open-loop run also the sequencer's way to OL_START (setup.open_fast, OPEN_FAST: the ring
    starts early and runs one 50 MHz cycle with oe low before OPEN raises it; one more: OPEN
    follows at once)."""
    return len(register_writes(setup)) + (setup.open_fast if setup.open_loop else 0)


def ref_rise(k: int, ks: int) -> float:
    """The reference's k-th rising edge (before any phase step).

    The first ks cycles are SETUP_PERIOD long: the registers are written through the real
    register port, but at 500 MHz, because every simulated nanosecond of the full circuit costs
    the same whether the ring runs or not. From edge ks on the reference is the 50 MHz one.
    """
    return FIRST_REF_RISE + min(k, ks) * SETUP_PERIOD + max(0, k - ks) * REF_PERIOD


def ref_fall(k: int, ks: int) -> float:
    return ref_rise(k, ks) + (SETUP_PERIOD if k < ks else REF_PERIOD) / 2


def stim_line(t: float, rst_n: int, we: int, addr: int, data: int) -> str:
    """One d_source line: rst_n, reg_we, reg_addr[3:0], reg_wdata[15:0] from time t."""
    bits = [rst_n, we] + [(addr >> i) & 1 for i in range(4)] + [(data >> i) & 1 for i in range(16)]
    return f"{t:.9e} " + " ".join(f"{b}s" for b in bits)


def stim_lines(writes: list[tuple[int, int]], fall, step_codes: int = 0) -> list[str]:
    """The register port's d_source lines: reset released at fall(0), write i at fall(i + 1),
    the port idle at fall(len(writes) + 1); a phase step, if any, written to the converter
    offset so that the edge of cycle STEP_CYCLE after the last write's edge samples it."""
    lines = [stim_line(0.0, 0, 0, 0, 0), stim_line(fall(0), 1, 0, 0, 0)]
    for i, (addr, data) in enumerate(writes):
        lines.append(stim_line(fall(i + 1), 1, 1, addr, data))
    k = len(writes) + 1
    lines.append(stim_line(fall(k), 1, 0, 0, 0))
    if step_codes:
        ks = k + STEP_CYCLE - 1
        lines.append(stim_line(fall(ks), 1, 1, R_DTC_OFFSET, step_codes & 0xFFFF))
        lines.append(stim_line(fall(ks + 1), 1, 0, 0, 0))
    return lines


def source_file(setup: Setup) -> tuple[str, float]:
    """d_source lines for the register port, and the start time.

    Values change at reference falling edges, so each is stable at the rising edge that
    samples it. Reset is released at the first falling edge; the start command is taken by
    the second 50 MHz edge, the returned start time (cycle 0).
    """
    writes = register_writes(setup)
    ks = n_setup(setup)
    lines = stim_lines(writes, lambda k: ref_fall(k, ks), setup.step_codes)
    return "\n".join(lines) + "\n", ref_rise(len(writes) + 1, ks)


def ref_pwl(vdd: float, t_stop: float, t_step: float, step: float, ks: int = 0,
            drv: drive.Driver | None = None) -> str:
    """Reference points; every edge after t_step is moved by `step` (a phase step). The ramps
    are EDGE long, or the driver's source ramps."""
    up, down = (EDGE, EDGE) if drv is None else (max(drv.ramp_rise, 1e-12), max(drv.ramp_fall, 1e-12))
    edges = []
    k = 0
    while ref_rise(k, ks) <= t_stop:
        r, f = ref_rise(k, ks), ref_fall(k, ks)
        edges.append((r + (step if r > t_step else 0.0), f + (step if f > t_step else 0.0)))
        k += 1
    return pwl_points(edges, vdd, up, down)


def pwl_points(edges, vdd: float, up: float = EDGE, down: float = EDGE) -> str:
    """PWL points of a clock from (rise, fall) start times, to the last digit: each rise's
    first point is a breakpoint that the model samples its detector at."""
    pts = ["0 0"]
    for r, f in edges:
        pts += [f"{r:.15e} 0", f"{r + up:.15e} {vdd}", f"{f:.15e} {vdd}", f"{f + down:.15e} 0"]
    return " ".join(pts)


def _bits(name, n):
    return [f"{name}_{i}" for i in range(n)]


DCO_CODES = (_bits("cdis", 47) + _bits("s1", 8) + _bits("s2", 6) + _bits("f1", 4)
             + _bits("f2", 32) + _bits("f3", 16))
DTC_CODES = _bits("dsel1", 9) + _bits("dsel2", 8) + _bits("dcap", 5)
FINE_CODES = _bits("f2", 32) + _bits("f3", 16)


def compile_logic(folder: Path, behav: set[str], params: dict[str, float]) -> None:
    """Compile model/loop_top.sv with the RTL into folder/loop.vvp (Icarus)."""
    cw = len(ctrl_ports.DOUT)
    lines = [f"`define CW {cw}"] + [f"`define {k} {v:.12g}" for k, v in params.items()]
    lines += [f"`define BEHAV_{b.upper()}" for b in sorted(behav)]
    (folder / "loop_params.vh").write_text("\n".join(lines) + "\n")
    rtl = [str(p) for p in ctrl_ports.rtl_paths(with_wrapper=True)]
    cmd = ["iverilog", "-g2012", "-o", "loop.vvp", "-I", str(folder), "-I", str(ROOT / "model"), "-s", "loop_top",
           str(ROOT / "model" / "loop_top.sv"), *rtl]
    proc = subprocess.run(cmd, cwd=folder, capture_output=True, text=True)
    if proc.returncode != 0:
        raise SimError("iverilog failed: " + proc.stderr.strip()[:2000])


SUPPLIES = ("dco", "mmd", "dtc", "pd", "buf")


def loop_deck(ctx: Ctx, drv: drive.Driver, setup: Setup, transistor: set[str], cycles: int,
              tmax: float, extra: list[str] = (), reltol: float | None = None) -> tuple[str, float, str]:
    """The loop deck body, the time of the start command's reference edge, the stimulus file."""
    vdd = ctx.vdd
    stim, t_start = source_file(setup)
    t_stop = t_start + cycles * REF_PERIOD
    dout = list(ctrl_ports.DOUT)
    din_logic = [f"d_{n}" for n in ("clk_ref", "rst_n", "late", "we")] \
        + [f"d_a{i}" for i in range(4)] + [f"d_w{i}" for i in range(16)]
    din = din_logic + ["d_dco", "d_fdiv", "d_ck", "d_clk2"]
    qout = [f"q_{n}" for n in dout] + ["q_dco_b", "q_fdiv_b", "q_ck_b", "q_late_b", "q_tick"]
    L = ["* supplies, one a block, for power"]
    for s in SUPPLIES:
        L.append(f"Vdd_{s} vdd_{s} 0 {vdd}")
    L.append(drv.comment().rstrip())
    L.append(drv.drive("ref", "PWL(" + ref_pwl(vdd, t_stop, setup.ref_step_after, setup.ref_step,
                                               n_setup(setup), drv) + ")").rstrip())
    # analog to logic: one threshold a little below mid-supply. A sample landing exactly on an
    # equal in_low/in_high made the bridge drop a reference edge (doc/failures.md).
    L.append(".model adc_th adc_bridge in_low={0:.6f} in_high={0:.6f} rise_delay=1e-12 fall_delay=1e-12"
             .format(0.4713 * vdd))
    # the logic's outputs: the kit buffer's ramps here, its output resistance after (drive.py)
    L.append(f".model dac_v dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} "
             f"t_rise={max(drv.ramp_rise, 1e-12):.4e} t_fall={max(drv.ramp_fall, 1e-12):.4e}")
    # a stand-in's output: the block's own edge timing is in the stand-in (fitted)
    L.append(f".model dac_b dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50e-12 t_fall=50e-12")
    L.append(".model pulldown d_pulldown")
    L.append(".model stim d_source input_file=\"stim.txt\"")
    # d_cosim's default output delay is 1 ns: the logic's own delays are in its RTL, so 1 ps here.
    L.append(".model logic d_cosim simulation=\"ivlng\" sim_args=[\"loop.vvp\"] delay=1e-12")
    L.append("Aref [ref] [d_clk_ref] adc_th")
    L.append("Astim [" + " ".join(["d_rst_n", "d_we"] + [f"d_a{i}" for i in range(4)]
                                  + [f"d_w{i}" for i in range(16)]) + "] stim")
    a2d = {"bbpd": ("late", "d_late"), "dco": ("dco_out", "d_dco"),
           "mmd": ("fdiv", "d_fdiv"), "dtc": ("ck", "d_ck")}
    for blk, (node, dnode) in a2d.items():
        if blk in transistor:
            L.append(f"Aa2d_{blk} [{node}] [{dnode}] adc_th")
        else:
            L.append(f"Apd_{blk} {dnode} pulldown")
    if "mmd" in transistor:
        L.append("Aa2d_clk2 [clk2] [d_clk2] adc_th")
    else:
        L.append("Apd_clk2 d_clk2 pulldown")
    # d_cosim takes its node lists most significant bit first
    qpad = qout + [f"q_nc{i}" for i in range(192 - len(qout))]
    qnodes = []
    for port in range(6):   # six 32-bit ports, each most significant bit first
        qnodes += list(reversed(qpad[32 * port:32 * port + 32]))
    L.append("Alogic [" + " ".join(reversed(din)) + "] [" + " ".join(qnodes) + "] logic")
    # digital to analog: codes for the blocks on transistors, stand-in outputs they need
    needed = ["dco_en", "oe", "mmd_rst", "p_0", "p_1", "p_2"] + FINE_CODES
    if "dco" in transistor:
        needed += [n for n in DCO_CODES if n not in FINE_CODES]
    if "dtc" in transistor:
        needed += DTC_CODES
    d2a = [(f"q_{n}", n) for n in needed]
    d2b = [("q_tick", "tick"), ("q_locked", "locked")]
    for blk, (node, _), q in (("dco", a2d["dco"], "q_dco_b"), ("mmd", a2d["mmd"], "q_fdiv_b"),
                              ("dtc", a2d["dtc"], "q_ck_b"), ("bbpd", a2d["bbpd"], "q_late_b")):
        if blk not in transistor and blk != "dco":
            d2b.append((q, node))      # a stand-in's output drives its node (not the ring's)
    for q, _ in d2a + d2b:
        if q not in qout:
            raise SimError(f"the logic has no output {q}")
    L.append("Ad2a [" + " ".join(q for q, _ in d2a) + "] [" + " ".join(f"{n}_drv" for _, n in d2a)
             + "] dac_v")
    for _, n in d2a:
        L.append(drv.series(f"{n}_drv", n).rstrip())
    L.append("Ad2b [" + " ".join(q for q, _ in d2b) + "] [" + " ".join(n for _, n in d2b) + "] dac_b")
    if transistor == set(BLOCKS):
        ports = ("ref dco_en oe mmd_rst p_0 p_1 p_2 " + " ".join(DCO_CODES) + " " + " ".join(DTC_CODES)
                 + " late clk_out dco_out fdiv clk2 ck " + " ".join(f"vdd_{s}" for s in SUPPLIES) + " 0")
        L.append("Xpll " + ports + " logara_analog")
    else:
        if "dco" in transistor:
            L.append("Xdco dco_en dco_out " + " ".join(DCO_CODES) + " vdd_dco 0 dco")
        if "mmd" in transistor:
            L.append("Xmmd dco_out mmd_rst p_0 p_1 p_2 fdiv clk2 vdd_mmd 0 mmd")
        if "dtc" in transistor:
            L.append("Xdtc fdiv ck " + " ".join(DTC_CODES) + " vdd_dtc 0 dtc")
        if "bbpd" in transistor:
            L.append("Xbbpd ck ref late vdd_pd 0 bbpd")
        if "outbuf" in transistor:
            L.append("Xbuf dco_out oe clk_out vdd_buf 0 outbuf")
    if "outbuf" in transistor:
        L.append("Cload clk_out 0 0.5p   $ the clock tree's load (specification)")
    vecs = ["v(ref)", "v(locked)", "v(fdiv)", "v(ck)", "v(late)", "v(tick)", "v(p_0)", "v(p_1)",
            "v(p_2)"]
    if "dco" in transistor:
        vecs += ["v(dco_out)"]
    if "outbuf" in transistor:
        vecs += ["v(clk_out)", "v(oe)"]
    vecs += list(extra)
    L.append(".options method=trap bypass=1 klu" + (f" reltol={reltol:g}" if reltol else ""))
    L.append(f".tran {tmax:.3e} {t_stop:.6e}")
    L.append(".control")
    # XSPICE devices make ngspice force trtol to 1; the fits that set the stored codes run
    # without them at the default 7 (doc/failures.md). xtrtol keeps the loop on the fits' setting.
    L.append("set xtrtol=7")
    L.append("save " + " ".join(vecs) + " " + " ".join(f"i(vdd_{s})" for s in SUPPLIES))
    L.append("set wr_singlescale")
    L.append("set wr_vecnames")
    cur = " ".join(f"i(vdd_{s})" for s in SUPPLIES)
    # the record is written in segments, so that a long run stopped early leaves what it reached
    stops = [t_start + k * REF_PERIOD for k in range(SEGMENT, cycles, SEGMENT)]
    for i, ts in enumerate(stops):
        L.append(f"stop when time > {ts:.6e}")
        L.append("run" if i == 0 else "resume")
        L.append(f"wrdata loop.txt {' '.join(vecs)} {cur}")
        L.append("delete all")
    L.append("run" if not stops else "resume")
    L.append(f"wrdata loop.txt {' '.join(vecs)} {cur}")
    L.append(".endc")
    return "\n".join(L) + "\n", t_start, stim


def run_loop(ctx: Ctx, drv: drive.Driver, name: str, setup: Setup, transistor: set[str],
             cycles: int, params: dict[str, float], tmax: float = TMAX,
             extra: list[str] = (), reltol: float | None = None) -> dict:
    """Build, compile and run one loop deck; return its record and run data."""
    folder = ctx.dir / name
    folder.mkdir(parents=True, exist_ok=True)
    behav = {b for b in ("dco", "mmd", "dtc", "bbpd") if b not in transistor}
    compile_logic(folder, behav, params)
    body, t_start, stim = loop_deck(ctx, drv, setup, transistor, cycles, tmax, extra, reltol)
    (folder / "stim.txt").write_text(stim)
    (folder / "loop.txt").unlink(missing_ok=True)
    levels = ["dco", "logara"] if transistor else []
    t0 = time.time()
    run_deck(ctx, name, body, levels=levels)
    seconds = time.time() - t0
    cols = read_record(folder / "loop.txt")
    t_stop = t_start + cycles * REF_PERIOD
    if cols["time"][-1] < t_stop - 1e-12:
        raise SimError(f"{name} stopped at {cols['time'][-1]:.4e} s, before {t_stop:.4e} s")
    return {"cols": cols, "t_start": t_start, "t_stop": t_stop, "seconds": seconds,
            "folder": folder, "name": name}


def read_record(path: Path) -> dict[str, np.ndarray]:
    """A record written in segments (each with its header line) as one set of columns."""
    if not path.exists():
        raise SimError(f"missing loop record {path}")
    header, rows = None, []
    for line in path.read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        try:
            rows.append([float(x) for x in parts])
        except ValueError:
            if header is not None and parts != header:
                raise SimError(f"{path}: segments with different columns")
            header = parts
    if header is None or not rows:
        raise SimError(f"{path}: no header or no data")
    data = np.array(rows)
    if data.shape[1] != len(header):
        raise SimError(f"{path}: {data.shape[1]} columns for {len(header)} names")
    keep = data[:, 0] > np.concatenate([[-np.inf], np.maximum.accumulate(data[:-1, 0])])
    return {h: data[keep, i] for i, h in enumerate(header)}


# ---------------------------------------------------------------- the table and the fit
@dataclass
class Table:
    """The ring and the converter around the stored codes, fitted at this corner (s)."""
    band: int
    f1: int
    t_w: float                  # period at the stored fine code (n2_w, n3_w), oe high
    n2_w: int
    n3_w: int
    d_f2: float                 # F2 step around it
    d_f3: float                 # F3 step
    oe_low: float               # added to the period while oe is low (the buffer's load)
    t_first: float              # enable to the ring's first rising edge
    mmd_td: float               # ring edge to divider edge
    mmd_first: int              # the ring edge that gives the first divider edge after reset
    dtc_td0: float
    dtc_lsb: float
    shift: float = 0.0          # added to every period (the settling runs at +B and -B)
    oe_low_step: float = 0.0    # the same, as the loop's own step reads it

    @property
    def b(self) -> float:
        """The bound on the stored codes' period error: 2 F3 LSB."""
        return 2 * self.d_f3

    def period(self, n2, n3, oe=True, loop_step=False):
        """The period at these fine codes; loop_step: as a deck at the loop's own step reads it."""
        low = self.oe_low_step if loop_step else self.oe_low
        return (self.t_w + (np.asarray(n2) - self.n2_w) * self.d_f2 + (np.asarray(n3) - self.n3_w)
                * self.d_f3 + self.shift + np.where(oe, 0.0, low))

    def params(self) -> dict[str, float]:
        """The stand-ins' numbers (ns) for model/loop_top.sv."""
        a2, a3 = self.d_f2 * 1e9, self.d_f3 * 1e9
        t0 = (self.t_w + self.shift) * 1e9 - self.n2_w * a2 - self.n3_w * a3
        return {"T0": t0, "TC": 0.0, "A1": 0.0, "A2": a2, "A3": a3, "OE_LOW": self.oe_low * 1e9,
                "TSTART": self.t_first * 1e9,
                "MMD_TD": self.mmd_td * 1e9, "MMD_FIRST_OFFSET": N_INT - self.mmd_first,
                "TD0": self.dtc_td0 * 1e9, "LSB": self.dtc_lsb * 1e9}


FIT_SETTLE = 6e-9     # after the ring starts, before periods are read (ring_fit_from_record)
FIT_PERIODS = 8
FIT_RELEASE = 3e-9    # the divider's reset is released this long after the enable
FIT_EN_AT = 0.2e-9    # the ring's enable rises here in every fit deck
# the stand-ins' enable shift is well under a picosecond, below the loop step's scatter
# (doc/failures.md): it is read at 5 ps, where single periods scatter by about 0.05 ps
OE_TMAX = 5e-12


def dco_code_levels(band: int, f1: int, f2: int, f3: int) -> dict[str, int]:
    """Logic levels of every ring code bit for band and fine counts (as rtl/dco_map does)."""
    lv = band_levels(band)
    for name, n, width in (("f1", f1, 4), ("f2", f2, 32), ("f3", f3, 16)):
        for i in range(width):
            lv[f"{name}_{i}"] = 1 if i < n else 0
    return lv


def dtc_code_levels(code: int) -> dict[str, int]:
    tap, fine = divmod(code, 32)
    lv = {f"dsel1_{i}": int(i == tap // 8) for i in range(9)}
    lv.update({f"dsel2_{i}": int(i == tap % 8) for i in range(8)})
    lv.update({f"dcap_{i}": (fine >> i) & 1 for i in range(5)})
    return lv


@dataclass
class RingFit:
    period: float
    t_first: float
    mmd_td: float
    mmd_first: int


def start_timing(t, out, fdiv, rst, vdd, t_en) -> tuple[float, float, int]:
    """Enable to the ring's first rising edge, ring edge to the first divider edge after the
    reset's release, and the ring edges from the release to that divider edge."""
    half = vdd / 2
    edges = measure.crossings(t, out, half, "rise")
    t_rel = measure.crossings(t, rst, half, "fall")
    div = measure.crossings(t, fdiv, half, "rise")
    div = div[div > t_rel[0]] if len(t_rel) else div[:0]
    if not len(div):
        raise SimError("the fit's divider never released or never divided")
    first = div[0]
    before = edges[edges < first]
    after_rel = edges[(edges > t_rel[0]) & (edges < first)]
    # the stopped ring's output is high: its first rise after the enable follows its first fall
    falls = measure.crossings(t, out, half, "fall")
    falls = falls[falls > t_en]
    started = edges[edges > falls[0]] if len(falls) else edges[:0]
    if not len(started) or not len(before):
        raise SimError("the fit's ring made no rising edge after its enable")
    return float(started[0] - t_en), float(first - before[-1]), int(len(after_rel))


def ring_fit_from_record(t, out, fdiv, rst, vdd, t_en, periods: int = FIT_PERIODS) -> RingFit:
    """Period, first edge, divider delay and first count from a ring-and-divider record."""
    edges = measure.crossings(t, out, vdd / 2, "rise")
    steady = edges[edges > FIT_SETTLE][:periods + 1]
    if len(steady) < periods + 1:
        raise SimError(f"the ring made {len(steady) - 1} of {periods} steady cycles")
    t_first, mmd_td, mmd_first = start_timing(t, out, fdiv, rst, vdd, t_en)
    return RingFit(period=float(np.mean(np.diff(steady))), t_first=t_first, mmd_td=mmd_td,
                   mmd_first=mmd_first)


# ---------------------------------------------------------------- sequenced ring decks
# The fit's ring decks step their codes inside the run: an XSPICE d_state sequencer clocked by
# the ring (tap_0 falling, just after the output's rising edge, while the fine stage idles)
# applies one slot a ring cycle through the kit buffer's driver. Each code is held for its
# unread periods, then its read ones; monitor bits name the slot of every period.
SEQ_LINES = _bits("f1", 4) + _bits("f2", 32) + _bits("f3", 16) + ["oe"]
MON_BITS = 7
SEQ_CLK_DELAY = 30e-12
TAP0 = "xdco.xcoarse.tap_0"


@dataclass(frozen=True)
class Hold:
    """A code a sequenced deck holds: fine counts, oe, its unread then its read periods."""
    f1: int
    f2: int
    f3: int
    oe: int = 1
    read: int = 1
    unread: int = 1

    def levels(self) -> dict[str, int]:
        lv = {k: v for k, v in dco_code_levels(0, self.f1, self.f2, self.f3).items()
              if k in SEQ_LINES}
        lv["oe"] = self.oe
        return lv


def hold_slots(holds: list[Hold]) -> list[tuple[int, bool]]:
    """The sequencer's slots as (hold, read). Slot 0 stands before the enable's clock and slot 1
    up to the ring's first rise, both on the first hold; then each hold's unread and read
    periods, one slot a ring cycle. The slot after the last ends the run."""
    slots = [(0, False), (0, False)]
    for i, h in enumerate(holds):
        if h.read < 0 or h.unread < 0:
            raise ValueError("a hold's period counts must not be negative")
        slots += [(i, False)] * h.unread + [(i, True)] * h.read
    return slots


def seq_state_text(holds: list[Hold], slots: list[tuple[int, bool]]) -> str:
    """d_state file: slot k drives its hold's lines, k on the monitor bits (LSB first) and done
    (1 in the slot after the last only); each clock moves to the next slot."""
    last = len(slots)
    if last >= 2 ** MON_BITS:
        raise ValueError(f"{last + 1} slots do not fit {MON_BITS} monitor bits")
    lines = []
    for k in range(last + 1):
        lv = holds[slots[min(k, last - 1)][0]].levels()
        bits = [lv[n] for n in SEQ_LINES] + [(k >> b) & 1 for b in range(MON_BITS)] + [int(k == last)]
        word = " ".join(f"{b}s" for b in bits)
        for inp in "01":
            lines.append(f"{k} {word} {inp} -> {min(k + 1, last)}")
    return "\n".join(lines) + "\n"


def monitor_at(t, mon: list[np.ndarray], at, vdd: float) -> np.ndarray:
    """Slot index at the times `at` from the monitor bits (LSB first); a bit between 20 % and
    80 % of vdd at a sampling time is no level."""
    at = np.asarray(at, dtype=float)
    idx = np.zeros(at.size, dtype=int)
    for b, w in enumerate(mon):
        v = np.interp(at, t, w)
        if np.any((v > 0.2 * vdd) & (v < 0.8 * vdd)):
            raise SimError(f"monitor bit {b} is between levels at a sampling time")
        idx += (v >= 0.5 * vdd).astype(int) << b
    return idx


def hold_periods(t, out, mon: list[np.ndarray], vdd: float, slots: list[tuple[int, bool]],
                 n_holds: int) -> list[list[float]]:
    """The read periods of each hold (rising edge to rising edge of the ring's output). A
    period belongs to the slot the monitor shows at its middle: the slot changes just after a
    rising edge. Every read slot must give exactly one period."""
    rises = measure.crossings(t, out, vdd / 2, "rise")
    if rises.size < 2:
        raise SimError("the sequenced ring made fewer than two rising edges")
    k = monitor_at(t, mon, (rises[:-1] + rises[1:]) / 2, vdd)
    got: dict[int, list[float]] = {}
    for p, kk in zip(np.diff(rises), k):
        if kk < len(slots) and slots[kk][1]:
            got.setdefault(int(kk), []).append(float(p))
    want = [kk for kk, (_, read) in enumerate(slots) if read]
    bad = [kk for kk in want if len(got.get(kk, [])) != 1]
    if bad:
        raise SimError(f"read slots {bad} gave no single ring period")
    out_p: list[list[float]] = [[] for _ in range(n_holds)]
    for kk in want:
        out_p[slots[kk][0]].append(got[kk][0])
    return out_p


def _deck_loads() -> list[str]:
    """The ring's loads in the product: the divider, the converter's input stage on fdiv, the
    buffer into the clock tree, and the routes between them."""
    return ["Xmmd out rst p0 p1 p2 fdiv clk2 vdda 0 mmd",
            "* the converter's input stage loads the divider as in the loop",
            "Xld fdiv fl 0 0 0 0 0 vdda 0 dtc_front",
            "Xbuf out oe clk_out vdda 0 outbuf",
            "Cload clk_out 0 0.5p   $ the clock tree's load (specification)",
            routes.route("dco_out", "out").rstrip(), routes.route("fdiv").rstrip(),
            routes.route("clk2").rstrip()]


def seq_deck(ctx: Ctx, drv: drive.Driver, band: int, holds: list[Hold], clock: str,
             tmax: float, t_bound: float, probes: list[str]) -> tuple[str, str, list[tuple[int, bool]]]:
    """The deck body, its d_state file and its slots: the ring with its loads at one band, the
    fine codes and oe from the sequencer clocked by `clock` falling. The run stops at the slot
    after the last; t_bound only bounds it."""
    slots = hold_slots(holds)
    v = ctx.vdd
    t_rel = FIT_EN_AT + FIT_RELEASE
    L = [f"* ring at band {band}, {len(holds)} codes in {len(slots)} sequencer slots",
         f"Vdd vdda 0 {v}", drv.comment().rstrip(),
         drv.drive("en", drv.pwl([(FIT_EN_AT, 1)], 0, start=True)).rstrip(),
         drv.drive("rst", drv.pwl([(t_rel, 0)], 1, start=True)).rstrip()]
    fixed = {"p0": 1, "p1": 0, "p2": 0,
             **{k: x for k, x in dco_code_levels(band, 0, 0, 0).items() if k not in SEQ_LINES}}
    L += [drv.drive(n, drv.pwl([], x)).rstrip() for n, x in fixed.items()]
    L += ["Xdco en out " + " ".join(DCO_CODES) + " vdda 0 dco", *_deck_loads()]
    mon = [f"mon_{b}" for b in range(MON_BITS)] + ["done"]
    q = [f"q_{i}" for i in range(len(SEQ_LINES) + len(mon))]
    L += ["* sequencer: one slot a clock, the clock the falling edge of " + clock,
          "Vzero zero 0 0",
          f"Aclk [{clock} zero] [dclkn dzero] seq_adc",
          "Ainv dclkn dclk seq_inv",
          f"Asm [dzero] dclk dzero [{' '.join(q)}] seq_sm",
          f"Acode [{' '.join(q[:len(SEQ_LINES)])}] [{' '.join(n + '_drv' for n in SEQ_LINES)}] seq_code"]
    L += [drv.series(f"{n}_drv", n).rstrip() for n in SEQ_LINES]
    L += [f"Amon [{' '.join(q[len(SEQ_LINES):])}] [{' '.join(mon)}] seq_mon",
          f".model seq_adc adc_bridge(in_low={v / 2:.4g} in_high={v / 2:.4g} rise_delay=1e-12 fall_delay=1e-12)",
          ".model seq_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
          f".model seq_sm d_state(clk_delay={SEQ_CLK_DELAY:.3g} reset_delay=1e-12 "
          'state_file="states.txt" reset_state=0)',
          "* the code lines: the kit buffer's ramps here, its output resistance after (drive.py)",
          f".model seq_code dac_bridge(out_low=0 out_high={v} out_undef={v / 2} "
          f"t_rise={max(drv.ramp_rise, 1e-12):.4e} t_fall={max(drv.ramp_fall, 1e-12):.4e})",
          f".model seq_mon dac_bridge(out_low=0 out_high={v} t_rise=20e-12 t_fall=20e-12)",
          ".options method=trap bypass=1 klu", f".tran {tmax:.3e} {t_bound:.4e}",
          ".control",
          # XSPICE devices make ngspice force trtol to 1; the loop deck keeps 7 (doc/failures.md)
          "set xtrtol=7",
          "save " + " ".join(f"v({p})" for p in probes + mon),
          "set wr_singlescale",
          f"stop when v(done) > {v / 2:.4g}",
          "run",
          "wrdata seq.txt " + " ".join(f"v({p})" for p in probes + mon),
          ".endc"]
    return "\n".join(L) + "\n", seq_state_text(holds, slots), slots


def run_seq(ctx: Ctx, drv: drive.Driver, name: str, band: int, holds: list[Hold], tmax: float,
            clock: str = TAP0, probes: tuple[str, ...] = ("out", "fdiv", "rst"),
            t_bound: float | None = None) -> dict:
    """Run a sequenced ring deck: its record by probe, monitor bits, slots."""
    slots = hold_slots(holds)
    if t_bound is None:
        t_bound = FIT_EN_AT + 2 * T_TARGET * (len(slots) + 2)
    body, states, slots = seq_deck(ctx, drv, band, holds, clock, tmax, t_bound, list(probes))
    folder = ctx.dir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "states.txt").write_text(states)
    run_deck(ctx, name, body, levels=["dco"])
    d = read_wrdata(folder / "seq.txt")
    cols = list(probes) + [f"mon_{b}" for b in range(MON_BITS)] + ["done"]
    if d.shape[1] != len(cols) + 1:
        raise SimError(f"{name}: {d.shape[1]} columns for {len(cols)} vectors")
    rec = {c: d[:, i + 1] for i, c in enumerate(cols)}
    rec["time"] = d[:, 0]
    if rec["done"][-1] < ctx.vdd / 2:
        raise SimError(f"{name}: the sequencer did not reach its last slot by {d[-1, 0] * 1e9:.3g} ns")
    rec["mon"] = [rec[f"mon_{b}"] for b in range(MON_BITS)]
    return {"rec": rec, "slots": slots, "holds": holds, "name": name}


def seq_periods(res: dict, vdd: float) -> list[float]:
    """The mean read period of each hold of a sequenced run."""
    r = res["rec"]
    per = hold_periods(r["time"], r["out"], r["mon"], vdd, res["slots"], len(res["holds"]))
    return [float(np.mean(p)) if p else float("nan") for p in per]


def seq_timing(res: dict, vdd: float) -> tuple[float, float, int]:
    """start_timing of a sequenced run."""
    r = res["rec"]
    return start_timing(r["time"], r["out"], r["fdiv"], r["rst"], vdd, FIT_EN_AT)


# ---------------------------------------------------------------- every band from one run
N_TAPS = 48
BAND_RUN = 47          # the band whose run gives every cell's delay


def tap_delays(t, taps: list[np.ndarray], vdd: float, t_from: float) -> np.ndarray:
    """Delay from tap_0 to every tap, falling edge plus rising edge: the first edge of each kind
    of tap_0 after t_from, followed to every tap (OR cells do not invert)."""
    total = np.zeros(len(taps))
    for edge in ("fall", "rise"):
        e0 = measure.crossings(t, taps[0], vdd / 2, edge)
        e0 = e0[e0 >= t_from]
        if not e0.size:
            raise SimError(f"no {edge} edge of tap_0 after {t_from:g} s")
        d = []
        for k, w in enumerate(taps):
            ek = measure.crossings(t, w, vdd / 2, edge)
            ek = ek[ek >= e0[0]]
            if not ek.size:
                raise SimError(f"the {edge} edge of tap_0 never reached tap {k}")
            d.append(ek[0] - e0[0])
        d = np.array(d)
        if np.any(np.diff(d) <= 0):
            raise SimError(f"the {edge} edge does not reach the taps in order")
        total += d
    return total


def band_periods(d: np.ndarray, anchor: int, t_anchor: float) -> np.ndarray:
    """Mid-fine period of every band from one measured band and the cells' delays d (tap_0 to
    tap k, both edges): a band's period moves by the delay of the cells it adds."""
    d = np.asarray(d, dtype=float)
    if not 0 <= anchor < d.size:
        raise ValueError(f"anchor band {anchor} outside 0..{d.size - 1}")
    return t_anchor + (d - d[anchor])


def ring_taps(ctx: Ctx, drv: drive.Driver, name: str, tmax: float = TMAX) -> tuple[np.ndarray, float]:
    """Band 47 at mid fine: the cells' delays from its taps, and its own period from tap_0's
    first falling edge (the enable's) to its second; the sequencer only stops the run there."""
    taps = [f"xdco.xcoarse.tap_{k}" for k in range(N_TAPS)]
    res = run_seq(ctx, drv, name, BAND_RUN, [Hold(2, 16, 8, read=0, unread=0)], tmax,
                  probes=("out", *taps), t_bound=60e-9)
    r = res["rec"]
    falls = measure.crossings(r["time"], r[TAP0], ctx.vdd / 2, "fall")
    if falls.size < 2:
        raise SimError(f"{name}: fewer than two falling edges at tap 0")
    d = tap_delays(r["time"], [r[x] for x in taps], ctx.vdd, FIT_EN_AT)
    return d, float(falls[1] - falls[0])


# ---------------------------------------------------------------- the converter
DTC_FIT_CODES = (1280, 640, 0)   # each select moves to taps the last pulse has left
DTC_SPACING = 12e-9   # input pulses: the line is quiet about 10 ns after an edge at ss
DTC_WIDTH = 2e-9      # the divider's pulse (1.5 to 4 ns)
DTC_CODE_LEAD = 5e-9  # codes change this long before each pulse
DTC_TAIL = 3e-9       # after the last pulse (code 0, about 0.6 ns at ss)


def dtc_delays(ctx: Ctx, drv: drive.Driver, name: str, codes: tuple[int, ...] = DTC_FIT_CODES,
               tmax: float = TMAX) -> list[float]:
    """Converter delay (transistors) at each code: one input pulse a code through the divider's
    output stage (part_dtc's sizes), into the detector's clock input and its route; codes
    through the kit buffer's driver."""
    n = len(codes)
    t0 = 2e-9
    body = [f"Vdd vdda 0 {ctx.vdd}", drv.comment().rstrip(),
            f"Vsrc src 0 PULSE(0 {ctx.vdd} {t0:.4e} 60p 60p {DTC_WIDTH:.4e} {DTC_SPACING:.4e})",
            "* the divider's output stage (spice/mmd.sp) drives the converter's input",
            drive.inverter_pair("src", "in", "m", part_dtc.MMD_BO1, part_dtc.MMD_BO2, "vdda").rstrip()]
    levels = [dtc_code_levels(c) for c in codes]
    for bit in levels[0]:
        changes = [(t0 + k * DTC_SPACING - DTC_CODE_LEAD, levels[k][bit]) for k in range(1, n)]
        body.append(drv.drive(bit, drv.pwl(changes, levels[0][bit])).rstrip())
    body += ["Xdtc in out " + " ".join(DTC_CODES) + " vdda 0 dtc",
             part_dtc.ck_load("out").rstrip(), routes.route("fdiv", "in").rstrip(),
             ".options method=trap bypass=1 klu", f".tran {tmax:.3e} {t0 + (n - 1) * DTC_SPACING + DTC_TAIL:.4e}",
             ".control", "save v(in) v(out)", "run", "set wr_singlescale", "wrdata dtc.txt v(in) v(out)", ".endc"]
    folder = run_deck(ctx, name, "\n".join(body) + "\n")
    d = read_wrdata(folder / "dtc.txt")
    tin = measure.crossings(d[:, 0], d[:, 1], ctx.vdd / 2, "rise")
    tout = measure.crossings(d[:, 0], d[:, 2], ctx.vdd / 2, "rise")
    if len(tin) != n or len(tout) != n:
        raise SimError(f"converter fit: {len(tin)} input and {len(tout)} output edges for {n} codes")
    return list(tout - tin)


SIGMA_PS = 8.0        # detector rms timing jitter at the budget's fixed point (R12)
PROP_STEP_PS = 1.9    # proportional edge movement a decision: 2*pi*BW/(fref*K_bb), K_bb = 0.8/sigma
KI_RATIO = 16         # Ki = Kp/16 (doc/failures.md: Kp/32 pulled in too slowly)


def start_gear(b: float) -> int:
    """Smallest gear whose proportional edge movement is twice the drift B leaves a cycle."""
    drift = N_TARGET * b * 1e12
    return max(0, math.ceil(math.log2(2 * drift / PROP_STEP_PS)))


def choose_word(t_mid: float, d_f2: float, d_f3: float, k23: int, n2: int = 16, n3: int = 8) -> int:
    """Fine word W nearest the target period, by the logic's map f2 = W div K23, f3 = W mod K23,
    from the period t_mid at F2 n2, F3 n3 and the two steps."""
    w_max = 32 * k23 + k23 - 1

    def period_at(wv):
        f2, f3 = divmod(wv, k23)
        return t_mid + (f2 - n2) * d_f2 + (f3 - n3) * d_f3
    w = min(range(w_max + 1), key=lambda wv: abs(period_at(wv) - T_TARGET))
    if abs(period_at(w) - T_TARGET) > d_f2:
        raise SimError(f"target period outside the fine range (W = {w})")
    return w


# ---------------------------------------------------------------- the fit
# periods read at the loop's step: single periods of the ring alone scattered by about 1.7 ps
# (rms, tt) at 20 ps, a mean of N by about 1.7/sqrt(N) ps
F1_READ = 1           # F1 and the mid F2 step: the choice needs a few ps
MID_READ = 1
TABLE_LOW_READ = 8    # the stored code with oe low, then high (the transistor run's start)
TABLE_HIGH_READ = 12
OE_UNREAD = 2         # oe is retimed in the buffer: its change shows from the second period
F2_SPAN = 4           # the table's F2 step over the stored code's F2 +-4
F3_CENTER = 4         # the table's F3 code, within every K23 above 4
F3_END = 16


def choose_f1(t_f1: list[float]) -> int:
    """F1 whose mid-fine period is nearest the target (the target nearest mid-F2)."""
    return int(np.argmin([abs(t - T_TARGET) for t in t_f1]))


def f2_center(t_mid: float, d_f2: float) -> int:
    """The F2 code nearest the target from the mid code's period, with room for the table."""
    if d_f2 <= 0:
        raise SimError(f"F2 step not positive: {d_f2:.3e}")
    return int(min(32 - F2_SPAN, max(F2_SPAN, 16 + round((T_TARGET - t_mid) / d_f2))))


def mid_holds() -> list[Hold]:
    """Band B's deck: F1 2 at mid, the mid F2 step, then F1 3, 4, 1, 0."""
    return ([Hold(2, 16, 8, read=MID_READ), Hold(2, 12, 8, read=MID_READ), Hold(2, 20, 8, read=MID_READ)]
            + [Hold(f, 16, 8, read=F1_READ) for f in (3, 4, 1, 0)])


def table_holds(f1: int, n2: int, n3: int) -> list[Hold]:
    """The table at the loop's step: the stored code with oe low, as the loop starts, then high."""
    return [Hold(f1, n2, n3, oe=0, read=TABLE_LOW_READ),
            Hold(f1, n2, n3, oe=1, read=TABLE_HIGH_READ, unread=OE_UNREAD)]


def step_holds(f1: int, n2: int, n3: int) -> list[Hold]:
    """The table at 5 ps: the stored code with oe low and high, F3 at its end, F2 -+ F2_SPAN.
    At 5 ps the first period after the enable reads as the later ones (a 48-period run at tt:
    0.04 ps from their mean), so the first code has no unread period."""
    return [Hold(f1, n2, n3, oe=0, unread=0), Hold(f1, n2, n3, oe=1),
            Hold(f1, n2, F3_END if n3 <= F3_END // 2 else 0),
            Hold(f1, n2 - F2_SPAN, n3), Hold(f1, n2 + F2_SPAN, n3)]


def table_steps(p5: list[float], n3: int, t_w: float) -> dict[str, float]:
    """From the 5 ps deck's periods (step_holds): the enable's shift, and the F2 and F3 steps
    scaled to the loop's step by the stored code's period at that step over that at 5 ps."""
    low, high, f3_end, f2_lo, f2_hi = p5
    n3_end = F3_END if n3 <= F3_END // 2 else 0
    scale = t_w / high
    d_f2 = (f2_hi - f2_lo) / (2 * F2_SPAN) * scale
    d_f3 = (f3_end - high) / (n3_end - n3) * scale
    if d_f2 <= 0 or d_f3 <= 0:
        raise SimError(f"fine steps not positive: F2 {d_f2:.3e}, F3 {d_f3:.3e}")
    return {"oe_low": low - high, "d_f2": d_f2, "d_f3": d_f3, "scale": scale, "t_w5": high}


def _cpu() -> float:
    return deck_costs()["ngspice_cpu_s"]


def deck_cpu(names) -> float:
    """ngspice CPU seconds of this process's decks with these names, together."""
    return float(sum(spice.deck_cpu(list(names)).values()))


def fit(ctx: Ctx, drv: drive.Driver) -> tuple[Setup, Table, dict[str, float]]:
    """Stored codes, gains and the table for 468.75 MHz from this corner's ring and converter:
    every band from one band-47 run, F1 and the mid F2 step at the band nearest the target,
    then the table at the stored code at the loop's step (oe low, then high) and at 5 ps (the
    enable's shift, the F2 and F3 steps)."""
    t0, c0 = time.time(), _cpu()
    with ThreadPoolExecutor(max_workers=2) as pool:
        fut_dtc = pool.submit(dtc_delays, ctx, drv, "fit_dtc")
        d, t47 = ring_taps(ctx, drv, "fit_taps")
        t_bands = band_periods(d, BAND_RUN, t47)
        band = int(np.argmin(np.abs(t_bands - T_TARGET)))
        mid = run_seq(ctx, drv, "fit_mid", band, mid_holds(), TMAX)
        p_mid = seq_periods(mid, ctx.vdd)
        t_f1 = [p_mid[6], p_mid[5], p_mid[0], p_mid[3], p_mid[4]]
        f1 = choose_f1(t_f1)
        d_f2_mid = (p_mid[2] - p_mid[1]) / 8
        n2_w, n3_w = f2_center(t_f1[f1], d_f2_mid), F3_CENTER
        fut_tab = pool.submit(run_seq, ctx, drv, "fit_table", band, table_holds(f1, n2_w, n3_w), TMAX)
        fut_5 = pool.submit(run_seq, ctx, drv, "fit_steps", band, step_holds(f1, n2_w, n3_w), OE_TMAX)
        tab, steps5 = fut_tab.result(), fut_5.result()
        dl = fut_dtc.result()
    p_tab = seq_periods(tab, ctx.vdd)
    t_w = p_tab[1]
    st = table_steps(seq_periods(steps5, ctx.vdd), n3_w, t_w)
    d_f2, d_f3 = st["d_f2"], st["d_f3"]
    k23 = min(16, max(2, int(round(d_f2 / d_f3))))
    lsb = float(np.polyfit(DTC_FIT_CODES, dl, 1)[0])
    td0 = float(dl[DTC_FIT_CODES.index(0)])
    timings = [seq_timing(r, ctx.vdd) for r in (mid, tab)]
    firsts = [x[2] for x in timings]
    t_first = timings[1][0]          # the table's deck starts with oe low, as the loop does
    table = Table(band=band, f1=f1, t_w=t_w, n2_w=n2_w, n3_w=n3_w, d_f2=d_f2, d_f3=d_f3,
                  oe_low=st["oe_low"], oe_low_step=p_tab[0] - t_w, t_first=t_first,
                  mmd_td=float(np.mean([x[1] for x in timings])),
                  mmd_first=max(set(firsts), key=firsts.count), dtc_td0=td0, dtc_lsb=lsb)
    # the word nearest the target by the table at the stored code (a line through the mid
    # codes left the ring 1.6 ps long at tt, 3 F3 LSBs, a drift of 15 ps a cycle at the start)
    w = choose_word(t_w, d_f2, d_f3, k23, n2_w, n3_w)
    gain = int(round(16 * T_TARGET / lsb))
    kp = int(round(256 * PROP_STEP_PS * 1e-12 / (N_TARGET * d_f3)))
    setup = Setup(band=band, f1=f1, integ=w, gain=gain, kp=kp, ki=max(1, kp // KI_RATIO), k23=k23,
                  gear=start_gear(table.b))
    ps = 1e12
    figs = {"fit_band": band, "fit_f1": f1, "fit_w": w, "fit_w_table": n2_w * k23 + n3_w, "fit_k23": k23,
            "fit_t_mid_ps": t_f1[f1] * ps, "fit_t_w_ps": t_w * ps,
            "fit_f2_step_ps": d_f2_mid * ps, "fit_f2_step_w_ps": d_f2 * ps,
            "fit_f3_step_ps": d_f3 * ps, "fit_oe_low_ps": table.oe_low * ps,
            "fit_oe_low_step_ps": table.oe_low_step * ps,
            "fit_b_ps": table.b * ps, "fit_t_first_ps": table.t_first * ps,
            "fit_mmd_td_ps": table.mmd_td * ps, "fit_mmd_first": table.mmd_first,
            "fit_mmd_first_spread": max(firsts) - min(firsts),
            "fit_dtc_lsb_ps": lsb * ps, "fit_dtc_td0_ps": td0 * ps, "fit_gain": gain,
            "fit_kp": kp, "fit_ki": setup.ki, "fit_start_gear": setup.gear,
            # checks: band B derived from the band-47 run less measured; the loop step's reading
            # of the stored code against 5 ps
            "fit_band_derived_less_measured_ps": (t_bands[band] - p_mid[0]) * ps,
            "fit_step_long_pct": (st["scale"] - 1) * 100, "fit_t_w_5ps_ps": st["t_w5"] * ps,
            "fit_decks": 5.0, "fit_ngspice_cpu_s": _cpu() - c0, "fit_seconds": time.time() - t0}
    return setup, table, figs
