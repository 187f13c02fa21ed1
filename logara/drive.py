"""Bench drivers: the kit buffer's Thevenin equivalent, measured at the bench's corner."""
from __future__ import annotations

import math
import os
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from logara.spice import Ctx, SimError, read_wrdata, run_deck

CELL = "sky130_fd_sc_hd__buf_2"
LOAD_F = 20e-15            # stated load: a code line's gate inputs and about 100 um of wire
LOAD_STEP_F = 20e-15       # second load is LOAD_F + LOAD_STEP_F
LN9 = math.log(9.0)        # 10-90 % time of an RC step, in RC
MEASURE_STEP = 1e-12
SRC_RAMP = 100e-12         # the predriver's input ramp


def kit_cells() -> Path:
    """The kit's SPICE of the sky130_fd_sc_hd cells (devices in um through the models' scale)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set: the kit's standard cells cannot be found")
    path = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise SimError(f"missing kit cell netlist {path}")
    return path


# ------------------------------------------------------------------ measurements (tested)
def one_edge(t, v, vdd: float, direction: str) -> float:
    """10-90 % time of the single full rising or falling transition of v; fails unless there is
    exactly one."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3 or not np.all(np.isfinite(v)):
        raise SimError("waveform is empty, ragged or holds non-numbers")
    if np.any(np.diff(t) <= 0):
        raise SimError("time does not increase")
    lo, hi = 0.1 * vdd, 0.9 * vdd
    if direction == "rise":
        a, b = _cross(t, v, lo, 1), _cross(t, v, hi, 1)
    elif direction == "fall":
        a, b = _cross(t, v, hi, -1), _cross(t, v, lo, -1)
    else:
        raise ValueError(f"direction must be rise or fall, not {direction}")
    if a.size != 1 or b.size != 1 or not b[0] > a[0]:
        raise SimError(f"expected one full {direction} transition, found {a.size} and {b.size} "
                       "threshold crossings")
    return float(b[0] - a[0])


def _cross(t, v, level, sign) -> np.ndarray:
    s = np.sign(v - level)
    i = np.nonzero((s[:-1] * sign < 0) & (s[1:] * sign >= 0))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def resistance(edge1: float, edge2: float, c1: float, c2: float) -> float:
    """Output resistance from the 10-90 % edges into two loads: the edge grows by ln(9) R dC."""
    if not c2 > c1 > 0:
        raise ValueError("loads must satisfy c2 > c1 > 0")
    r = (edge2 - edge1) / (LN9 * (c2 - c1))
    if not r > 0:
        raise SimError(f"the edge does not grow with the load ({edge1:.4g} s, {edge2:.4g} s)")
    return float(r)


def thevenin_edge(ramp: float, r_on: float, r_off: float, c: float, n: int = 4000) -> float:
    """10-90 % edge at c of a source ramping 0-100 % in `ramp` through the driver's blended
    resistance (r_on when the source has arrived, r_off before it left; linear in between)."""
    tau = max(r_on, r_off) * c
    t_end = ramp + 12 * tau
    t = np.linspace(0.0, t_end, n + 1)
    s = np.clip(t / ramp, 0.0, 1.0) if ramp > 0 else np.ones_like(t)
    v = np.zeros_like(t)
    for k in range(n):
        sm = 0.5 * (s[k] + s[k + 1])
        g = (1 - sm) / r_off + sm / r_on
        v[k + 1] = sm + (v[k] - sm) * math.exp(-g * (t[k + 1] - t[k]) / c)
    return one_edge(t, v, 1.0, "rise")


def source_ramp(edge: float, r_on: float, r_off: float, c: float) -> float:
    """The source's 0-100 % ramp that gives `edge` (10-90 %) at c through the driver."""
    floor = thevenin_edge(0.0, r_on, r_off, c)
    if edge < floor * (1 - 1e-3):
        raise SimError(f"edge {edge * 1e12:.2f} ps is faster than the resistance alone gives "
                       f"({floor * 1e12:.2f} ps)")
    if edge <= floor:
        return 0.0
    hi = edge
    while thevenin_edge(hi, r_on, r_off, c) < edge:
        hi *= 2
    return float(brentq(lambda x: thevenin_edge(x, r_on, r_off, c) - edge, 0.0, hi,
                        xtol=1e-15))


