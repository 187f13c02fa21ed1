"""Unit tests of the bang-bang detector part's measurements and sweep (logara/part_bbpd.py), on
the cases in tests/cases/bbpd_* (written by tests/cases/bbpd_make_cases.py). No ngspice here."""
from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from logara import drive  # noqa: E402
from logara import part_bbpd as pb  # noqa: E402
from logara.spice import SimError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
DRV = drive.Driver(cell=drive.CELL, corner="tt", vdd=VDD, load_f=20e-15, r_high=3000.0,
                   r_low=1200.0, edge_rise=150e-12, edge_fall=80e-12, ramp_rise=60e-12,
                   ramp_fall=40e-12)


def sweep(name):
    d = np.loadtxt(CASES / name, ndmin=2)
    return d[:, 0], d[:, 1].astype(int)


# ---- flip, band and resolution ----------------------------------------------------------------
def test_flip_clean():
    t, d = sweep("bbpd_sweep_clean.txt")
    offset, band, res = pb.flip_from_sweep(t, d)
    assert offset == pytest.approx(-1.5)
    assert band == 0.0
    assert res == pytest.approx(1.0)


def test_flip_band():
    t, d = sweep("bbpd_sweep_band.txt")
    offset, band, res = pb.flip_from_sweep(t, d)
    assert band == pytest.approx(5.0)
    assert offset == pytest.approx(-0.5)
    assert res == pytest.approx(1.0)


def test_flip_coarse_reports_resolution():
    t, d = sweep("bbpd_sweep_coarse.txt")
    offset, band, res = pb.flip_from_sweep(t, d)
    assert offset == pytest.approx(45.0)
    assert band == 0.0
    assert res == pytest.approx(10.0)


def test_flip_refuses_sweep_without_flip():
    t, _ = sweep("bbpd_sweep_clean.txt")
    with pytest.raises(SimError, match="does not cross"):
        pb.flip_from_sweep(t, np.ones(t.size, dtype=int))
    with pytest.raises(SimError, match="does not cross"):
        pb.flip_from_sweep(t, np.zeros(t.size, dtype=int))
    with pytest.raises(ValueError):
        pb.flip_from_sweep(t, np.ones(t.size - 1, dtype=int))


# ---- decisions beyond the guard ---------------------------------------------------------------
def test_decisions_right_on_clean_and_band():
    for name in ("bbpd_sweep_clean.txt", "bbpd_sweep_band.txt", "bbpd_sweep_coarse.txt"):
        t, d = sweep(name)
        ok, n = pb.decisions_right(t, d)
        if name == "bbpd_sweep_coarse.txt":  # 25, 30 and 40 ps read early
            assert (ok, n) == (0, 3)
        else:
            assert (ok, n) == (1, 0)


def test_decisions_wrong_counted():
    t, d = sweep("bbpd_sweep_wrong.txt")
    assert pb.decisions_right(t, d) == (0, 2)
    offset, band, _ = pb.flip_from_sweep(t, d)
    assert band == pytest.approx(65.0)
    assert offset == pytest.approx(-7.5)


# ---- logic levels of the late output ------------------------------------------------------------
def test_logic_levels_reads_levels():
    d = np.loadtxt(CASES / "bbpd_late_wave.txt", ndmin=2)
    got = pb.logic_levels(d[:, 0], d[:, 1], np.array([5, 10.045, 20, 30.004, 40]) * 1e-9, VDD)
    assert list(got) == [0, 1, 1, 1, 0]  # 10.045 ns: 90 % up; 30.004 ns: 92 % still


def test_logic_levels_refuses_mid_rail_and_outside():
    d = np.loadtxt(CASES / "bbpd_late_wave.txt", ndmin=2)
    with pytest.raises(SimError, match="between logic levels"):
        pb.logic_levels(d[:, 0], d[:, 1], np.array([5, 55]) * 1e-9, VDD)
    with pytest.raises(SimError, match="outside"):
        pb.logic_levels(d[:, 0], d[:, 1], np.array([70e-9]), VDD)


