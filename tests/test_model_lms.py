"""The model run with LMS off: the converter gain stays where it started (row lms_converged);
the start from reset writes only what a user writes, and runs with the logic's reset values."""
from __future__ import annotations

import re
from dataclasses import replace

import numpy as np
import pytest

from logara import loopdeck, model
from logara.spice import ROOT, Ctx

LMS_CONVERGED_MIN = 75.0       # the row lms_converged's bound (signoff/logara.toml), %


def _fit() -> model.Fit:
    """A ring, divider and converter with the figures of a tt fit, in round numbers."""
    bands = list(range(48))
    codes = np.arange(2304)
    return model.Fit(bands=bands, t_bands=[1.32e-9 + 0.142e-9 * b for b in bands], band=6,
                     t_f1=[2.060e-9, 2.116e-9, 2.172e-9, 2.228e-9, 2.284e-9], d_f2=2.72e-12,
                     d_f3=0.389e-12, oe_low=0.02e-12, t_first=2.24e-9, mmd_td=332e-12, mmd_first=9,
                     dtc=0.35e-9 + codes * 2.343e-12, dtc_lsb=2.343e-12, dtc_inl=0.0,
                     pd_offset=7.3e-12)


def _ctx(tmp_path) -> Ctx:
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.8\n")
    netlist.write_text("* the model deck uses no leaf\n")
    return Ctx(header=header, netlist=netlist, dir=tmp_path, corner="tt", vdd=1.8, temp=27.0, seed="")


def test_gain_stays_with_lms_off(tmp_path):
    """From reset with the LMS bit off: the gain stays at its reset value, so the convergence
    figure fails its row."""
    f = _fit()
    s = replace(model.reset_start(*model.SPUR_RATIO), lms=False)
    g_fit = 16 * model.REF_PERIOD / s.n / f.dtc_lsb
    res = model.run_model(_ctx(tmp_path), f, s, 400, "lms")
    tr = res["trace"]
    g_end = float(tr["g"][-1])
    out = model.lms_convergence(tr, s.gain, g_fit, g_end, res["t_rel"])
    assert g_end == model.RESET["gain"]
    assert out["lms_removed_pct"] < LMS_CONVERGED_MIN and out["lms_converge_us"] == -1.0


def test_reset_start_writes_only_what_a_user_writes():
    """The ratio, a commit, then fractional mode with RUN and LMS; the gains keep their reset."""
    writes = model.register_writes(model.reset_start(9, 1024))
    assert [a for a, _ in writes] == [loopdeck.R_NINT, loopdeck.R_FRAC, loopdeck.R_CTRL, loopdeck.R_CTRL]
    assert writes[:2] == [(loopdeck.R_NINT, 9), (loopdeck.R_FRAC, 1024)]
    assert writes[2][1] == loopdeck.MODE_FRAC | loopdeck.CTRL_COMMIT
    assert writes[3][1] == loopdeck.MODE_FRAC | loopdeck.CTRL_RUN | loopdeck.CTRL_LMS
    with pytest.raises(ValueError):
        model.register_writes(replace(model.reset_start(9, 1024), cold=False))


def test_reset_values_are_the_logics():
    """RESET holds the register block's reset values (rtl/regs.sv)."""
    text = (ROOT / "rtl" / "regs.sv").read_text()
    names = {"gain": "gain", "kp": "kp", "ki": "ki", "k23": "k23", "lock_w": "lock_w",
             "lock_r": "lock_r", "mu": "mu"}
    for key, reg in names.items():
        m = re.search(rf"\b{reg} <= \d+'d(\d+);", text)
        assert m, f"no reset of {reg} in rtl/regs.sv"
        assert int(m.group(1)) == model.RESET[key], key
