"""The RTL's synthesis form (prefix adds, the compare bank, with SYNTHESIS defined) against its
simulation form (plain sums, division): the unit bench tb_units gives the same case results
and details in both. Needs Icarus Verilog."""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

import pytest

from logara import ctrl_ports
from logara.logic import parse_output

ROOT = Path(__file__).resolve().parents[1]


def _units(tmp: Path, defines: list[str]) -> list[tuple[str, bool, str]]:
    vvp = tmp / ("units_" + "_".join(defines or ["sim"]) + ".vvp")
    srcs = [ROOT / "tb" / "tb_pkg.sv"] + ctrl_ports.rtl_paths() + [ROOT / "tb" / "tb_units.sv"]
    cmd = ["iverilog", "-g2012", *[f"-D{d}" for d in defines], "-o", str(vvp), "-s", "tb_units"]
    subprocess.run(cmd + [str(s) for s in srcs], check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True,
                         text=True).stdout
    return [(c.name, c.passed, c.detail) for c in parse_output(out, vvp.name)]


def test_synthesis_form_matches_simulation_form(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    sim = _units(tmp_path, [])
    syn = _units(tmp_path, ["SYNTHESIS"])
    assert len(sim) >= 20
    assert syn == sim
