"""Node order of the control logic's d_cosim wrapper (rtl/logara_cosim.sv).

The d_cosim instance has one input vector and one output vector:

    a_ctrl [ <DIN nodes> ] [ <DOUT nodes> ] <model>

Node k of each vector is bit k of the wrapper's din / dout (LSB first), named here
<bus>_<i> as the leaves' ports are. The wrapper splits dout into ports of at most 32 bits
(the Icarus shim's limit); the SPICE side does not see that: it is one vector.
"""
from __future__ import annotations

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def _bus(name: str, width: int) -> list[str]:
    return [f"{name}_{i}" for i in range(width)]


DIN: list[str] = (["clk_ref", "rst_n", "late", "reg_we"] + _bus("reg_addr", 4)
                  + _bus("reg_wdata", 16) + ["clk2", "fdiv"])

DOUT: list[str] = (["dco_en", "oe", "mmd_rst"] + _bus("p", 3) + _bus("cdis", 47)
                   + _bus("s1", 8) + _bus("s2", 6) + _bus("f1", 4) + _bus("f2", 32)
                   + _bus("f3", 16) + _bus("dsel1", 9) + _bus("dsel2", 8) + _bus("dcap", 5)
                   + ["locked"] + _bus("state", 4) + ["int_sat"])

# The wrapper's ports, in declaration order, with their widths: the output vector is their
# concatenation. Checked against the Verilog source by tests/test_logic.py.
WRAPPER = "logara_cosim"
WRAPPER_SV = ROOT / "rtl" / "logara_cosim.sv"
OUT_PORTS = [("dout_a", 32), ("dout_b", 32), ("dout_c", 32), ("dout_d", 32), ("dout_e", 19)]

# Register addresses (rtl/regs.sv holds the map and its description). Address 14 reads
# DTC_CODE and writes DTC_OFFSET. With CTRL's read page bit set, some addresses read live
# values (PAGE1).
REG = {"CTRL": 0, "N_INT": 1, "FRAC": 2, "BAND": 3, "F1": 4, "INTEG": 5, "GAIN": 6,
       "KP": 7, "KI": 8, "LOCK_W": 9, "LOCK_R": 10, "K23": 11, "MU": 12, "STATUS": 13,
       "DTC_CODE": 14, "DTC_OFFSET": 14, "GEAR": 15}
PAGE1 = {"BAND_USED": 3, "F1_USED": 4, "INTEG_NOW": 5, "GAIN_NOW": 6, "COUNT": 7,
         "K1": 11, "CAL_CAUSE": 15}

# RTL sources in compile order (the wrapper last).
RTL_FILES = ["arith.sv", "regs.sv", "pi_filter.sv", "dco_map.sv", "frac_acc.sv", "dtc_map.sv", "lms.sv", "gain_scale.sv",
             "lock_det.sv", "band_search.sv", "ref_mon.sv", "seq.sv", "f1_cal.sv",
             "logara_ctrl.sv"]


def rtl_paths(with_wrapper: bool = False) -> list[Path]:
    files = RTL_FILES + (["logara_cosim.sv"] if with_wrapper else [])
    return [ROOT / "rtl" / f for f in files]


def node_list(names: list[str], prefix: str = "") -> str:
    """The bracketed node list of one d_cosim vector, e.g. node_list(DIN, 'c_')."""
    return "[ " + " ".join(prefix + n for n in names) + " ]"


def model_card(name: str, vvp_file: str, delay: float = 10e-12) -> str:
    """A d_cosim model card for the compiled wrapper (iverilog -g2012 -o vvp_file ...).

    delay is d_cosim's output delay (its default is 1 ns: always give it)."""
    return (f'.model {name} d_cosim simulation="ivlng" sim_args=["{vvp_file}"] '
            f"delay={delay:g}")


assert len(DIN) == 26
assert len(DOUT) == sum(w for _, w in OUT_PORTS) == 147
