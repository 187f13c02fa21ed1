"""The model run with LMS off: the converter gain stays where it started (row lms_converged);
the rows' figures over the spur runs' starts."""
from __future__ import annotations

from dataclasses import replace

import numpy as np
import pytest

from logara import model
from logara.spice import Ctx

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


@pytest.mark.parametrize("tag", sorted(model.LMS_STARTS))
def test_gain_stays_with_lms_off(tmp_path, tag):
    """From stored codes with the gain 5 % above or below the fit and the LMS bit off: the gain
    stays where it started, so the convergence figure fails its row."""
    f = _fit()
    s = model.settings(f, *model.SPUR_RATIO, cold=False)
    g_fit = float(s.gain)
    s = replace(s, gain=int(round(model.LMS_STARTS[tag] * g_fit)), lms=False)
    res = model.run_model(_ctx(tmp_path), f, s, 400, "lms")
    tr = res["trace"]
    g_end = float(tr["g"][-1])
    out = model.lms_convergence(tr, s.gain, g_fit, g_end, res["t_rel"])
    assert g_end == s.gain
    assert out["lms_removed_pct"] < LMS_CONVERGED_MIN and out["lms_converge_us"] == -1.0


def test_starts_above_and_below_the_fit():
    assert model.LMS_STARTS["high"] > 1.0 > model.LMS_STARTS["low"]


def test_worse_start_takes_each_rows_worse_figure():
    """The lower removed share and the higher spur, each from whichever start gave it."""
    runs = {"high": {"spur_lms_removed_pct": 92.5, "spur_dbc": -48.1},
            "low": {"spur_lms_removed_pct": 96.0, "spur_dbc": -46.5}}
    assert model.worse_start(runs) == {"spur_lms_removed_pct": 92.5, "spur_dbc": -46.5}
    # a start that moved nothing fails the row whatever the other did
    runs["low"]["spur_lms_removed_pct"] = 0.0
    assert model.worse_start(runs)["spur_lms_removed_pct"] == 0.0
    with pytest.raises(ValueError):
        model.worse_start({})
    with pytest.raises(ValueError):
        model.worse_start({"high": {"spur_lms_removed_pct": 90.0, "spur_dbc": float("nan")}})
    with pytest.raises(ValueError):
        model.worse_start({"low": {"spur_dbc": -50.0}})
