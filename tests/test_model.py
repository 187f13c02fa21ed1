"""Tests of the model bench: dco.va against its own phase (short decks), the spur, bad inputs."""
from __future__ import annotations

import subprocess
from pathlib import Path

import numpy as np
import pytest

from logara import loop, loopdeck, measure, model
from logara.spice import Ctx, SimError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
T_NS = 2.0                  # the ring's period in both decks


def _ngspice(folder: Path, deck: str, out: str) -> np.ndarray:
    (folder / "t.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    proc = subprocess.run(["ngspice", "-b", "t.sp"], cwd=folder, capture_output=True, text=True)
    bad = [ln for ln in (proc.stdout + proc.stderr).splitlines()
           if "error" in ln.lower() and "warning" not in ln.lower()]
    assert proc.returncode == 0 and not bad, bad
    return np.loadtxt(folder / out, skiprows=1, ndmin=2)


def _model(extra: str = "") -> str:
    return (f"Ndco en rst g2 tp cn cj dj phi base fdiv pre adv ck late clk2 dcom\n"
            f".model dcom dco tfirst=0.3 vdd={VDD} {extra}\n"
            f"Vg2 g2 0 0\nVtp tp 0 {T_NS}\n")


def test_divider_edges_are_the_phase_crossings(tmp_path):
    """fdiv rises where phase - base - count crosses zero, within 0.1 ps (design review R18)."""
    model.compile_dco(tmp_path)
    ratios = [9, 10, 9, 9, 10, 9, 10, 9]
    counts = np.cumsum([5] + ratios)
    t_rel = 10.0                                    # ns; the base holds from here
    # each count moves on half a cycle after its edge (approximately; the check uses the record)
    steps = " ".join(f"{t_rel + (c + 0.5) * T_NS:.4f}n {c} {t_rel + (c + 0.5) * T_NS + 0.01:.4f}n {n}"
                     for c, n in zip(counts[:-1], counts[1:]))
    t_stop = t_rel + (counts[-1] + 2) * T_NS
    deck = (f"* divider edges\nVen en 0 PWL(0 0 1n 0 1.01n 1)\n"
            f"Vrst rst 0 PWL(0 1 {t_rel}n 1 {t_rel + 0.01}n 0)\n"
            f"Vcn cn 0 PWL(0 {counts[0]} {steps})\nVcj cj 0 0\nVdj dj 0 0\n" + _model()
            + f".tran 1n {t_stop}n 0 2n\n.control\npre_osdi dco.osdi\nrun\nset wr_singlescale\n"
            "set wr_vecnames\nwrdata r.txt v(phi) v(base) v(cn) v(fdiv)\n.endc\n.end\n")
    d = _ngspice(tmp_path, deck, "r.txt")
    t, phi, base, cn, fdiv = d.T
    edges = measure.crossings(t, fdiv, VDD / 2, "rise")
    expect = []
    for c in counts:
        # the phase is linear between time points: the time where phi - base reaches c
        u = phi - base - c
        i = np.flatnonzero((u[:-1] < 0) & (u[1:] >= 0))[0]
        expect.append(t[i] - u[i] * (t[i + 1] - t[i]) / (u[i + 1] - u[i]))
    assert len(edges) == len(expect)
    assert np.max(np.abs(edges - np.array(expect))) < 0.1e-12
    # and the period is the one given
    assert np.diff(expect) == pytest.approx(np.array(ratios) * T_NS * 1e-9, abs=0.01e-12)


def test_converter_edges_are_the_phase_crossings(tmp_path):
    """ck rises where phase - base - cj - dj/T crosses zero, within 0.1 ps, the step bounded
    ahead of it as ahead of the divider's edges (design review R33)."""
    model.compile_dco(tmp_path)
    t_rel = 10.0                                    # ns; the base holds from here
    judged = [14, 23, 33, 42, 51]                   # counts of the judged edges
    delays = [0.41, 1.37, 0.88, 2.05, 0.63]         # ns, the converter's delay of each
    # cj and dj move on half a cycle after each judged edge's crossing
    t_ch = [t_rel + (c + dj / T_NS + 0.5) * T_NS for c, dj in zip(judged, delays)]
    cj = f"PWL(0 {judged[0]} " + " ".join(f"{t:.4f}n {a} {t + 0.01:.4f}n {b}" for t, a, b in
                                          zip(t_ch[:-1], judged[:-1], judged[1:])) + ")"
    dj = f"PWL(0 {delays[0]} " + " ".join(f"{t:.4f}n {a} {t + 0.01:.4f}n {b}" for t, a, b in
                                          zip(t_ch[:-1], delays[:-1], delays[1:])) + ")"
    t_stop = t_rel + (judged[-1] + 4) * T_NS
    deck = (f"* converter edges\nVen en 0 PWL(0 0 1n 0 1.01n 1)\n"
            f"Vrst rst 0 PWL(0 1 {t_rel}n 1 {t_rel + 0.01}n 0)\n"
            f"Vcn cn 0 1000\nVcj cj 0 {cj}\nVdj dj 0 {dj}\n" + _model()
            + f".tran 1n {t_stop}n 0 2n\n.control\npre_osdi dco.osdi\nrun\nset wr_singlescale\n"
            "set wr_vecnames\nwrdata r.txt v(phi) v(base) v(cj) v(dj) v(tp) v(ck)\n.endc\n.end\n")
    d = _ngspice(tmp_path, deck, "r.txt")
    t, phi, base, cjv, djv, tp, ck = d.T
    rec = {"time": t, "v(phi)": phi, "v(base)": base, "v(cj)": cjv, "v(dj)": djv, "v(tp)": tp}
    from_phase = model.ck_edges(rec)
    edges = measure.crossings(t, ck, VDD / 2, "rise")
    assert len(edges) == len(judged) == len(from_phase)
    assert np.max(np.abs(edges - from_phase)) < 0.1e-12
    # and each edge is its count of periods plus its delay after the one before
    expect = np.diff([(c * T_NS + dj) * 1e-9 for c, dj in zip(judged, delays)])
    assert np.diff(from_phase) == pytest.approx(expect, abs=0.01e-12)


def test_decision_is_the_sign_at_the_reference_edge(tmp_path):
    """The decision the deck's flop takes is the sign of the phase error at the reference's
    breakpoint, down to 0.05 ps (the model bench's sampling)."""
    model.compile_dco(tmp_path)
    targets = np.array([5, -5, 1, -1, 0.3, -0.3, 0.2, -0.2, 20, -20, 0.12, -0.12]) * 1e-12
    n = len(targets)
    rises = model.ref_rise(np.arange(1, n + 1))
    # phase at R_k with the ring enabled at 1 ns and parked at -tfirst/T before
    phi_r = (rises * 1e9 - 1.0 - 0.3) / T_NS
    cj = np.floor(phi_r) - 1
    dj = (phi_r - cj) * T_NS - targets * 1e9          # e = phi - cj - dj/T = target/T
    changes = rises - 10e-9                          # at the reference's fall, as the logic does

    def pwl(v):
        pts = [f"0 {v[0]:.9f}"]
        for t, a, b in zip(changes[1:], v[:-1], v[1:]):
            pts += [f"{t:.6e} {a:.9f}", f"{t + 10e-12:.6e} {b:.9f}"]
        return " ".join(pts)
    (tmp_path / "samp.txt").write_text(model.sample_clock(rises))
    deck = ("* decisions\nVen en 0 PWL(0 0 1n 0 1.0001n 1)\nVrst rst 0 0\n"
            f"Vcj cj 0 PWL({pwl(cj)})\nVdj dj 0 PWL({pwl(dj)})\nVcn cn 0 1e6\n"
            + _model() + f"Vref ref 0 PWL({model.ref_pwl(rises, VDD)})\n"
            f".model adc_s adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay=1e-12 fall_delay=1e-12\n"
            '.model samp d_source input_file="samp.txt"\n'
            ".model dff d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12\n"
            ".model dac dac_bridge out_low=0 out_high=1 t_rise=10e-12 t_fall=10e-12\n"
            "Asamp [d_samp] samp\nAlate [late] [d_late] adc_s\nAdff d_late d_samp null null d_dec d_decb dff\n"
            "Adac [d_dec] [dec] dac\n"
            f".tran 1n {rises[-1] * 1e9 + 12}n 0 2n\n.control\npre_osdi dco.osdi\nrun\nset wr_singlescale\n"
            "set wr_vecnames\nwrdata r.txt v(phi) v(base) v(cj) v(dj) v(dec)\n.endc\n.end\n")
    d = _ngspice(tmp_path, deck, "r.txt")
    t = d[:, 0]
    at = lambda col, x: np.interp(x, t, d[:, col])
    e = (at(1, rises) - at(2, rises) - at(3, rises) - at(4, rises) / T_NS) * T_NS * 1e-9
    dec = at(5, rises + 5e-9) > 0.5
    assert np.all(np.abs(e) > 0.05e-12)                     # the deck made the errors it meant
    assert np.sign(e).tolist() == np.sign(targets).tolist()
    assert dec.tolist() == (e < 0).tolist()


def test_spur_of_a_known_phase_modulation():
    n = 9 + 1 / 64
    k = np.arange(1024)
    a1, a3 = 1e-3, 2e-4                       # peak phase deviation (cycles) at harmonics 1 and 3
    ph = n * k + 0.37 + a1 * np.sin(2 * np.pi * k / 64) + a3 * np.cos(2 * np.pi * 3 * k / 64 + 0.4)
    worst, h, dbc = model.spur_dbc(ph, n)
    assert h == 1
    assert worst == pytest.approx(20 * np.log10(np.pi * a1), abs=1e-6)     # beta / 2, beta = 2 pi a
    assert dbc[2] == pytest.approx(20 * np.log10(np.pi * a3), abs=1e-6)
    assert np.all(np.delete(dbc, [0, 2]) < -200)


def test_spur_needs_whole_patterns_and_finite_phase():
    ph = 9.015625 * np.arange(1000.0)
    with pytest.raises(ValueError):
        model.spur_dbc(ph, 9.015625)
    ph = 9.015625 * np.arange(1024.0)
    ph[10] = np.nan
    with pytest.raises(ValueError):
        model.spur_dbc(ph, 9.015625)


def test_trace_is_read_and_garbled_trace_fails():
    tr = model.read_trace((CASES / "model_trace_ok.txt").read_text())
    assert len(tr["t"]) == 4 and tr["t"][0] == pytest.approx(10.036e-9)
    assert tr["locked"].tolist() == [0, 0, 1, 1]
    t_lock, held = model.lock_time(tr, 20e-9, 90e-9, hold_min=2)
    assert held and t_lock == pytest.approx(50.036e-9 - 20e-9)
    t_lock, held = model.lock_time(tr, 20e-9, 90e-9, hold_min=3)
    assert not held and t_lock == pytest.approx(70e-9)
    with pytest.raises(SimError):
        model.read_trace((CASES / "model_trace_garbled.txt").read_text())
    with pytest.raises(SimError):
        model.read_trace("no trace here\n")


def test_record_garbled_or_missing_fails(tmp_path):
    rec = model.read_record(CASES / "model_record_ok.txt")
    assert rec["v(phi)"].tolist() == [0.0, 0.5, 1.0]
    with pytest.raises(SimError):
        model.read_record(CASES / "model_record_garbled.txt")
    with pytest.raises(SimError):
        model.read_record(tmp_path / "absent.txt")


def test_lms_drift():
    tr = {"t": np.arange(9) * 20e-9, "g": np.array([100, 100, 100, 102, 101, 101, 101, 101, 101.0])}
    edges = np.array([0, 3, 6, 9]) * 20e-9
    assert model.lms_drift(tr, edges) == pytest.approx(1 / 101)
    with pytest.raises(SimError):
        model.lms_drift(tr, np.array([1e-6, 2e-6]))


def test_band_period_interpolates_and_extrapolates():
    got = model.band_period([0, 12, 24], [1.0, 2.2, 3.4], [0, 6, 24, 30, 47])
    assert got == pytest.approx([1.0, 1.6, 3.4, 4.0, 5.7])


def test_slips_count_windows_without_one_divider_edge():
    rises = model.ref_rise(np.arange(6))
    fdiv = np.concatenate([rises[:2] + 1e-9, [rises[2] + 1e-9, rises[2] + 5e-9], rises[4:] - 2e-9])
    assert model.slips(fdiv, rises, 0.0) == 2          # two edges at R2, none at R3
    assert model.slips(fdiv, rises, rises[4]) == 0


def test_settle_time_is_the_last_excursion():
    rises = np.arange(6.0)
    assert model.settle_time(np.array([100, 60, 10, -70, 20, 5]) * 1e-12, rises) == 4.0
    assert model.settle_time(np.array([10, 20, 5, 0, -3, 1]) * 1e-12, rises) == 0.0
    assert model.settle_time(np.array([10, 20, 5, 0, -3, 80]) * 1e-12, rises) == np.inf


def test_decision_errors_fail_on_a_wrong_decision():
    rises = model.ref_rise(np.arange(4))
    t = np.concatenate([[0.0], rises, [rises[-1] + 1e-9]])
    # phase error at the rises: +2, -3, +1, -1 ps with T = 2 ns (cycles = s / 2 ns)
    err = np.array([0, 2, -3, 1, -1, 0]) * 1e-12
    rec = {"time": t, "v(phi)": err / 2e-9, "v(base)": 0 * t, "v(cj)": 0 * t, "v(dj)": 0 * t,
           "v(tp)": 0 * t + 2.0}
    right = {"t": rises + 0.036e-9, "late": np.array([0, 0, 1, 0.0])}
    assert model.decision_errors(rec, right, rises, 0.0) == (3, 0)
    wrong = {"t": rises + 0.036e-9, "late": np.array([0, 1, 1, 0.0])}
    with pytest.raises(SimError):
        model.decision_errors(rec, wrong, rises, 0.0)


def test_fit_from_table_gives_the_tables_periods():
    t = loop.Table(band=6, f1=1, t_w=2.135e-9, n2_w=23, n3_w=1, d_f2=3.3e-12, d_f3=0.5e-12,
                   oe_low=0.4e-12, t_first=2e-9, mmd_td=0.3e-9, mmd_first=9, dtc_td0=0.45e-9,
                   dtc_lsb=2.4e-12, shift=1e-12)
    f = model.fit_from_table(t)
    for n2, n3, oe in ((23, 1, True), (20, 5, True), (26, 0, False)):
        assert f.period(6, 1, n2, n3, oe) == pytest.approx(float(t.period(n2, n3, oe)), abs=1e-18)
    assert f.dtc[100] == pytest.approx(0.45e-9 + 100 * 2.4e-12)
    assert f.pd_offset == 0.0 and model.fit_from_table(t, 1e-12).pd_offset == 1e-12
    # at the loop deck's own step the enable's shift is the one read there
    t2 = loop.Table(**{**t.__dict__, "oe_low_step": 2.3e-12})
    assert model.fit_from_table(t2, loop_step=True).oe_low == 2.3e-12
    assert model.fit_from_table(t2).oe_low == 0.4e-12


def test_start_from_setup_carries_the_step():
    s = loop.Setup(band=6, f1=1, integ=135, kp=102, ki=6, gear=4, lock_w=2, step_codes=42)
    st = model.start_from_setup(s)
    assert (st.band, st.integ, st.kp, st.gear, st.lock_w, st.step_codes) == (6, 135, 102, 4, 2, 42)
    text, _, t_start = model.stimulus(st)
    after = [ln for ln in text.splitlines() if float(ln.split()[0]) > t_start]
    step = [ln for ln in after if ln.split()[2] == "1s"]
    assert len(step) == 1 and after[-1].split()[2] == "0s"     # one write, then the port idle
    bits = [int(b[0]) for b in step[0].split()[1:]]
    assert sum(b << i for i, b in enumerate(bits[2:6])) == loopdeck.R_DTC_OFFSET
    assert sum(b << i for i, b in enumerate(bits[6:22])) == 42
    assert float(step[0].split()[0]) == pytest.approx(model.ref_fall(len(model.register_writes(st)) + loop.STEP_CYCLE))


def test_all_bands_from_the_cells_and_band_47_as_run():
    d = np.arange(48) * 100e-12
    p = model.all_bands(d, 6, 2.1e-9, 6.9e-9)
    assert p[6] == pytest.approx(2.1e-9) and p[10] == pytest.approx(2.5e-9)
    assert p[0] == pytest.approx(1.5e-9) and p[47] == pytest.approx(6.9e-9)


def test_fit_decks_hold_their_codes():
    mid = model.mid_holds()
    assert (mid[0].f1, mid[0].f2, mid[0].f3, mid[0].oe) == (*model.MID, 1)
    assert [(h.f1, h.f2) for h in mid[1:]] == [(2, 12), (2, 20), (4, 16), (0, 16)]
    fine = model.fine_holds()
    assert [h.oe for h in fine] == [0, 1, 1] and fine[2].f3 == model.F3_END
    assert fine[0].unread == 0 and all(h.read >= 1 for h in fine)


def test_spur_run_sized_in_windows():
    """The spur run holds whole windows beyond the analysed ones, and the long run is longer."""
    for cycles in (model.SPUR_CYCLES, model.SPUR_CYCLES_LONG):
        assert cycles % model.SPUR_WINDOW == 0
    assert model.SPUR_WINDOWS * model.SPUR_WINDOW < model.SPUR_CYCLES < model.SPUR_CYCLES_LONG


def test_deck_bridges_every_output_bit_once():
    """One dac bridge a bit, from q_i to a_i, for every bit the oscillator reads."""
    f = model.fit_from_table(loop.Table(band=6, f1=1, t_w=2.135e-9, n2_w=23, n3_w=1, d_f2=3.3e-12,
                                        d_f3=0.5e-12, oe_low=0.4e-12, t_first=2e-9, mmd_td=0.3e-9,
                                        mmd_first=9, dtc_td0=0.45e-9, dtc_lsb=2.4e-12, shift=1e-12))
    ctx = Ctx(header=Path("h"), netlist=Path("n"), dir=Path("."), corner="tt", vdd=VDD, temp=27.0, seed="")
    body, _ = model.deck(ctx, f, model.Start(n_int=9, frac=1024, cold=True), 10)
    dacs = [ln.split() for ln in body.splitlines() if ln.startswith("Adac")]
    assert [d[1:] for d in dacs] == [[f"[q_{i}]", f"[a_{i}]", "dac_n"] for i in range(model.N_OUT)]


def _spur_res(cycles, gain):
    """A locked run whose phase carries 0.01 rad at the second harmonic of fref/64."""
    n = 9 + 1 / 64
    k = np.arange(cycles + 1)
    rises = model.ref_rise(k)
    phi = n * k + 0.01 * np.sin(2 * np.pi * 2 * k / 64) / (2 * np.pi)
    rec = {"time": rises, "v(phi)": phi}
    trace = {"t": rises, "g": gain(k).astype(float), "locked": np.ones(k.size)}
    return {"rec": rec, "trace": trace, "rises": rises, "t_start": rises[0]}, n


def test_spur_windows_worst_harmonic_once_the_gain_settled():
    res, n = _spur_res(4096, lambda k: 16000 + 0 * k)
    out = model.spur_windows(res, n)
    assert out["spur_dbc"] == pytest.approx(20 * np.log10(0.005), abs=0.01) and out["spur_harmonic"] == 2
    assert out["spur_lms_drift_pct"] == 0.0
    assert out["spur_resolution_khz"] == pytest.approx(50e3 / model.SPUR_WINDOW)
    # a gain still moving 1 LSB every 20 cycles: 0.24 % over the windows
    moving, n = _spur_res(4096, lambda k: 16000 + k // 20)
    with pytest.raises(model.LmsMoving):
        model.spur_windows(moving, n)
    short, n = _spur_res(model.SPUR_WINDOWS * model.SPUR_WINDOW - 1, lambda k: 16000 + 0 * k)
    with pytest.raises(SimError):
        model.spur_windows(short, n)


def test_lms_convergence_from_its_start():
    """A gain that starts 5 % above the fit and decays onto it: most of the offset removed, the
    time it came within a fifth of it; a frozen gain removes nothing and never converges."""
    t = np.arange(2000) * 20e-9
    g_fit = 15000.0
    g = g_fit * (1 + 0.05 * np.exp(-t / 4e-6))
    out = model.lms_convergence({"t": t, "g": g}, g[0], g_fit, g[-1], 0.0)
    assert out["lms_removed_pct"] == pytest.approx(100.0, abs=0.01)
    assert out["lms_gain_err_pct"] == pytest.approx(0.0, abs=0.01)
    # within 0.2 of the start's offset from the end: exp(-t/4 us) <= 0.2
    assert out["lms_converge_us"] == pytest.approx(4 * np.log(5), abs=0.03)
    frozen = np.full(t.size, 1.05 * g_fit)
    out = model.lms_convergence({"t": t, "g": frozen}, frozen[0], g_fit, frozen[-1], 0.0)
    assert out["lms_removed_pct"] == pytest.approx(0.0, abs=1e-9)
    assert out["lms_converge_us"] == -1.0
    with pytest.raises(SimError):
        model.lms_convergence({"t": t, "g": frozen}, g_fit, g_fit, g_fit, 0.0)


def test_lms_bit_follows_the_start():
    writes = model.register_writes(model.Start(n_int=9, frac=1024, cold=True))
    ctrl = [d for a, d in writes if a == loopdeck.R_CTRL][-1]
    assert ctrl & loopdeck.CTRL_LMS
    writes = model.register_writes(model.Start(n_int=9, frac=1024, cold=True, lms=False))
    ctrl = [d for a, d in writes if a == loopdeck.R_CTRL][-1]
    assert not ctrl & loopdeck.CTRL_LMS and ctrl & loopdeck.CTRL_RUN


def test_oe_error_reads_only_cycles_with_oe_high():
    rises = np.arange(1.0, 6.0)
    trace = {"t": np.arange(0.5, 6.0), "oe": np.array([0, 0, 1, 1, 0, 1.0])}
    errors = np.array([90, -80, 30, -45, 70]) * 1e-12        # oe before each rise: 0, 0, 1, 1, 0
    assert model.oe_error(trace, errors, rises) == pytest.approx(45e-12)
    assert model.oe_error({"t": trace["t"], "oe": 0 * trace["oe"]}, errors, rises) == 0.0


def test_retime_clock_rises_between_the_reference_edges():
    rises = model.ref_rise(np.arange(3))
    lines = model.retime_clock(rises).split()
    ups = [float(t) for t, v in zip(lines[::2], lines[1::2]) if v == "1s"]
    downs = [float(t) for t, v in zip(lines[::2], lines[1::2]) if v == "0s"][1:]
    assert ups == pytest.approx(list(rises + model.RETIME))
    assert all(u < d < r + model.REF_PERIOD for u, d, r in zip(ups, downs, rises))
