"""Running plain ngspice decks for the benches.

A bench is started by signoff with SIGNOFF_HEADER (models, corner, temperature, seed, the .param
vdd) and SIGNOFF_NETLIST (every leaf subcircuit). Each deck written here includes both, then the
levels above the leaves (spice/dco.sp, spice/logara.sp: instances only), then the bench's body.
"""
from __future__ import annotations

import contextlib
import fcntl
import os
import re
import subprocess
import tempfile
import threading
import time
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

# At most one ngspice run a core on the machine, whatever the number of benches signoff runs at
# once: sixteen runs on eight cores took 35 % more CPU each than eight (doc/failures.md).
CORES_VARIABLE = "LOGARA_CORES"
SLOT_POLL = 0.5                 # s between tries for a free core


def machine_cores() -> int:
    """Cores the decks may use at once: LOGARA_CORES, else the cores this process may run on."""
    text = os.environ.get(CORES_VARIABLE, "")
    if text:
        n = int(text)
        if n < 1:
            raise SimError(f"{CORES_VARIABLE} = {text}: at least one core")
        return n
    return len(os.sched_getaffinity(0))


def slot_dir() -> Path:
    return Path(tempfile.gettempdir()) / f"logara-cores-{os.getuid()}"


@contextlib.contextmanager
def core_slot(n: int | None = None, poll: float = SLOT_POLL, folder: Path | None = None):
    """Hold one of n machine-wide slots (a lock file each) for the with-block; yields the
    seconds waited. The kernel frees a slot when its holder exits, however it ends."""
    n = machine_cores() if n is None else n
    folder = slot_dir() if folder is None else folder
    folder.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    while True:
        for i in range(n):
            fh = open(folder / f"slot_{i}", "a")
            try:
                fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                fh.close()
                continue
            try:
                yield time.time() - t0
            finally:
                fcntl.flock(fh, fcntl.LOCK_UN)
                fh.close()
            return
        time.sleep(poll)


def run_deck(ctx: Ctx, name: str, body: str, levels: list[str] | tuple = ()) -> Path:
    """Write ctx.dir/name/name.sp, run ngspice in batch there, and return the folder.

    body holds sources, analyses and a .control block that writes the data the caller reads.
    """
    folder = ctx.dir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    inc = [f".include {ctx.header}", f".include {ctx.netlist}"]
    inc += [f".include {ROOT / 'spice' / (lvl + '.sp')}" for lvl in levels]
    deck = with_end_time(f"* Logara bench deck {name} ({ctx.corner})\n" + "\n".join(inc) + "\n"
                         + body)
    if not deck.rstrip().lower().endswith(".end"):
        deck += "\n.end\n"
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with _DECKS, core_slot() as waited, open(log, "w") as fh:
        t0 = time.time()
        proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=fh,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    _record(name, time.time() - t0, usage.ru_utime + usage.ru_stime, circuit_time(deck, text),
            waited)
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


# ------------------------------------------------------------------ what the decks cost
_STATS: list[tuple[str, float, float, float, float]] = []
_STATS_LOCK = threading.Lock()
_PROGRESS = re.compile(r"Reference value\s*:\s*([-+0-9.eE]+)")
_TRAN = re.compile(r"^\s*\.tran\s+(\S+)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _seconds(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)s?", text.strip().lower())
    if not m:
        raise ValueError(f"not a time: {text}")
    return float(m.group(1)) * _SUFFIX.get(m.group(2), 1.0)


_END_TIME = re.compile(r"^logara_tend\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def with_end_time(deck: str) -> str:
    """A transient deck with a control block prints its last time point as logara_tend."""
    if not _TRAN.search(deck):
        return deck
    lower = deck.lower()
    at = lower.rfind(".endc")
    if at < 0 or lower.rfind(".control") < 0:
        return deck
    return deck[:at] + "let logara_tend = time[length(time) - 1]\nprint logara_tend\n" + deck[at:]


def circuit_time(deck: str, log: str) -> float:
    """Simulated time of a run: the last time point it printed, else the last time ngspice
    reported reaching, else the deck's tstop."""
    ends = [float(x) for x in _END_TIME.findall(log)]
    if ends:
        return sum(ends)
    reached = [float(x) for x in _PROGRESS.findall(log)]
    if reached:
        return max(reached)
    m = _TRAN.search(deck)
    return _seconds(m.group(2)) if m else 0.0


def _record(name: str, wall: float, cpu: float, sim: float, waited: float = 0.0) -> None:
    with _STATS_LOCK:
        _STATS.append((name, wall, cpu, sim, waited))
    print(f"# deck {name}: {cpu:.1f} s ngspice CPU, {sim * 1e9:.2f} ns of circuit time, "
          f"{waited:.1f} s waiting for a core", flush=True)


def deck_cpu(names: list[str]) -> dict[str, float]:
    """ngspice CPU seconds of this process's decks of the given names."""
    with _STATS_LOCK:
        return {row[0]: float(row[2]) for row in _STATS if row[0] in names}


def deck_costs() -> dict[str, float]:
    """Decks run so far in this process: their count, ngspice CPU seconds and circuit time."""
    with _STATS_LOCK:
        rows = list(_STATS)
    return {"decks": float(len(rows)), "ngspice_cpu_s": sum(r[2] for r in rows),
            "circuit_ns": sum(r[3] for r in rows) * 1e9, "core_wait_s": sum(r[4] for r in rows)}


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
