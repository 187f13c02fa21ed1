"""Every kit MOS device in the leaves carries its junction geometry (ad, as, pd, ps)."""
import re
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parents[1] / "spice"
MOS = re.compile(r"^\s*X\S*\s.*\bsky130_fd_pr__[np]fet\w*", re.IGNORECASE)
NEEDED = ("ad", "as", "pd", "ps")


def bare_devices(text: str) -> list[str]:
    """MOS instance lines of a netlist that lack one of ad, as, pd, ps."""
    out = []
    for line in text.splitlines():
        code = line.split("$", 1)[0]
        if MOS.match(code):
            keys = {k.lower() for k in re.findall(r"(\w+)\s*=", code)}
            if not all(k in keys for k in NEEDED):
                out.append(line.strip())
    return out


@pytest.mark.parametrize("path", sorted(SPICE.glob("*.sp")), ids=lambda p: p.name)
def test_leaf_devices_have_junctions(path):
    assert bare_devices(path.read_text()) == []


def test_bare_device_is_found():
    text = ("XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
            "XN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
            "XQ y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 $ pd=2.58 ps=2.58\n")
    assert len(bare_devices(text)) == 2
