"""Logara's RTL bench on Icarus Verilog, and the d_cosim smoke run of its ngspice wrapper.

    python3 -m logara.logic bench     # the RTL bench
    python3 -m logara.logic cosim     # the d_cosim smoke run
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from logara.ctrl_ports import DOUT, rtl_paths
from logara.spice import SimError, core_slot

ROOT = Path(__file__).resolve().parents[1]
TB_DIR = ROOT / "tb"
CASES_DIR = ROOT / "tests" / "cases"
BENCHES = ["tb_units.sv", "tb_top.sv"]      # each compiled with tb_pkg.sv and the RTL
TB_PKG = "tb_pkg.sv"

_CASE = re.compile(r"^CASE (\S+) (PASS|FAIL)(?: (.*))?$")
_INFO = re.compile(r"^INFO(?: .*)?$")
_DONE = re.compile(r"^DONE (\d+)$")


class LogicError(SimError):
    """The RTL bench could not be compiled, run or read."""


@dataclass
class CaseResult:
    name: str
    passed: bool
    detail: str


def parse_output(text: str, source: str = "bench") -> list[CaseResult]:
    """Parse one testbench's printout; raise LogicError on anything unexpected."""
    cases: list[CaseResult] = []
    done: int | None = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if not line:
            continue
        if done is not None:
            raise LogicError(f"{source}: line {number} after DONE: {line!r}")
        m = _CASE.match(line)
        if m:
            name = m.group(1)
            if any(c.name == name for c in cases):
                raise LogicError(f"{source}: case {name} reported twice")
            cases.append(CaseResult(name, m.group(2) == "PASS", m.group(3) or ""))
            continue
        if _INFO.match(line):
            continue
        m = _DONE.match(line)
        if m:
            done = int(m.group(1))
            continue
        raise LogicError(f"{source}: unparsed line {number}: {line!r}")
    if done is None:
        raise LogicError(f"{source}: no DONE line (the bench stopped early)")
    if done != len(cases):
        raise LogicError(f"{source}: DONE says {done} cases, {len(cases)} reported")
    if not cases:
        raise LogicError(f"{source}: no case ran")
    return cases


def _run(cmd: list[str], cwd: Path, log: Path) -> str:
    with core_slot():
        proc = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    log.write_text(f"$ {' '.join(cmd)}\n--- stdout\n{proc.stdout}\n--- stderr\n{proc.stderr}"
                   f"\n--- exit {proc.returncode}\n")
    if proc.returncode != 0:
        raise LogicError(f"{cmd[0]} failed (exit {proc.returncode}); see {log}")
    return proc.stdout


def _compile(sources: list[Path], out: Path, folder: Path, top: str | None = None) -> None:
    for src in sources:
        if not src.is_file():
            raise LogicError(f"missing source {src}")
    cmd = ["iverilog", "-g2012", "-o", str(out)]
    if top:
        cmd += ["-s", top]
    cmd += [str(s) for s in sources]
    _run(cmd, folder, folder / f"{out.stem}.compile.log")


def run_benches(benches: list[str] | None = None) -> list[CaseResult]:
    """Compile and run each testbench; return every case's result.

    A failed compile or run, an unparsed line, a wrong DONE count, a repeated case name or a
    bench with no case raises LogicError: the bench never reports zero failures by default."""
    build = ROOT / "build" / "logic"
    build.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="rtl-", dir=build))
    results: list[CaseResult] = []
    for bench in benches or BENCHES:
        stem = Path(bench).stem
        vvp = folder / f"{stem}.vvp"
        _compile([TB_DIR / TB_PKG] + rtl_paths() + [TB_DIR / bench], vvp, folder, top=stem)
        out = _run(["vvp", "-n", str(vvp)], folder, folder / f"{stem}.run.log")
        cases = parse_output(out, bench)
        for c in cases:
            if any(r.name == c.name for r in results):
                raise LogicError(f"case {c.name} appears in two benches")
        results.extend(cases)
    return results


LISTED_MISSES = ROOT / "tb" / "listed_misses.txt"


def listed_misses(path: Path = LISTED_MISSES) -> dict[str, str]:
    """Cases known to fail, each with its reason (also in signoff/pending): name, then reason."""
    out: dict[str, str] = {}
    if not path.exists():
        return out
    for ln in path.read_text().splitlines():
        if not ln.strip() or ln.startswith("#"):
            continue
        name, _, reason = ln.partition(" ")
        if not reason.strip():
            raise LogicError(f"{path}: case {name} is listed without a reason")
        out[name] = reason.strip()
    return out


