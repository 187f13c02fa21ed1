"""The model bench: the behavioural loop fitted at this corner, lock from reset and the spur."""
from __future__ import annotations

import math
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from logara import ctrl_ports, drive, loopdeck, measure, part_bbpd, part_dtc
from logara.spice import ROOT, Ctx, SimError, run_deck

REF_PERIOD = loopdeck.REF_PERIOD
LOCK_RATIO = (9, 24576)           # N = 9.375
SPUR_RATIO = (9, 1024)            # N = 9 + 1/64, spur at 781.25 kHz
SPUR_PERIOD = 64                  # reference cycles of the accumulator's pattern at FRAC 1024
LOCK_CYCLES = 2000                # 40 us from reset
# long accumulator patterns (1024 and 256 cycles): the gain shows only at a wrap, so each run
# lasts for two wraps after a lock near 20 us
LONG_RATIOS = {"9p1024": (9, 64), "9p256": (9, 256)}
LONG_CYCLES = 3200
# 8 + 1/64: at ff the reset GAIN lies furthest below the fit there (-29 %)
SHORT_RATIOS = {"8p64": (8, 1024)}
# the spur run: lock from reset (about 750 cycles), the LMS gain's settling, then the windows.
# A run whose gain still moves in its windows is made again at the long length
SPUR_CYCLES = 5120
SPUR_CYCLES_LONG = 10240
SPUR_WINDOW = 512                 # reference cycles a window (8 patterns): 97.7 kHz bins, 8 a harmonic
SPUR_WINDOWS = 3                  # the last three windows are analysed
HOLD_MIN = 16                     # a lock must hold at least this many cycles to the end
TMAX = 2e-9                       # the step follows the reference and the edges (dco.va bounds it there)
# At a quarter of TMAX and of dco.va's hstep the spur run from above read -48.1 dBc against
# -46.1 (tt, 5120 cycles on 49dbc78): decisions within fractions of a ps flip, the LMS path
# differs, and the spur moves with it. Lock from reset read the same 8.79 us
FIT_TMAX = 20e-12                 # the fit's ring runs
G_DRIFT_MAX = 1e-3                # LMS converged: the windows' gain means within 0.1 % of the last
LMS_NEAR = 0.2                    # converged: within this share of the start's offset from the end
SAMPLE_AFTER = 1e-12 + 1e-16       # the decision bridge's delay, and 0.1 fs
# d_cosim drops the inputs queued in a timestep after one whose output cuts it short: a decision
# that reached the logic with the reference edge was lost so (doc/failures.md); it is passed on
# 5 ns later, before the logic reads it at the falling edge
RETIME = 5e-9
SIGN_FLOOR = 0.05e-12             # decisions judged against the phase beyond this error
SETTLE_TOL = loopdeck.TAIL_MAX        # settled: every timing error within 50 ps to the end

MID = (2, 16, 8)                  # F1, F2, F3 at mid
MID_READ = 2                      # periods read a code at 20 ps (about 1.2 ps rms)
F1_READ = 1                       # F1's cells are about 56 ps (tt)
F3_END = 16                       # the F3 step over 8 to 16, read at 5 ps


# ---------------------------------------------------------------- the fit
def band_period(bands, periods, band) -> np.ndarray:
    """Period at mid fine code for any band: linear between measured bands, and beyond the last
    on the line through the last two."""
    b = np.asarray(band, dtype=float)
    slope = (periods[-1] - periods[-2]) / (bands[-1] - bands[-2])
    return np.where(b > bands[-1], periods[-1] + (b - bands[-1]) * slope, np.interp(b, bands, periods))


@dataclass
class Fit:
    """The blocks at this corner: ring period against band and fine codes, divider, converter
    and detector (s)."""
    bands: list[int]
    t_bands: list[float]          # period at mid fine code, oe high, at each measured band
    band: int                     # the band whose fine steps were measured
    t_f1: list[float]             # period at F1 = 0..4 (F2, F3 at mid) at that band, 1 and 3
                                  # linear between the measured 0, 2 and 4
    d_f2: float
    d_f3: float
    oe_low: float
    t_first: float
    mmd_td: float
    mmd_first: int
    dtc: np.ndarray               # converter delay of every code
    dtc_lsb: float
    dtc_inl: float
    pd_offset: float              # detector's ck-to-ref flip
    figs: dict = field(default_factory=dict)

    def t_mid(self, band) -> np.ndarray:
        return band_period(self.bands, self.t_bands, band)

    def period(self, band: int, f1: int, f2: int, f3: int, oe: bool = True) -> float:
        return float(self.t_mid(band) + self.t_f1[f1] - self.t_f1[MID[0]] + (f2 - MID[1]) * self.d_f2
                     + (f3 - MID[2]) * self.d_f3 + (0.0 if oe else self.oe_low))


def dtc_table(ctx: Ctx, drv: drive.Driver) -> np.ndarray:
    """The converter's delay of every code (blocks bench's dtc_fine and dtc_scan runs)."""
    fine = part_dtc.run_fine(ctx, drv)
    scan = part_dtc.run_scan(ctx, drv, fine["tap_est"], fine["front"])
    return part_dtc.compose_delays(scan["arrival"], fine["fine"], scan["l1"], scan["l2"]).reshape(-1)


def bbpd_offset(ctx: Ctx, drv: drive.Driver) -> float:
    figs = part_bbpd.run(ctx, {"_drive": drv.as_dict()})
    return figs["bbpd_offset_ps"] * 1e-12


def mid_holds() -> list[loopdeck.Hold]:
    """The band's deck at the loop's step: mid, the mid F2 step, F1 at its ends."""
    return [loopdeck.Hold(*MID, read=MID_READ), loopdeck.Hold(2, 12, 8, read=MID_READ),
            loopdeck.Hold(2, 20, 8, read=MID_READ), loopdeck.Hold(4, 16, 8, read=F1_READ),
            loopdeck.Hold(0, 16, 8, read=F1_READ)]


