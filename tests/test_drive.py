"""Tests of logara/drive.py on cases the project makes itself (tests/cases/drive_*.txt, made by
tests/cases/drive_make_cases.py), plus small inline cases that must raise."""
from __future__ import annotations

import math

import numpy as np
import pytest

from logara import drive
from logara.spice import SimError

from caseio import CASES, load, make_cases  # noqa: E402


def test_cases_are_what_the_generator_makes(tmp_path):
    make_cases("drive_make_cases.py", tmp_path)
    for name in ("drive_rc_step.txt", "drive_garbled.txt"):
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_rc_step_gives_its_resistances_and_edges():
    meta, d = load("drive_rc_step.txt")
    drv = drive.from_waves(d[:, 0], d[:, 1], d[:, 2], meta["vdd"], meta["c1"], meta["c2"], "tt")
    assert drv.r_high == pytest.approx(meta["r_high"], rel=2e-3)
    assert drv.r_low == pytest.approx(meta["r_low"], rel=2e-3)
    assert drv.edge_rise == pytest.approx(meta["edge_rise"], rel=2e-3)
    assert drv.edge_fall == pytest.approx(meta["edge_fall"], rel=2e-3)
    # an RC step is all resistance: the source needs little ramp of its own, and the driver
    # gives the case's edges back
    assert drv.ramp_rise < 0.2 * drv.edge_rise
    assert drv.ramp_fall < 0.2 * drv.edge_fall
    assert drive.thevenin_edge(drv.ramp_rise, drv.r_high, drv.r_low, meta["c1"]) == \
        pytest.approx(meta["edge_rise"], rel=2e-3)
    assert drive.thevenin_edge(drv.ramp_fall, drv.r_low, drv.r_high, meta["c1"]) == \
        pytest.approx(meta["edge_fall"], rel=2e-3)


def test_one_edge_each_way_on_the_case():
    meta, d = load("drive_rc_step.txt")
    e = drive.one_edge(d[:, 0], d[:, 2], meta["vdd"], "rise")
    assert e == pytest.approx(math.log(9) * meta["r_high"] * meta["c2"], rel=2e-3)
    with pytest.raises(ValueError):
        drive.one_edge(d[:, 0], d[:, 2], meta["vdd"], "up")


def test_thevenin_edge_of_a_step_is_ln9_rc():
    assert drive.thevenin_edge(0.0, 1000.0, 1000.0, 20e-15) == pytest.approx(
        math.log(9) * 20e-12, rel=1e-3)


def test_source_ramp_inverts_the_edge():
    for ramp in (20e-12, 80e-12, 300e-12):
        edge = drive.thevenin_edge(ramp, 3000.0, 1200.0, 20e-15)
        assert drive.source_ramp(edge, 3000.0, 1200.0, 20e-15) == pytest.approx(ramp, rel=1e-3)
    # an edge faster than the resistance allows cannot be made
    with pytest.raises(SimError):
        drive.source_ramp(0.5 * math.log(9) * 60e-12, 3000.0, 1200.0, 20e-15)


def test_resistance_needs_a_growing_edge():
    assert drive.resistance(100e-12, 100e-12 + math.log(9) * 1e3 * 20e-15, 20e-15, 40e-15) \
        == pytest.approx(1e3)
    with pytest.raises(SimError):
        drive.resistance(100e-12, 90e-12, 20e-15, 40e-15)
    with pytest.raises(ValueError):
        drive.resistance(100e-12, 150e-12, 40e-15, 20e-15)


def test_missing_and_garbled_outputs_fail(tmp_path):
    with pytest.raises(SimError):
        drive.read_waves(tmp_path / "nothing.txt")
    with pytest.raises(SimError):
        drive.read_waves(CASES / "drive_garbled.txt")
    (tmp_path / "two.txt").write_text("0 0\n1e-12 0.1\n2e-12 0.2\n")
    with pytest.raises(SimError):
        drive.read_waves(tmp_path / "two.txt")


def test_no_edge_or_two_edges_fail():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(SimError):
        drive.one_edge(t, np.zeros_like(t), 1.8, "rise")
    two = np.where((t > 0.2e-9) & (t < 0.4e-9) | (t > 0.6e-9), 1.8, 0.0)
    with pytest.raises(SimError):
        drive.one_edge(t, two, 1.8, "rise")
    with pytest.raises(SimError):
        drive.one_edge(t, np.full_like(t, np.nan), 1.8, "rise")


def test_driver_deck_text():
    drv = drive.Driver(cell=drive.CELL, corner="tt", vdd=1.8, load_f=20e-15, r_high=3000.0,
                       r_low=1200.0, edge_rise=150e-12, edge_fall=80e-12, ramp_rise=60e-12,
                       ramp_fall=40e-12)
    pwl = drv.pwl([(1e-9, 1), (2e-9, 1), (3e-9, 0)], 0)
    assert pwl == ("PWL(0.000000e+00 0 9.700000e-10 0 1.030000e-09 1.8 2.980000e-09 1.8 "
                   "3.020000e-09 0)")
    text = drv.drive("p_0", pwl)
    assert text.startswith("Vp_0_drv p_0_drv 0 PWL(")
    assert "Bp_0_drv p_0_drv p_0 I = " in text
    assert drive.Driver.from_dict(drv.as_dict()) == drv
    assert "PULSE(0 1.8 " in drv.pulse(5e-9, 20e-9, 10e-9)
    with pytest.raises(ValueError):
        drv.pulse(5e-9, 20e-9, 30e-12)


def test_inverter_pair_has_junction_geometry():
    text = drive.inverter_pair("a", "b", "u", (1.0, 2.0), (3.0, 8.4))
    lines = text.strip().splitlines()
    assert len(lines) == 4
    for ln in lines:
        for key in ("ad=", "as=", "pd=", "ps="):
            assert key in ln
    assert "w=8.4" in lines[2] and "ad=2.436" in lines[2] and "pd=17.38" in lines[2]