def tally(results: list[CaseResult], listed: dict[str, str]) -> dict[str, float]:
    """Failures outside the listed misses, the listed cases still failing and those that pass
    again; a listed name that no bench runs is an error."""
    names = {c.name for c in results}
    unknown = sorted(set(listed) - names)
    if unknown:
        raise LogicError(f"listed misses that no bench runs: {', '.join(unknown)}")
    return {"failures": float(sum(not c.passed and c.name not in listed for c in results)),
            "listed_misses": float(sum(not c.passed and c.name in listed for c in results)),
            "listed_passing": float(sum(c.passed and c.name in listed for c in results)),
            "cases": float(len(results))}


def run() -> dict[str, float]:
    """The `logic` bench: failures and cases of the RTL bench (case lines to stderr)."""
    results = run_benches()
    listed = listed_misses()
    for c in results:
        mark = " (listed miss)" if c.name in listed else ""
        print(f"CASE {c.name} {'PASS' if c.passed else 'FAIL'}{mark} {c.detail}", file=sys.stderr)
    return tally(results, listed)


# ---------------------------------------------------------------------------- d_cosim smoke
T_REF = 20e-9
T_RISE0 = 10e-9          # d_osc with init_phase 0: rising edges at 10 ns + k * 20 ns
T_RESET = 45e-9          # rst_n rises (tests/cases/logic_make_cosim_case.py)


def parse_eprint(text: str) -> tuple[list[str], list[tuple[float, list[str]]]]:
    """Read ngspice's `eprint` table: node names, then rows of time and states."""
    lines = text.splitlines()
    try:
        start = lines.index("Time or Step")
    except ValueError as err:
        raise LogicError("no eprint table in the ngspice output") from err
    names: list[str] = []
    i = start + 1
    while i < len(lines) and lines[i].strip():
        names.append(lines[i].strip())
        i += 1
    rows: list[tuple[float, list[str]]] = []
    for line in lines[i:]:
        parts = line.split()
        if len(parts) != len(names) + 1:
            if rows and not line.strip():
                break
            continue
        try:
            t = float(parts[0])
        except ValueError:
            continue
        rows.append((t, parts[1:]))
    if not names or not rows:
        raise LogicError("empty eprint table")
    return names, rows