def fine_holds() -> list[loopdeck.Hold]:
    """The band's deck at 5 ps: mid with oe low, then high (the buffer's shift), F3 at its end."""
    return [loopdeck.Hold(*MID, oe=0, unread=0), loopdeck.Hold(*MID, oe=1), loopdeck.Hold(*MID[:2], F3_END)]


def all_bands(d: np.ndarray, band: int, t_band: float, t47: float) -> np.ndarray:
    """Every band's mid-fine period: from the measured band and the cells' delays, band 47 as
    its own run measured it (in that run the last cell drives an enabled next one)."""
    p = loopdeck.band_periods(d, band, t_band)
    p[loopdeck.BAND_RUN] = t47
    return p


def fit(ctx: Ctx, drv: drive.Driver, target: float) -> Fit:
    """Ring, divider, converter and detector at this corner, on transistors. Every band's
    period from one band-47 run's cell delays and the band nearest the target; F1 at 0, 2 and 4
    and the F2 step there at the loop's step; the F3 step and the buffer's shift at 5 ps."""
    t0, c0 = time.time(), loopdeck._cpu()
    with ThreadPoolExecutor(max_workers=3) as pool:
        fut_dtc = pool.submit(dtc_table, ctx, drv)
        d, t47 = loopdeck.ring_taps(ctx, drv, "fit_taps")
        band = int(np.argmin(np.abs(loopdeck.band_periods(d, loopdeck.BAND_RUN, t47) - target)))
        mid = loopdeck.run_seq(ctx, drv, "fit_mid", band, mid_holds(), FIT_TMAX)
        fut_5 = pool.submit(loopdeck.run_seq, ctx, drv, "fit_fine", band, fine_holds(), loopdeck.OE_TMAX)
        fut_pd = pool.submit(bbpd_offset, ctx, drv)
        p = loopdeck.seq_periods(mid, ctx.vdd)
        p5 = loopdeck.seq_periods(fut_5.result(), ctx.vdd)
        dtc = fut_dtc.result()
        offset = fut_pd.result()
    t_b = all_bands(d, band, p[0], t47)
    if np.any(np.diff(t_b) <= 0):
        raise SimError("the ring's period does not grow with band: "
                       + ", ".join(f"{t * 1e12:.0f}" for t in t_b))
    t0_, t2_, t4_ = p[4], p[0], p[3]
    t_f1 = [t0_, (t0_ + t2_) / 2, t2_, (t2_ + t4_) / 2, t4_]
    d_f2 = (p[2] - p[1]) / 8
    scale = p[0] / p5[1]              # the fit step's reading of mid against 5 ps
    d_f3 = (p5[2] - p5[1]) / (F3_END - MID[2]) * scale
    if d_f2 <= 0 or d_f3 <= 0:
        raise SimError(f"fine steps not positive at band {band}: F2 {d_f2:.3e}, F3 {d_f3:.3e}")
    t_first, mmd_td, mmd_first = loopdeck.seq_timing(mid, ctx.vdd)
    codes = np.arange(part_dtc.NCODE)
    inl = measure.inl_best_fit(codes, dtc)
    f = Fit(bands=list(range(loopdeck.N_TAPS)), t_bands=list(t_b), band=band, t_f1=t_f1, d_f2=d_f2,
            d_f3=d_f3, oe_low=p5[0] - p5[1], t_first=t_first, mmd_td=mmd_td, mmd_first=mmd_first,
            dtc=dtc, dtc_lsb=float(inl.gain), dtc_inl=float(inl.peak), pd_offset=offset)
    derived47 = loopdeck.band_periods(d, band, p[0])[loopdeck.BAND_RUN]
    f.figs = {"fit_band": band, "fit_bands_measured": 2,
              "fit_t_band_first_ps": t_b[0] * 1e12, "fit_t_band_last_ps": t_b[-1] * 1e12,
              "fit_band47_derived_less_measured_ps": (derived47 - t47) * 1e12,
              "fit_t_mid_ps": p[0] * 1e12, "fit_f1_step_ps": (t_f1[4] - t_f1[0]) / 4 * 1e12,
              "fit_f2_step_ps": d_f2 * 1e12, "fit_f3_step_ps": d_f3 * 1e12,
              "fit_step_long_pct": (scale - 1) * 100,
              "fit_oe_low_ps": f.oe_low * 1e12, "fit_t_first_ps": f.t_first * 1e12,
              "fit_mmd_td_ps": f.mmd_td * 1e12, "fit_mmd_first": f.mmd_first,
              "fit_dtc_lsb_ps": f.dtc_lsb * 1e12, "fit_dtc_inl_ps": f.dtc_inl * 1e12,
              "fit_dtc_range_ns": (dtc[-1] - dtc[0]) * 1e9, "fit_bbpd_offset_ps": offset * 1e12,
              "fit_ring_runs": 3, "fit_ngspice_cpu_s": loopdeck._cpu() - c0,
              "fit_seconds": time.time() - t0}
    return f