# ------------------------------------------------------------------ the driver
@dataclass
class Driver:
    """A kit cell's Thevenin equivalent: ideal source with ramps, R high and R low in series."""
    cell: str
    corner: str
    vdd: float
    load_f: float
    r_high: float          # ohm, output high (pull-up)
    r_low: float           # ohm, output low (pull-down)
    edge_rise: float       # s, the cell's 10-90 % edges into load_f
    edge_fall: float
    ramp_rise: float       # s, the source's 0-100 % ramps that give those edges through R
    ramp_fall: float

    def as_dict(self) -> dict:
        return asdict(self)

    @classmethod
    def from_dict(cls, d: dict) -> "Driver":
        return cls(**d)

    def summary(self) -> str:
        return (f"{self.cell} at {self.corner}: R high {self.r_high:.0f} ohm, R low "
                f"{self.r_low:.0f} ohm, 10-90 % edge {self.edge_rise * 1e12:.1f} ps rise, "
                f"{self.edge_fall * 1e12:.1f} ps fall into {self.load_f * 1e15:.0f} fF")

    def pwl(self, changes, initial: int, start: bool = False) -> str:
        """PWL text of a logic level: initial from t = 0, then each (t, level) with the driver's
        ramp centred on t (start: beginning at t)."""
        lv = {0: "0", 1: f"{self.vdd:.6g}"}
        if all(int(new) == initial for _, new in changes):
            return f"DC {lv[initial]}"
        pts = [(0.0, lv[initial])]
        cur = initial
        for t, new in changes:
            new = int(new)
            if new == cur:
                continue
            ramp = self.ramp_rise if new else self.ramp_fall
            t0 = max(t if start else t - ramp / 2, pts[-1][0] + 1e-15)
            pts += [(t0, lv[cur]), (t0 + max(ramp, 1e-13), lv[new])]
            cur = new
        if any(b[0] <= a[0] for a, b in zip(pts, pts[1:])):
            raise ValueError("level changes closer than a ramp")
        items = [f"{t:.6e} {v}" for t, v in pts]
        rows = [" ".join(items[i:i + 6]) for i in range(0, len(items), 6)]
        return "PWL(" + "\n+ ".join(rows) + ")"

    def pulse(self, first_rise: float, period: float, high: float) -> str:
        """PULSE text of a clock whose source crosses half-way up at first_rise + k period and
        stays high `high` (50 % to 50 %)."""
        rr, rf = max(self.ramp_rise, 1e-13), max(self.ramp_fall, 1e-13)
        td = first_rise - rr / 2
        pw = high - rr / 2 - rf / 2
        if td < 0 or pw <= 0 or high + rf / 2 + rr / 2 >= period:
            raise ValueError("clock timing too tight for the driver's ramps")
        return f"PULSE(0 {self.vdd:.6g} {td:.6e} {rr:.4e} {rf:.4e} {pw:.6e} {period:.6e})"

    def drive(self, node: str, source: str) -> str:
        """Deck lines that drive `node` from the ideal `source` (PWL/PULSE/DC text) through the
        cell's output resistance."""
        return f"V{node}_drv {node}_drv 0 {source}\n" + self.series(f"{node}_drv", node)

    def series(self, src: str, node: str) -> str:
        """The cell's output resistance from an ideal source node `src` to `node` (R high while
        the source is high, R low while it is low)."""
        gh, gl = 1.0 / self.r_high, 1.0 / self.r_low
        return (f"B{node}_drv {src} {node} I = (V({src})-V({node}))*(({gl:.6e})+({gh - gl:.6e})"
                f"*V({src})/{self.vdd:.6g})\n")

    def comment(self) -> str:
        """The basis of the drivers, stated once in a deck."""
        return (f"* inputs driven as {self.cell}: ideal source with {self.ramp_rise * 1e12:.1f}"
                f"/{self.ramp_fall * 1e12:.1f} ps ramps through {self.r_high:.0f} ohm high,"
                f" {self.r_low:.0f} ohm low\n* (the cell into {self.load_f * 1e15:.0f} fF gave"
                f" {self.edge_rise * 1e12:.1f}/{self.edge_fall * 1e12:.1f} ps 10-90 %, this run"
                f" at {self.corner})\n")


