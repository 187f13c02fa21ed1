"""Running plain ngspice decks for the benches.

A bench is started by signoff with SIGNOFF_HEADER (models, corner, temperature, seed, the .param
vdd) and SIGNOFF_NETLIST (every leaf subcircuit). Each deck written here includes both, then the
levels above the leaves (spice/dco.sp, spice/logara.sp: instances only), then the bench's body.
"""
from __future__ import annotations

import os
import re
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# ngspice prints these for faults that void a run; a match makes the run fail.
_ERROR_PATTERNS = re.compile(
    r"^(error|.*\berror:|.*fatal|.*singular matrix|.*timestep too small|.*could not find"
    r"|.*unknown (subckt|model|device)|.*no such vector|.*measure .* failed)",
    re.IGNORECASE,
)
# ngspice's Icarus shim reports a "time reversal" when ngspice cuts back a time step after the
# logic has advanced: the logic then took its inputs that much late. The logic is clocked at
# 50 MHz, so a reversal of a few picoseconds changes nothing; one above this bound fails.
_REVERSAL = re.compile(r"Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!")
MAX_REVERSAL = 20e-12


class SimError(RuntimeError):
    """An ngspice run failed, or a figure it should have made is missing."""


@dataclass
class Ctx:
    header: Path
    netlist: Path
    dir: Path
    corner: str
    vdd: float
    temp: float
    seed: str

    @classmethod
    def from_env(cls) -> "Ctx":
        env = os.environ
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                               "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP") if not env.get(k)]
        if missing:
            raise SimError("bench started without " + ", ".join(missing)
                           + " (run it through signoff sim or signoff run)")
        return cls(header=Path(env["SIGNOFF_HEADER"]), netlist=Path(env["SIGNOFF_NETLIST"]),
                   dir=Path(env["SIGNOFF_DIR"]), corner=env["SIGNOFF_CORNER"],
                   vdd=float(env["SIGNOFF_VDD"]), temp=float(env["SIGNOFF_TEMP"]),
                   seed=env.get("SIGNOFF_SEED", ""))

    @property
    def sampled(self) -> bool:
        return bool(self.seed)


SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n"
# at most two ngspice runs of a bench at once: with the kit's models loaded each takes 0.65 to
# 1.3 GB, and eight benches of four runs each exhausted the machine's memory (doc/failures.md)
MAX_DECKS = 2
_DECKS = threading.BoundedSemaphore(MAX_DECKS)


def run_deck(ctx: Ctx, name: str, body: str, levels: list[str] | tuple = ()) -> Path:
    """Write ctx.dir/name/name.sp, run ngspice in batch there, and return the folder.

    body holds sources, analyses and a .control block that writes the data the caller reads.
    """
    folder = ctx.dir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    inc = [f".include {ctx.header}", f".include {ctx.netlist}"]
    inc += [f".include {ROOT / 'spice' / (lvl + '.sp')}" for lvl in levels]
    deck = f"* Logara bench deck {name} ({ctx.corner})\n" + "\n".join(inc) + "\n" + body
    if not deck.rstrip().lower().endswith(".end"):
        deck += "\n.end\n"
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with _DECKS, open(log, "w") as fh:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=fh,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    reversals = [float(a) - float(b) for a, b in _REVERSAL.findall(text)]
    text = _REVERSAL.sub("", text)
    bad = [ln for ln in text.splitlines()
           if _ERROR_PATTERNS.match(ln.strip()) and not ln.lower().lstrip().startswith("warning")]
    if reversals and max(reversals) > MAX_REVERSAL:
        bad.append(f"co-simulation time reversal of {max(reversals) * 1e12:.1f} ps")
    (folder / "reversals.txt").write_text("".join(f"{r:.4e}\n" for r in reversals))
    if proc.returncode != 0 or bad:
        raise SimError(f"ngspice run {path} failed (exit {proc.returncode}): "
                       + "; ".join(bad[:5]))
    return folder


def read_wrdata(path: Path | str) -> np.ndarray:
    """Read an ngspice wrdata file (whitespace columns) into a 2-D array; fail on an empty file."""
    path = Path(path)
    if not path.exists():
        raise SimError(f"missing simulation output {path}")
    with open(path) as fh:
        first = fh.readline().split()
    # `set wr_vecnames` puts the vector names on the first line
    skip = 1 if first and not _is_number(first[0]) else 0
    data = np.loadtxt(path, ndmin=2, skiprows=skip)
    if data.size == 0:
        raise SimError(f"empty simulation output {path}")
    return data


def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def log_values(folder: Path, name: str) -> dict[str, float]:
    """Read 'key = value' lines that a deck printed (meas, print, echo) into a dict.

    A measurement ngspice reports as failed is missing from the dict; the caller decides.
    """
    text = (folder / f"{name}.log").read_text(errors="replace")
    out: dict[str, float] = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\b", text, re.MULTILINE):
        try:
            out[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            continue
    return out