# ---------------------------------------------------------------- settings of a run
# register reset values (rtl/regs.sv): a start from reset runs with these
RESET = {"gain": 16000, "kp": 118, "ki": 7, "k23": 8, "lock_w": 32, "lock_r": 16, "mu": 2}
@dataclass
class Start:
    n_int: int
    frac: int
    cold: bool                    # from reset through band search; else from stored codes
    band: int = 0
    f1: int = 2
    integ: int = 0
    gain: int = 0
    kp: int = 0
    ki: int = 0
    k23: int = 8
    mu: int = 4
    gear: int = 0
    lock_w: int = loopdeck.LOCK_WINDOW
    lock_r: int = 16
    ref_step: float = 0.0         # the reference's one phase step (s) ...
    ref_step_after: float = 1.0   # ... on every edge after this time (s)
    step_codes: int = 0           # converter offset written for cycle loopdeck.STEP_CYCLE (a phase step)
    lms: bool = True              # register CTRL's LMS bit
    user: bool = False            # only the writes a user makes: ratio, commit, mode, RUN, LMS

    @property
    def n(self) -> float:
        return self.n_int + self.frac / 65536


def reset_start(n_int: int, frac: int) -> Start:
    """A start from reset as a user makes it: the ratio, a commit, then fractional mode with RUN
    and LMS; every other register keeps its reset value."""
    return Start(n_int=n_int, frac=frac, cold=True, user=True, **RESET)


def register_writes(s: Start) -> list[tuple[int, int]]:
    """Register writes of a run, in order. A user's start from reset writes the ratio, commits
    it and sets RUN; another cold start also writes the gains; a start from stored codes also
    writes the codes and START."""
    ratio = [(loopdeck.R_NINT, s.n_int), (loopdeck.R_FRAC, s.frac),
             (loopdeck.R_CTRL, loopdeck.MODE_FRAC | loopdeck.CTRL_COMMIT)]
    run = loopdeck.MODE_FRAC | loopdeck.CTRL_RUN | (loopdeck.CTRL_LMS if s.lms else 0)
    if s.user:
        if not s.cold:
            raise ValueError("a user's start is a start from reset")
        return ratio + [(loopdeck.R_CTRL, run)]
    w = ratio + [
         (loopdeck.R_GAIN, s.gain), (loopdeck.R_KP, s.kp), (loopdeck.R_KI, s.ki), (loopdeck.R_LOCKW, s.lock_w),
         (loopdeck.R_LOCKR, s.lock_r), (loopdeck.R_K23, s.k23), (loopdeck.R_MU, s.mu)]
    if s.cold:
        return w + [(loopdeck.R_CTRL, run)]
    return w + [(loopdeck.R_BAND, s.band), (loopdeck.R_F1, s.f1), (loopdeck.R_INTEG, s.integ), (loopdeck.R_GEAR, s.gear),
                (loopdeck.R_CTRL, run | loopdeck.CTRL_START)]


def ref_rise(k: int) -> float:
    return loopdeck.FIRST_REF_RISE + k * REF_PERIOD


def ref_fall(k: int) -> float:
    return ref_rise(k) + REF_PERIOD / 2


def stimulus(s: Start) -> tuple[str, float, float]:
    """d_source lines for the register port; the reset release and the reference edge that
    takes the last write."""
    writes = register_writes(s)
    lines = loopdeck.stim_lines(writes, ref_fall, s.step_codes)
    return "\n".join(lines) + "\n", ref_fall(0), ref_rise(len(writes) + 1)


def ref_rises(s: Start, t_stop: float) -> np.ndarray:
    r = ref_rise(np.arange(int(t_stop / REF_PERIOD) + 2))
    r = np.where(r > s.ref_step_after, r + s.ref_step, r)
    return r[r < t_stop]


def ref_pwl(rises: np.ndarray, vdd: float) -> str:
    """Reference points (50 ps ramps) at the exact rise times."""
    return loopdeck.pwl_points([(r, r + REF_PERIOD / 2) for r in rises], vdd)


def sample_clock(rises: np.ndarray) -> str:
    """d_source lines of the detector's sampling clock. The decision's bridge passes the sign
    at each time point 1 ps later; the clock rises 1 ps and 0.1 fs after each reference edge's
    first breakpoint, so it takes the sign at that breakpoint and none of a later step."""
    lines = ["0 0s"] + [f"{r + SAMPLE_AFTER:.15e} 1s\n{r + 5e-9:.15e} 0s" for r in rises]
    return "\n".join(lines) + "\n"


def retime_clock(rises: np.ndarray) -> str:
    """d_source lines of the clock that passes each decision to the logic RETIME after its
    reference edge, where the logic's clock makes no output change."""
    lines = ["0 0s"] + [f"{r + RETIME:.15e} 1s\n{r + RETIME + 5e-9:.15e} 0s" for r in rises]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- the logic and the oscillator
N_OUT = 91                        # en, rst, g2, tp[24], dj[24], cn[20], cj[20]
FIELDS = {"tp": (3, 24), "dj": (27, 24), "cn": (51, 20), "cj": (71, 20)}
S_BSEARCH = 1


def tables_text(f: Fit) -> str:
    lines = [f"tband[{b}] = {t * 1e9:.9f};" for b, t in enumerate(f.t_mid(np.arange(48)))]
    lines += [f"tf1[{i}] = {(t - f.t_f1[MID[0]]) * 1e9:.9f};" for i, t in enumerate(f.t_f1)]
    lines += [f"tdtc[{i}] = {d * 1e9:.9f};" for i, d in enumerate(f.dtc)]
    return "initial begin\n" + "\n".join(lines) + "\nend\n"


def params_text(f: Fit) -> str:
    d = {"NIN": len(ctrl_ports.DIN), "CW": len(ctrl_ports.DOUT), "A2": f.d_f2 * 1e9, "A3": f.d_f3 * 1e9,
         "OE_LOW": f.oe_low * 1e9, "MMD_TD": f.mmd_td * 1e9, "PD_OFFSET": f.pd_offset * 1e9,
         "C_FIRST": f"20'd{f.mmd_first + 1}", "S_BSEARCH": f"4'd{S_BSEARCH}"}
    return "".join(f"`define {k} {v:.12g}\n" if isinstance(v, float) else f"`define {k} {v}\n"
                   for k, v in d.items())