def measure_deck(cells: Path, c1: float = LOAD_F, c2: float = LOAD_F + LOAD_STEP_F) -> str:
    """One transient: a predriver buf_2 drives two buf_2 loaded by c1 and c2; one rise, one fall."""
    return f"""* {CELL}: output resistance from two loads, edge into {c1 * 1e15:.0f} fF
.include {cells}
Vdd vdd 0 {{vdd}}
Vin in 0 PWL(0 0 0.5n 0 {0.5e-9 + SRC_RAMP:.4e} {{vdd}} 2.5n {{vdd}} {2.5e-9 + SRC_RAMP:.4e} 0)
* the kit's cell netlist gives no junction geometry: the cells' own drain junctions are left out
* predriver: gives the cells under test a cell's input edge
Xp in 0 0 vdd vdd a {CELL}
X1 a 0 0 vdd vdd o1 {CELL}
X2 a 0 0 vdd vdd o2 {CELL}
C1 o1 0 {c1:.4e}
C2 o2 0 {c2:.4e}
.options method=trap
.tran {MEASURE_STEP:.1e} 4.5n 0 {MEASURE_STEP:.1e}
.control
set wr_singlescale
run
wrdata drive.txt v(o1) v(o2)
.endc
"""


def from_waves(t, v1, v2, vdd: float, c1: float, c2: float, corner: str = "") -> Driver:
    """The driver from the two loaded outputs (one rise and one fall each); c1 is the stated
    load."""
    e = {(k, d): one_edge(t, v, vdd, d) for k, v in ((1, v1), (2, v2)) for d in ("rise", "fall")}
    r_high = resistance(e[1, "rise"], e[2, "rise"], c1, c2)
    r_low = resistance(e[1, "fall"], e[2, "fall"], c1, c2)
    return Driver(cell=CELL, corner=corner, vdd=vdd, load_f=c1, r_high=r_high, r_low=r_low,
                  edge_rise=e[1, "rise"], edge_fall=e[1, "fall"],
                  ramp_rise=source_ramp(e[1, "rise"], r_high, r_low, c1),
                  ramp_fall=source_ramp(e[1, "fall"], r_low, r_high, c1))


def read_waves(path: Path | str) -> np.ndarray:
    """The measurement's output: time and the two loaded outputs."""
    try:
        d = read_wrdata(path)
    except ValueError as err:
        raise SimError(f"drive: unreadable output {path}: {err}") from err
    if d.shape[1] != 3 or d.shape[0] < 3:
        raise SimError(f"drive: expected 3 columns of data in {path}, got {d.shape}")
    return d


def measure(ctx: Ctx) -> Driver:
    """Simulate the kit cell at the bench's corner and return its driver."""
    folder = run_deck(ctx, "drive_buf2", measure_deck(kit_cells()))
    d = read_waves(folder / "drive.txt")
    return from_waves(d[:, 0], d[:, 1], d[:, 2], ctx.vdd, LOAD_F, LOAD_F + LOAD_STEP_F,
                      ctx.corner)


def for_bench(ctx: Ctx, results: dict) -> Driver:
    """The driver of this bench run: measured by the first part that needs it, handed on to the
    later parts of the same run in results["_drive"]."""
    if "_drive" not in results:
        drv = measure(ctx)
        results["_drive"] = drv.as_dict()
        print(f"# drive: {drv.summary()}", flush=True)
    return Driver.from_dict(results["_drive"])


def inverter_pair(src: str, node: str, tag: str, first: tuple[float, float],
                  second: tuple[float, float], vdd_node: str = "vdd") -> str:
    """Two inverters (wn, wp in um, minimum length) from src to node: an upstream block's output
    stage in front of a clock input."""
    out = []
    for (wn, wp), a, y, k in ((first, src, f"{tag}_m", 1), (second, f"{tag}_m", node, 2)):
        for dev, w, rail in (("p", wp, vdd_node), ("n", wn, "0")):
            model = "sky130_fd_pr__pfet_01v8" if dev == "p" else "sky130_fd_pr__nfet_01v8"
            out.append(f"X{tag}{k}{dev} {y} {a} {rail} {rail} {model} w={w:g} l=0.15 "
                       f"ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} "
                       f"ps={2 * (w + 0.29):.4g}")
    return "\n".join(out) + "\n"
