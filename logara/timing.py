"""Logara logic timing: Yosys synthesis and OpenSTA setup check at the slow Liberty files.

    python3 -m logara.timing            # both slow Liberty files
    python3 -m logara.timing tt_025C_1v80

Prints, for each Liberty file, the cell and flop counts and the worst setup slack of
full-cycle and half-cycle paths, and exits non-zero when a tool is missing, a run fails, or a
report cannot be read.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
LIB_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW = ["ss_100C_1v60", "ss_n40C_1v76"]

# divider clocks: ring at the ss fastest band, 675.5 MHz (blocks bench, 2026-12-23)
CLK2_PERIOD = 2.0 / 0.6755       # ring / 2
FDIV_PERIOD = 8.0 / 0.6755       # ring / 8, N_int 8

SECTIONS = [
    "full:clk_ref:rise-rise", "full:clk_ref:fall-fall", "full:clk2", "full:fdiv",
    "half:clk_ref:fall-rise", "half:clk_ref:rise-fall",
]

_HEAD = re.compile(r"^==== (\S+)$")
_SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
_CELLS = re.compile(r"^\s*(\d+)\s+\S+\s+cells\s*$")
_CELL = re.compile(r"^\s*(\d+)\s+\S+\s+(sky130_fd_sc_hd__\w+)\s*$")
_FLOP = re.compile(r"^sky130_fd_sc_hd__(df|edf|sdf|dl)")


class TimingError(RuntimeError):
    """A tool is missing, a run failed, or its report could not be read."""


@dataclass
class Slack:
    full: float
    half: float
    sections: dict[str, float]


@dataclass
class Counts:
    cells: int
    flops: int


def parse_sta(text: str) -> Slack:
    """Worst setup slack of each section of flow/sta.tcl's report, then full and half."""
    sections: dict[str, list[float]] = {}
    current = None
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        head = _HEAD.match(line)
        if head:
            name = head.group(1)
            if ended:
                raise TimingError(f"line {number}: section after the end")
            if name == "end":
                ended = True
                current = None
                continue
            if name in sections:
                raise TimingError(f"line {number}: section {name} twice")
            sections[name] = []
            current = name
            continue
        if "slack" in line:
            slack = _SLACK.match(line)
            if not slack:
                raise TimingError(f"line {number}: unparsed slack line: {line.strip()}")
            if current is None:
                raise TimingError(f"line {number}: slack outside a section")
            sections[current].append(float(slack.group(1)))
        elif "No paths found" in line:
            raise TimingError(f"line {number}: no paths in section {current}")
        elif re.search(r"\b(Error|error)\b", line):
            raise TimingError(f"line {number}: {line.strip()}")
    if not ended:
        raise TimingError("report has no end marker (the run stopped early)")
    worst = {}
    for name in SECTIONS:
        if name not in sections:
            raise TimingError(f"section {name} missing")
        if not sections[name]:
            raise TimingError(f"section {name} has no slack line")
        worst[name] = min(sections[name])
    extra = set(sections) - set(SECTIONS)
    if extra:
        raise TimingError(f"unknown sections {sorted(extra)}")
    full = min(v for k, v in worst.items() if k.startswith("full:"))
    half = min(v for k, v in worst.items() if k.startswith("half:"))
    return Slack(full=full, half=half, sections=worst)


def parse_stat(text: str) -> Counts:
    """Cell and flop counts of Yosys's `stat -liberty`."""
    cells = None
    flops = 0
    kinds = 0
    for line in text.splitlines():
        total = _CELLS.match(line)
        if total:
            if cells is not None:
                raise TimingError("two cell totals in the statistics")
            cells = int(total.group(1))
            continue
        cell = _CELL.match(line)
        if cell:
            kinds += 1
            if _FLOP.match(cell.group(2)):
                flops += int(cell.group(1))
    if cells is None or kinds == 0:
        raise TimingError("no cell total or no cells in the statistics")
    return Counts(cells=cells, flops=flops)


def _tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise TimingError(f"{name} not found on PATH")
    return path


def run_corner(corner: str, work: Path) -> tuple[Counts, Slack]:
    """Synthesise on one Liberty file and time the netlist on it."""
    lib = LIB_DIR / f"sky130_fd_sc_hd__{corner}.lib"
    if not lib.is_file():
        raise TimingError(f"Liberty file missing: {lib}")
    netlist = work / f"logara_ctrl_{corner}.v"
    env = dict(os.environ, LIBERTY=str(lib), NETLIST=str(netlist), RTL_DIR=str(ROOT / "rtl"),
               SDC=str(FLOW / "logara.sdc"), CLK2_PERIOD=f"{CLK2_PERIOD:.3f}",
               FDIV_PERIOD=f"{FDIV_PERIOD:.3f}")
    synth = subprocess.run([_tool("yosys"), "-q", "-l", str(work / f"yosys_{corner}.log"),
                            "-c", str(FLOW / "synth.tcl")],
                           env=env, capture_output=True, text=True)
    if synth.returncode != 0 or not netlist.is_file():
        raise TimingError(f"yosys failed at {corner}: {synth.stderr.strip()[-2000:]}")
    counts = parse_stat(Path(f"{netlist}.stat").read_text())
    sta = subprocess.run([_tool("sta"), "-no_init", "-no_splash", "-exit",
                          str(FLOW / "sta.tcl")], env=env, capture_output=True, text=True)
    (work / f"sta_{corner}.txt").write_text(sta.stdout + sta.stderr)
    if sta.returncode != 0:
        raise TimingError(f"sta failed at {corner}: {sta.stderr.strip()[-2000:]}")
    return counts, parse_sta(sta.stdout)


def main(argv: list[str]) -> int:
    corners = argv or SLOW
    keep = os.environ.get("LOGARA_TIMING_DIR")
    with tempfile.TemporaryDirectory() as tmp:
        work = Path(keep) if keep else Path(tmp)
        work.mkdir(parents=True, exist_ok=True)
        try:
            results = [(c, *run_corner(c, work)) for c in corners]
        except TimingError as error:
            print(f"timing: {error}", file=sys.stderr)
            return 1
    worst = 0.0
    for corner, counts, slack in results:
        print(f"{corner}: cells = {counts.cells}, flops = {counts.flops}")
        for name, value in slack.sections.items():
            print(f"  {name:24s} {value:9.3f} ns")
        print(f"{corner}.slack_full_ns = {slack.full:.3f}")
        print(f"{corner}.slack_half_ns = {slack.half:.3f}")
        worst = min(worst, slack.full, slack.half)
    if worst < 0:
        print(f"timing: negative setup slack, worst {worst:.3f} ns", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
