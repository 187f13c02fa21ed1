"""Route capacitors between the blocks (spice/logara.sp), for benches that load a block alone."""
from __future__ import annotations

import re
from pathlib import Path

LOGARA_SP = Path(__file__).resolve().parents[1] / "spice" / "logara.sp"

# net -> farads, as in spice/logara.sp (tests/test_routes.py holds the two equal)
ROUTE_F = {
    "dco_out": 5e-15,
    "fdiv": 18e-15,
    "clk2": 14e-15,
    "ck": 3e-15,
    "late": 14e-15,
    "ref": 4e-15,
}
_SCALE_FF = {"f": 1.0, "p": 1000.0}


def read_routes(text: str) -> dict[str, float]:
    """Route capacitors `Cr_NAME NET vss VALUE` of a netlist, by net (farads, to 1e-21)."""
    out = {}
    for m in re.finditer(r"^Cr_\w+\s+(\w+)\s+vss\s+([0-9.]+)([fp])\s*$", text, re.MULTILINE):
        out[m.group(1)] = round(float(m.group(2)) * _SCALE_FF[m.group(3)], 6) * 1e-15
    return out


def route(net: str, node: str | None = None) -> str:
    """Deck line of the route capacitor on `net`, placed on `node` (default: the net's name)."""
    return f"Cr_{net} {node or net} 0 {ROUTE_F[net] * 1e15:g}f $ route (spice/logara.sp)\n"