def rtl_files() -> list[Path]:
    return ctrl_ports.rtl_paths(with_wrapper=True)


def _tool(cmd: list[str], folder: Path) -> None:
    try:
        proc = subprocess.run(cmd, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as err:
        raise SimError(f"{cmd[0]} is not installed") from err
    if proc.returncode != 0:
        raise SimError(f"{cmd[0]} failed: " + (proc.stderr + proc.stdout).strip()[:2000])


def compile_dco(folder: Path) -> Path:
    """model/dco.va compiled by OpenVAF into folder/dco.osdi."""
    folder.mkdir(parents=True, exist_ok=True)
    _tool(["openvaf", str(ROOT / "model" / "dco.va"), "-o", str(folder / "dco.osdi")], folder)
    return folder / "dco.osdi"


def build(folder: Path, f: Fit) -> None:
    """Compile the logic with model/model_top.sv (Icarus) and model/dco.va (OpenVAF) in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_params.vh").write_text(params_text(f))
    (folder / "model_tables.vh").write_text(tables_text(f))
    rtl = [str(p) for p in rtl_files()]
    _tool(["iverilog", "-g2012", "-o", "model.vvp", "-I", str(folder), "-I", str(ROOT / "model"), "-s", "model_top",
           str(ROOT / "model" / "model_top.sv"), *rtl], folder)
    compile_dco(folder)


def _word(name: str, lo: int, width: int, scale: float = 1.0) -> str:
    terms = " + ".join(f"{2 ** i}*v(a_{lo + i})" for i in range(width))
    return f"B{name} {name} 0 V = {scale:g} * ({terms})"


def deck(ctx: Ctx, f: Fit, s: Start, cycles: int) -> tuple[str, dict]:
    """The model deck: reference, register writes, the logic in d_cosim, dco.va."""
    stim, t_rel, t_start = stimulus(s)
    t_stop = t_start + cycles * REF_PERIOD
    rises = ref_rises(s, t_stop)
    samp = sample_clock(rises)
    vdd = ctx.vdd
    vth = 0.4713 * vdd            # the loop bench's clock threshold (doc/failures.md)
    din = (["d_clk_ref", "d_rst_n", "d_late", "d_we"] + [f"d_a{i}" for i in range(4)]
           + [f"d_w{i}" for i in range(16)] + ["d_dec2", "d_pre", "d_fdiv", "d_ck", "d_clk2", "d_adv"])
    q = [f"q_{i}" for i in range(96)]
    qnodes = []
    for port in range(3):
        qnodes += list(reversed(q[32 * port:32 * port + 32]))
    L = ["* reference (50 ps edges) and the logic's inputs",
         "Vref ref 0 PWL(" + ref_pwl(rises, vdd) + ")",
         f".model adc_th adc_bridge in_low={vth:.6f} in_high={vth:.6f} rise_delay=1e-12 fall_delay=1e-12",
         f".model adc_m adc_bridge in_low={vdd / 2:.6f} in_high={vdd / 2:.6f} rise_delay=1e-12 fall_delay=1e-12",
         f".model adc_s adc_bridge in_low={vdd / 2:.6f} in_high={vdd / 2:.6f} rise_delay=1e-12 fall_delay=1e-12",
         ".model dff d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12",
         ".model dac_n dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10e-12 t_fall=10e-12",
         ".model pulldown d_pulldown",
         '.model stim d_source input_file="stim.txt"',
         '.model samp d_source input_file="samp.txt"',
         '.model retime d_source input_file="retime.txt"',
         '.model logic d_cosim simulation="ivlng" sim_args=["model.vvp"] delay=1e-12',
         "Aref [ref] [d_clk_ref] adc_th",
         "Astim [" + " ".join(din[1:2] + din[3:24]) + "] stim",
         "Apd_late d_late pulldown",
         "Asamp [d_samp] samp",
         "Aedges [pre fdiv ck clk2 adv] [d_pre d_fdiv d_ck d_clk2 d_adv] adc_m",
         "Alate [late] [d_late_raw] adc_s",
         "Adff d_late_raw d_samp null null d_dec d_dec_b dff",
         "Aretime [d_rt] retime",
         "Adff2 d_dec d_rt null null d_dec2 d_dec2_b dff",
         "Alogic [" + " ".join(reversed(din)) + "] [" + " ".join(qnodes) + "] logic",
         "* one bridge a bit: one bridge over all 91 costs ngspice 91 x 91 partials a load",
         *[f"Adac{i} [{q[i]}] [a_{i}] dac_n" for i in range(N_OUT)],
         "* period and converter delay (ns), divider counts",
         _word("tp", *FIELDS["tp"], 1e-6), _word("dj", *FIELDS["dj"], 1e-6),
         _word("cn", *FIELDS["cn"]), _word("cj", *FIELDS["cj"]),
         "Ndco a_0 a_1 a_2 tp cn cj dj phi base fdiv pre adv ck late clk2 dcom",
         f".model dcom dco tfirst={f.t_first * 1e9:.6f} vdd={vdd}",
         ".options method=trap",
         f".tran 1n {t_stop:.9e} 0 {TMAX:.3e}",
         ".control",
         "pre_osdi dco.osdi",
         "save v(phi) v(base) v(cj) v(dj) v(tp) v(ck) v(fdiv) v(a_1)",
         "run",
         "set wr_singlescale",
         "set wr_vecnames",
         "wrdata model.txt v(phi) v(base) v(cj) v(dj) v(tp) v(ck) v(fdiv) v(a_1)",
         ".endc"]
    info = {"stim": stim, "samp": samp, "retime": retime_clock(rises), "t_rel": t_rel,
            "t_start": t_start, "t_stop": t_stop, "rises": rises}
    return "\n".join(L) + "\n", info


def run_model(ctx: Ctx, f: Fit, s: Start, cycles: int, name: str) -> dict:
    """Build and run one model deck; its record, trace and run data."""
    folder = ctx.dir / name
    build(folder, f)
    body, info = deck(ctx, f, s, cycles)
    (folder / "stim.txt").write_text(info["stim"])
    (folder / "samp.txt").write_text(info["samp"])
    (folder / "retime.txt").write_text(info["retime"])
    (folder / "model.txt").unlink(missing_ok=True)
    t0 = time.time()
    run_deck(ctx, name, body)
    seconds = time.time() - t0
    rec = read_record(folder / "model.txt")
    if rec["time"][-1] < info["t_stop"] - 1e-12:
        raise SimError(f"{name} stopped at {rec['time'][-1]:.4e} s, before {info['t_stop']:.4e} s")
    trace = read_trace((folder / f"{name}.log").read_text(errors="replace"))
    return {**info, "rec": rec, "trace": trace, "seconds": seconds, "name": name}


def read_record(path: Path) -> dict[str, np.ndarray]:
    """A wrdata record (names on the first line) as columns, repeated time points dropped."""
    if not path.exists():
        raise SimError(f"missing model record {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimError(f"{path}: no data")
    header = lines[0].split()
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as err:
        raise SimError(f"{path}: unparsed line ({err})") from err
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SimError(f"{path}: columns do not match the names {header}")
    keep = np.concatenate([[True], np.diff(data[:, 0]) > 0])
    return {h: data[keep, i] for i, h in enumerate(header)}


TRACE_FIELDS = ("t", "state", "locked", "late", "g", "code", "w", "band", "f1", "f2", "f3", "oe", "en")


def read_trace(text: str) -> dict[str, np.ndarray]:
    """The logic's one line a reference cycle, as columns (t in s)."""
    rows = []
    for ln in text.splitlines():
        if not ln.startswith("trace"):
            continue
        parts = ln.split()[1:]
        try:
            if len(parts) != len(TRACE_FIELDS):
                raise ValueError(f"{len(parts)} fields")
            rows.append([float(x) for x in parts])
        except ValueError as err:
            raise SimError(f"unparsed trace line ({err}): {ln[:120]}") from err
    if not rows:
        raise SimError("the logic printed no trace")
    a = np.array(rows)
    out = {k: a[:, i] for i, k in enumerate(TRACE_FIELDS)}
    out["t"] = out["t"] * 1e-9
    return out


# ---------------------------------------------------------------- measurements
def at(rec: dict, name: str, times: np.ndarray) -> np.ndarray:
    return np.interp(times, rec["time"], rec[name])


def lock_time(trace: dict, t_rel: float, t_stop: float, hold_min: int = HOLD_MIN) -> tuple[float, bool]:
    """Time from reset release until the lock flag rises and holds to the end (at least hold_min
    reference cycles); when it never does, the run's length and False."""
    lk = trace["locked"] > 0.5
    t = trace["t"]
    if not lk[-1]:
        return t_stop - t_rel, False
    low = np.flatnonzero(~lk)
    i = low[-1] + 1 if low.size else 0
    if len(t) - i < hold_min:
        return t_stop - t_rel, False
    return float(t[i] - t_rel), True


def slips(fdiv_edges: np.ndarray, rises: np.ndarray, t_from: float) -> int:
    """Reference cycles from t_from on whose window (half a period either side of the edge)
    holds no divider edge or more than one: cycle slips."""
    r = rises[rises >= t_from]
    n = np.searchsorted(fdiv_edges, r + REF_PERIOD / 2) - np.searchsorted(fdiv_edges, r - REF_PERIOD / 2)
    return int(np.sum(n != 1))


def timing_errors(rec: dict, rises: np.ndarray) -> np.ndarray:
    """The detector's timing error at each reference edge (s): positive when the judged edge
    came before the reference. Each rise is a time point of the record (a breakpoint)."""
    tp = at(rec, "v(tp)", rises)
    e = (at(rec, "v(phi)", rises) - at(rec, "v(base)", rises) - at(rec, "v(cj)", rises)
         - at(rec, "v(dj)", rises) / tp)
    return e * tp * 1e-9


def settle_time(errors: np.ndarray, rises: np.ndarray, tol: float = SETTLE_TOL) -> float:
    """The first reference edge from which every timing error stays within tol; inf if the last
    one does not."""
    out = np.flatnonzero(np.abs(errors) > tol)
    if not out.size:
        return float(rises[0])
    return float(rises[out[-1] + 1]) if out[-1] + 1 < len(rises) else float("inf")


def oe_error(trace: dict, errors: np.ndarray, rises: np.ndarray) -> float:
    """The largest timing error (s) at a reference edge where oe was high in the trace's cycle
    before it; 0 when oe never was."""
    i = np.searchsorted(trace["t"], rises, side="right") - 1
    oe = (i >= 0) & (trace["oe"][np.maximum(i, 0)] > 0.5)
    return float(np.abs(errors[oe]).max()) if oe.any() else 0.0


def decision_errors(rec: dict, trace: dict, rises: np.ndarray, t_from: float,
                    floor: float = SIGN_FLOOR) -> tuple[int, int]:
    """Decisions against the sign of the phase error at their reference edge: (checked, wrong).
    The decision taken at R_k reaches the logic at R_(k+1), where the trace shows it. A wrong
    one means the deck sampled the detector off its breakpoint: the run fails."""
    e_s = timing_errors(rec, rises)
    checked = wrong = 0
    for k, r in enumerate(rises[:-1]):
        if r < t_from or abs(e_s[k]) <= floor or abs(e_s[k]) > REF_PERIOD / 4:
            continue
        j = np.flatnonzero(np.abs(trace["t"] - rises[k + 1]) < 1e-9)
        if not j.size:
            continue
        checked += 1
        wrong += int((trace["late"][j[0]] > 0.5) != (e_s[k] < 0))
    if wrong or not checked:
        raise SimError(f"{wrong} of {checked} decisions differ from the sign of the phase error")
    return checked, wrong


def spur_dbc(phase_cycles, n: float, period: int = SPUR_PERIOD) -> tuple[float, int, np.ndarray]:
    """Worst spur at the harmonics of fref/period from the output's phase (cycles) sampled at
    the reference over whole patterns: (dBc, harmonic, dBc of harmonics 1..period/2)."""
    ph = np.asarray(phase_cycles, dtype=float)
    m = len(ph)
    if m < period or m % period:
        raise ValueError(f"{m} samples are not a whole number of {period}-cycle patterns")
    if not np.all(np.isfinite(ph)):
        raise ValueError("phase samples not finite")
    theta = 2 * np.pi * (ph - n * np.arange(m))
    theta -= theta.mean()
    spec = np.fft.rfft(theta) / m
    h = np.arange(1, period // 2 + 1)
    amp = 2 * np.abs(spec[h * (m // period)])
    amp[-1] /= 2                                   # fref/2 has one bin
    with np.errstate(divide="ignore"):
        dbc = 20 * np.log10(np.maximum(amp / 2, 1e-30))
    k = int(np.argmax(dbc))
    return float(dbc[k]), int(h[k]), dbc


def lms_convergence(trace: dict, g_start: float, g_fit: float, g_end: float,
                    t_rel: float) -> dict[str, float]:
    """How LMS took the gain from its start: the share of the start's offset from the fitted
    gain that it removed by the end (%), the end against the fit (%), and the time from reset
    release after which the gain stays within LMS_NEAR of the start's offset from its end value
    (-1 when it never gets there)."""
    if g_start == g_fit:
        raise SimError("the LMS start equals the fitted gain: no convergence to read")
    t, g = trace["t"], trace["g"]
    near = np.abs(g - g_end) <= LMS_NEAR * abs(g_start - g_end)
    far = np.flatnonzero(~near)
    if abs(g_start - g_end) == 0 or not near[-1]:
        t_conv = -1.0
    else:
        t_conv = float(t[far[-1] + 1] - t_rel) if far.size else 0.0
    return {"lms_removed_pct": 100.0 * (1.0 - abs(g_end - g_fit) / abs(g_start - g_fit)),
            "lms_gain_err_pct": 100.0 * (g_end / g_fit - 1.0),
            "lms_converge_us": t_conv * 1e6 if t_conv >= 0 else -1.0}


def lms_drift(trace: dict, edges: np.ndarray) -> float:
    """Largest relative difference of the LMS gain's mean over a window (edges[i] to edges[i+1])
    from its mean over the last one."""
    t, g = trace["t"], trace["g"]
    means = []
    for a, b in zip(edges[:-1], edges[1:]):
        w = g[(t >= a) & (t < b)]
        if len(w) < 2:
            raise SimError("no gain trace in an analysis window")
        means.append(w.mean())
    return float(max(abs(m - means[-1]) for m in means) / max(means[-1], 1.0))


# ---------------------------------------------------------------- the runs
def lock_run(ctx: Ctx, f: Fit, s: Start, name: str = "lock", cycles: int = LOCK_CYCLES) -> dict[str, float]:
    """Lock at s's ratio: from reset through band search, or from stored codes."""
    return lock_figures(ctx, s, run_model(ctx, f, s, cycles, name))


def lock_figures(ctx: Ctx, s: Start, res: dict) -> dict[str, float]:
    """The lock of a model run: its time from reset release, held to the run's end."""
    tr, rec, rises = res["trace"], res["rec"], res["rises"]
    t_rel, t_stop = res["t_rel"], res["t_stop"]
    # lock: the flag rises and holds, no cycle slips from then on, and the timing error
    # settles within SETTLE_TOL; the lock time is the later of the flag and the settling
    t_flag, held = lock_time(tr, t_rel, t_stop)
    fdiv = measure.crossings(rec["time"], rec["v(fdiv)"], ctx.vdd / 2, "rise")
    n_slip = slips(fdiv, rises[:-1], t_rel + t_flag) if held else -1
    judged = rises[:-1][rises[:-1] > res["t_start"]]
    errors = timing_errors(rec, judged)
    t_settle = settle_time(errors, judged) - t_rel
    held = held and n_slip == 0 and math.isfinite(t_settle)
    t_lock = max(t_flag, t_settle) if held else t_stop - t_rel
    checked, wrong = decision_errors(rec, tr, rises, res["t_start"])
    sim_us = t_stop * 1e6
    out = {"lock_time_us": t_lock * 1e6, "lock_held": float(held), "lock_flag_us": t_flag * 1e6,
           "lock_settle_us": t_settle * 1e6 if math.isfinite(t_settle) else -1.0,
           "lock_slips": float(n_slip), "lock_oe_err_ps": oe_error(tr, errors, judged) * 1e12,
           "det_checked": float(checked), "det_sign_errors": float(wrong),
           "seconds": res["seconds"], "sim_us": sim_us, "sec_per_us": res["seconds"] / sim_us}
    if s.cold:
        bs = tr["t"][tr["state"] == S_BSEARCH]
        if not bs.size:
            raise SimError("the start from reset made no band search")
        out["band_search_us"] = float((bs[-1] - bs[0] + REF_PERIOD) * 1e6)
    out["band"] = float(tr["band"][-1])
    return out


class LmsMoving(SimError):
    """The LMS gain still moved by more than G_DRIFT_MAX between the spur windows."""

    def __init__(self, text: str, drift: float = float("nan")):
        super().__init__(text)
        self.drift = drift


def spur_windows(res: dict, n: float) -> dict[str, float]:
    """The worst harmonic of fref/64 over the last SPUR_WINDOWS windows of a run that ended in
    lock, once the LMS gain's window means lie within G_DRIFT_MAX of the last (else LmsMoving)."""
    tr, rec = res["trace"], res["rec"]
    rises = res["rises"][:-1]
    if len(rises) < SPUR_WINDOWS * SPUR_WINDOW + 1 or tr["locked"][-1] < 0.5:
        raise SimError("the spur run was too short or ended out of lock")
    edges = rises[len(rises) - SPUR_WINDOWS * SPUR_WINDOW::SPUR_WINDOW]
    edges = np.append(edges, rises[-1] + REF_PERIOD / 2)
    drift = lms_drift(tr, edges)
    if drift > G_DRIFT_MAX:
        raise LmsMoving(f"LMS gain still moving in the spur windows ({drift * 100:.3f} %)", drift)
    spurs = [spur_dbc(at(rec, "v(phi)", rises[(rises >= a) & (rises < b)]), n)
             for a, b in zip(edges[:-1], edges[1:])]
    worst, h, _ = max(spurs, key=lambda x: x[0])
    g = tr["g"][tr["t"] >= edges[0]]
    return {"spur_dbc": worst, "spur_harmonic": float(h), "spur_first_harmonic_dbc": max(x[2][0] for x in spurs),
            "spur_lms_drift_pct": drift * 100, "spur_gain": float(g.mean()),
            "spur_resolution_khz": 1e-3 / (SPUR_WINDOW * REF_PERIOD)}


def spur_run(ctx: Ctx, f: Fit, s: Start, g_fit: float, name: str, cycles: int) -> dict[str, float]:
    """At N = 9 + 1/64 from s: its lock (lock_figures), and the worst spur over the last windows
    once LMS has taken the gain from its start (s.gain) to where it settles, in a run of cycles
    reference cycles. A run whose gain still moves in the windows is made again at
    SPUR_CYCLES_LONG; one that moves there gives its lock figures and the drift alone."""
    res = run_model(ctx, f, s, cycles, name)
    lk = lock_figures(ctx, s, res)
    try:
        out = spur_windows(res, s.n)
        conv = lms_convergence(res["trace"], s.gain, g_fit, out["spur_gain"], res["t_rel"])
        first_window = res["rises"][len(res["rises"]) - 1 - SPUR_WINDOWS * SPUR_WINDOW]
        if s.lms and not 0 <= conv["lms_converge_us"] * 1e-6 <= first_window - res["t_rel"]:
            raise LmsMoving("the gain had not converged when the spur windows began")
    except LmsMoving as err:
        if cycles < SPUR_CYCLES_LONG:
            print(f"# model: {err} after {cycles} cycles; the spur run again at {SPUR_CYCLES_LONG}", flush=True)
            return spur_run(ctx, f, s, g_fit, name + "_long", SPUR_CYCLES_LONG)
        print(f"# model: no spur figure: {err} after {cycles} cycles", flush=True)
        return {**lk, "spur_lms_moving_pct": err.drift * 100 if math.isfinite(err.drift) else -1.0,
                "spur_cycles": float(cycles)}
    out.update({f"spur_{k}": v for k, v in conv.items()})
    out["spur_gain_fit"] = g_fit
    out.update({"spur_gain_start": float(s.gain), "spur_cycles": float(cycles),
                "spur_windows_from_us": (first_window - res["t_rel"]) * 1e6})
    return {**lk, **out}


def fit_from_table(table: "loopdeck.Table", pd_offset: float = 0.0, loop_step: bool = False) -> Fit:
    """A Fit from the loop bench's table: its band alone (the next one a nominal 0.1 ns longer,
    never used from stored codes), F1 folded into the band's period, the converter linear.
    loop_step: the enable's shift as the loop deck's own step reads it (t_w is read there too)."""
    t_mid = table.t_w + table.shift + (MID[1] - table.n2_w) * table.d_f2 + (MID[2] - table.n3_w) * table.d_f3
    codes = np.arange(part_dtc.NCODE)
    return Fit(bands=[table.band, table.band + 1], t_bands=[t_mid, t_mid + 0.1e-9], band=table.band,
               t_f1=[0.0] * 5, d_f2=table.d_f2, d_f3=table.d_f3,
               oe_low=table.oe_low_step if loop_step else table.oe_low,
               t_first=table.t_first, mmd_td=table.mmd_td, mmd_first=table.mmd_first,
               dtc=table.dtc_td0 + codes * table.dtc_lsb, dtc_lsb=table.dtc_lsb, dtc_inl=0.0,
               pd_offset=pd_offset)


def start_from_setup(setup: "loopdeck.Setup") -> Start:
    """The loop bench's start from stored codes (its gains, window, gear and phase step)."""
    return Start(n_int=loopdeck.N_INT, frac=loopdeck.FRAC, cold=False, band=setup.band, f1=setup.f1,
                 integ=setup.integ, gain=setup.gain, kp=setup.kp, ki=setup.ki, k23=setup.k23,
                 mu=setup.mu, gear=setup.gear, lock_w=setup.lock_w, lock_r=setup.lock_r,
                 step_codes=setup.step_codes)


def cycle_errors(res: dict) -> dict[int, float]:
    """The timing error (s, late positive) at each reference edge in the detector's frame (the
    model's converter delay carries the detector's offset), by its cycle from the start edge."""
    rises = res["rises"][:-1]
    rises = rises[rises > res["t_start"] - REF_PERIOD / 2]
    e = -timing_errors(res["rec"], rises)
    k = np.round((rises - res["t_start"]) / REF_PERIOD).astype(int)
    return {int(a): float(b) for a, b in zip(k, e) if abs(b) < REF_PERIOD / 4}


START_CYCLES = 8     # reference cycles of the run that times a start from stored codes


def ck_edges(rec: dict) -> np.ndarray:
    """The converter's edges from the model's phase: where phi - base - cj - dj/tp rises through
    zero, the phase linear between time points (dco.va bounds its step ahead of each)."""
    e = rec["v(phi)"] - rec["v(base)"] - rec["v(cj)"] - rec["v(dj)"] / np.maximum(rec["v(tp)"], 1e-3)
    return measure.crossings(rec["time"], e, 0.0, "rise")


def place_start(ctx: Ctx, f: Fit, s: Start, name: str) -> Start:
    """A start from stored codes: time the first converter edge in a short run from the model's
    phase and step the reference once before it onto that edge."""
    res = run_model(ctx, f, s, START_CYCLES, name)
    rec = res["rec"]
    rel = measure.crossings(rec["time"], rec["v(a_1)"], 0.5, "fall")      # the divider's reset
    rel = rel[rel > res["t_start"]]
    if not len(rel):
        raise SimError("the start-up run never released the divider")
    arm = res["rises"][res["rises"] + REF_PERIOD / 2 > rel[0]][0] + REF_PERIOD / 2
    ck = ck_edges(rec)
    ck = ck[ck > arm]
    if not len(ck):
        raise SimError("the start-up run made no converter edge to time")
    r = res["rises"][int(np.argmin(np.abs(res["rises"] - ck[0])))]
    return replace(s, ref_step=float(ck[0] - r), ref_step_after=float(r - REF_PERIOD / 4))


def gain_lock_run(ctx: Ctx, f: Fit, s: Start, name: str, cycles: int) -> dict[str, float]:
    """lock_run, with the LMS gain at the run's end against the fit's 16 T / LSB."""
    res = run_model(ctx, f, s, cycles, name)
    out = lock_figures(ctx, s, res)
    out["gain_err_pct"] = 100 * (res["trace"]["g"][-1] / (16 * REF_PERIOD / s.n / f.dtc_lsb) - 1)
    return out


def run(ctx: Ctx) -> dict[str, float]:
    """The model bench at this corner: the fit, then starts from reset as a user makes them
    (reset_start): lock at 9.375, band search included; at 9 + 1/64 a run long enough for the
    LMS gain to settle, whose lock is timed too and whose last windows give the spur; lock at
    the long patterns of 9 + 1/1024 and 9 + 1/256, and at 8 + 1/64. The model has no noise
    sources yet: every run is deterministic."""
    t0 = time.time()
    drv = drive.measure(ctx)
    f = fit(ctx, drv, REF_PERIOD / (LOCK_RATIO[0] + LOCK_RATIO[1] / 65536))
    figs = dict(f.figs)
    s_lock, s_spur = reset_start(*LOCK_RATIO), reset_start(*SPUR_RATIO)
    g_fit = 16 * REF_PERIOD / s_spur.n / f.dtc_lsb
    others = {**LONG_RATIOS, **SHORT_RATIOS}
    with ThreadPoolExecutor(max_workers=2) as pool:
        fs = pool.submit(spur_run, ctx, f, s_spur, g_fit, "spur", SPUR_CYCLES)     # the longer first
        fo = {k: pool.submit(gain_lock_run, ctx, f, reset_start(*r), "lock_" + k,
                             LONG_CYCLES if k in LONG_RATIOS else LOCK_CYCLES) for k, r in others.items()}
        fl = pool.submit(lock_run, ctx, f, s_lock)
        lk, sp = fl.result(), fs.result()
        lo = {k: v.result() for k, v in fo.items()}
    figs.update({"lock_9375_" + k.removeprefix("lock_"): v for k, v in lk.items()})
    for name, r in lo.items():
        figs.update({f"lock_{name}_" + k.removeprefix("lock_"): v for k, v in r.items()})
        print(f"# model: lock from reset at {name}: {r['lock_time_us']:.2f} us, largest error with oe high "
              f"{r['lock_oe_err_ps']:.1f} ps, end gain {r['gain_err_pct']:+.2f} % from the fit", flush=True)
    figs.update({"lock_frac64_" + k.removeprefix("lock_"): v for k, v in sp.items() if not k.startswith("spur_")})
    figs.update({k: v for k, v in sp.items() if k.startswith("spur_")})
    if "spur_dbc" in sp:
        print(f"# model: spur run from the reset gain {s_spur.gain}, {100 * (s_spur.gain / g_fit - 1):+.1f} % "
              f"from the fit: converged {sp['spur_lms_converge_us']:.2f} us after reset, end gain "
              f"{sp['spur_lms_gain_err_pct']:+.3f} % from the fit, {sp['spur_lms_removed_pct']:.1f} % of "
              f"the offset removed, spur {sp['spur_dbc']:.1f} dBc", flush=True)
    figs["lock_time_us"] = max([lk["lock_time_us"], sp["lock_time_us"]] + [r["lock_time_us"] for r in lo.values()])
    figs["sec_per_us"] = max([lk["sec_per_us"], sp["sec_per_us"]] + [r["sec_per_us"] for r in lo.values()])
    figs["lock_ngspice_cpu_s"] = loopdeck.deck_cpu(["lock"] + ["lock_" + k for k in lo])
    figs["spur_ngspice_cpu_s"] = loopdeck.deck_cpu(["spur", "spur_long"])
    figs["seconds"] = time.time() - t0
    return figs


def main(argv: list[str]) -> int:
    """Development entry: python3 -m logara.model, under signoff's variables."""
    ctx = Ctx.from_env()
    for k, v in run(ctx).items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv[1:]))