# ---- the sweep and its deck ---------------------------------------------------------------------
def test_sweep_timings_fixed_and_complete():
    a, b = pb.sweep_timings(), pb.sweep_timings()
    assert np.array_equal(a, b)                      # fixed seed
    assert np.unique(a).size == a.size
    assert set(range(-20, 21)) <= set(a.astype(int))  # 1 ps steps across the flip region
    assert a.min() == -3000 and a.max() == 3000
    assert not np.array_equal(a, np.sort(a))          # shuffled


def _ck_crossings(body: str, vdd: float = VDD) -> np.ndarray:
    """Rising 50 % crossings of the ck PWL in a deck body ({vdd} expressions evaluated)."""
    m = re.search(r"Vck ck_src 0 PWL\((.*?)\+ \)", body, re.S)
    assert m, "no ck PWL in the deck"
    toks = []
    for line in m.group(1).splitlines():
        line = line.strip()
        if line.startswith("+"):
            line = line[1:]
        toks += line.split()
    vals = []
    for tok in toks[1::2]:
        e = tok.strip("{}").replace("vdd", str(vdd))
        vals.append(float(eval(e)))  # expressions are vdd or vdd*fraction
    t = np.array([float(x) for x in toks[0::2]])
    v = np.array(vals)
    assert np.all(np.diff(t) > 0), "PWL times must increase"
    up = np.flatnonzero((v[:-1] < vdd / 2) & (v[1:] >= vdd / 2))
    return t[up] + (vdd / 2 - v[up]) * (t[up + 1] - t[up]) / (v[up + 1] - v[up])


def test_deck_places_ck_edges_at_sweep_timings():
    timings = np.array([-7.0, 0.0, 3.0, 250.0])
    body, r, n = pb.build_deck(timings, DRV)
    assert n == 1 + timings.size + len(pb.DOUBLE_EDGES_PS)
    cross = _ck_crossings(body)
    # warm-up edge at R_0, one edge per sweep cycle, two edges in each double-edge cycle
    assert cross.size == 1 + timings.size + 2 * len(pb.DOUBLE_EDGES_PS)
    # the source leads by the DTC stage's delay less the ref driver's
    got = (cross[1:1 + timings.size] - r[1:1 + timings.size]) * 1e12 + pb.CK_LEAD_PS
    assert got == pytest.approx(timings, abs=1e-3)
    dbl = (cross[1 + timings.size:] - np.repeat(r[1 + timings.size:], 2)) * 1e12 + pb.CK_LEAD_PS
    assert dbl == pytest.approx(np.ravel(pb.DOUBLE_EDGES_PS), abs=1e-3)


def test_deck_reference_edge_centred():
    body, r, _ = pb.build_deck(np.array([0.0]), DRV)
    m = re.search(r"Vref_drv ref_drv 0 PULSE\(0 1.8 (\S+) (\S+) (\S+) (\S+) (\S+)\)", body)
    td, tr = float(m.group(1)), float(m.group(2))
    assert td + tr / 2 == pytest.approx(r[0], abs=1e-15)
    assert float(m.group(5)) == pytest.approx(pb.PERIOD_NS * 1e-9)
    # the reference reaches the port through the buffer's resistance, ck through the DTC's
    # output stage
    assert "Bref_drv ref_drv ref I = " in body
    assert re.search(r"^Xo2p ck o_m vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 ", body, re.M)


def test_port_skew_reads_the_fixed_offset_and_refuses_a_spread():
    ref_mid = np.array([5e-9, 25e-9, 45e-9])
    ck_mid = ref_mid + np.array([-3e-12, 0.0, 4e-12])
    ref = ref_mid + 30e-12
    ck = ck_mid + 42e-12
    assert pb.port_skew(ref, ck, ref_mid, ck_mid) == pytest.approx(12.0)
    with pytest.raises(SimError):
        pb.port_skew(ref, ck + np.array([0, 0, 2e-12]), ref_mid, ck_mid)
    with pytest.raises(SimError):
        pb.port_skew(ref[:2], ck, ref_mid, ck_mid)