def check_cosim(names: list[str], rows: list[tuple[float, list[str]]]) -> dict[str, float]:
    """Check the smoke run's outputs; raise LogicError on the first violation."""
    col = {n: i for i, n in enumerate(names)}
    for need in ("clk_ref", "dco_en", "mmd_rst", "p_0", "p_1", "p_2", "oe", "locked"):
        if need not in col:
            raise LogicError(f"node {need} not printed")

    def bit(row: list[str], n: str) -> int:
        s = row[col[n]][0]
        return 1 if s == "1" else 0 if s == "0" else -1

    def value(row: list[str], prefix: str, width: int) -> int:
        v = 0
        for i in range(width):
            b = bit(row, f"{prefix}_{i}")
            if b < 0:
                return -1
            v |= b << i
        return v

    def changes(prefix: str) -> list[float]:
        # changes after reset is released (the d_cosim outputs start at time 0 + delay)
        cols = [c for n, c in col.items() if re.fullmatch(rf"{prefix}_\d+", n)]
        if not cols:
            raise LogicError(f"no {prefix}_* node printed")
        out = []
        for (t0, r0), (t1, r1) in zip(rows, rows[1:]):
            if t1 > T_RESET and any(r0[c][0] != r1[c][0] for c in cols):
                out.append(t1)
        return out

    def state_at(t: float) -> list[str]:
        last = rows[0][1]
        for tr, r in rows:
            if tr > t:
                break
            last = r
        return last

    # dco_en rises once; the divider starts after it
    en_rise = [t1 for (t0, r0), (t1, r1) in zip(rows, rows[1:])
               if bit(r0, "dco_en") == 0 and bit(r1, "dco_en") == 1]
    rst_fall = [t1 for (t0, r0), (t1, r1) in zip(rows, rows[1:])
                if bit(r0, "mmd_rst") == 1 and bit(r1, "mmd_rst") == 0]
    if len(en_rise) != 1 or len(rst_fall) != 1:
        raise LogicError(f"dco_en rose {len(en_rise)} times, mmd_rst fell {len(rst_fall)} times")
    if not rst_fall[0] > en_rise[0]:
        raise LogicError("the divider started before the ring")

    # edges: p and f3 change only at rising edges, the DTC controls only at falling edges
    def phase(t: float) -> float:
        return (t - T_RISE0) % T_REF

    bad_rise = [t for pre in ("p", "f3") for t in changes(pre) if phase(t) > 0.1e-9]
    bad_fall = [t for pre in ("dcap", "dsel2") for t in changes(pre)
                if abs(phase(t) - T_REF / 2) > 0.1e-9]
    if bad_rise:
        raise LogicError(f"p or f3 changed away from a rising edge at {bad_rise[0]:.4e}")
    if bad_fall:
        raise LogicError(f"a DTC control changed away from a falling edge at {bad_fall[0]:.4e}")

    # the ratio at 9.375 (reset pair): p in {1, 2}, 3 carries in every 8 cycles
    k0 = int((rst_fall[0] - T_RISE0) / T_REF) + 2
    k1 = int((rows[-1][0] - T_RISE0) / T_REF) - 1
    n8 = (k1 - k0) // 8 * 8
    ps = [value(state_at(T_RISE0 + k * T_REF + 5e-9), "p", 3) for k in range(k0, k0 + n8)]
    if n8 < 64 or any(v not in (1, 2) for v in ps):
        raise LogicError(f"p over {n8} tracked cycles not in {{1, 2}}: {sorted(set(ps))}")
    if sum(v == 2 for v in ps) * 8 != 3 * n8:
        raise LogicError(f"{sum(v == 2 for v in ps)} carries in {n8} cycles, want 3/8")

    n_f3 = len(changes("f3"))
    n_dtc = len(changes("dcap"))
    if n_f3 < 10 or n_dtc < 10:
        raise LogicError(f"outputs hardly move: f3 changed {n_f3} times, dcap {n_dtc} times")
    oe_bad = sum(1 for _, r in rows if bit(r, "oe") == 1 and bit(r, "locked") != 1)
    if oe_bad:
        raise LogicError("oe high without lock")
    states = {value(r, "state", 4) for _, r in rows}
    if not {0, 2, 3, 4} <= states:
        raise LogicError(f"sequencer states seen {sorted(states)}, want OFF, LOAD, START, TRACK")
    return {"cosim_cycles": float(n8), "cosim_carry_share": sum(v == 2 for v in ps) / n8,
            "cosim_f3_changes": float(n_f3), "cosim_dtc_changes": float(n_dtc),
            "cosim_t_dco_en_ns": en_rise[0] * 1e9}


def cosim_smoke() -> dict[str, float]:
    """Run the wrapper under d_cosim in ngspice on tests/cases/logic_cosim.sp and check that its
    outputs follow the logic's timing (codes at rising edges, DTC controls at falling edges)."""
    build = ROOT / "build" / "logic"
    build.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="cosim-", dir=build))
    for f in ("logic_cosim.sp", "logic_cosim_stim.txt"):
        shutil.copy(CASES_DIR / f, folder / f)
    deck = (folder / "logic_cosim.sp").read_text()
    if deck.count(" ".join(DOUT)) != 1:
        raise LogicError("the smoke deck's output vector differs from logara/ctrl_ports.py")
    _compile(rtl_paths(with_wrapper=True), folder / "logara_cosim.vvp", folder,
             top="logara_cosim")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    out = _run(["ngspice", "-b", "logic_cosim.sp"], folder, folder / "ngspice.log")
    if re.search(r"^(error|.*\berror\b)", out, re.IGNORECASE | re.MULTILINE):
        raise LogicError(f"ngspice reported an error; see {folder / 'ngspice.log'}")
    names, rows = parse_eprint(out)
    return check_cosim(names, rows)


def main(argv: list[str]) -> int:
    what = argv[0] if argv else "bench"
    try:
        if what == "bench":
            figures = run()
        elif what == "cosim":
            figures = cosim_smoke()
        else:
            print("usage: python3 -m logara.logic {bench|cosim}", file=sys.stderr)
            return 2
    except SimError as err:
        print(f"logic {what} failed: {err}", file=sys.stderr)
        return 1
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
