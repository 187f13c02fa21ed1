"""Tests of the loop bench's helpers (no ngspice), on records the tests build themselves."""
from __future__ import annotations

import numpy as np
import pytest

from logara import loop, loopdeck
from logara.spice import SimError


def test_ref_pwl_phase_step_moves_only_later_edges():
    pts = np.array([float(x) for x in loopdeck.ref_pwl(1.8, 100e-9, 45e-9, -2e-9).split()]).reshape(-1, 2)
    rises = pts[2::4][:, 0]            # after the first point: rise start, rise end, fall start, fall end
    assert rises[0] == pytest.approx(loopdeck.FIRST_REF_RISE + loopdeck.EDGE)
    # edges before 45 ns keep their place, later ones come 2 ns early
    assert rises[1] == pytest.approx(30e-9 + loopdeck.EDGE)
    assert rises[2] == pytest.approx(48e-9 + loopdeck.EDGE)
    assert np.all(np.diff(pts[:, 0]) > 0)          # times keep increasing


def test_source_file_writes_each_register_at_a_falling_edge():
    text, t_start = loopdeck.source_file(loop.Setup())
    lines = [ln.split() for ln in text.strip().splitlines()]
    writes = loopdeck.register_writes(loop.Setup())
    ks = loopdeck.n_setup(loop.Setup())
    assert len(lines) == len(writes) + 3
    falls = [loopdeck.ref_fall(k, ks) for k in range(len(writes) + 2)]
    for (addr, data), ln in zip(writes, lines[2:]):
        t = float(ln[0])
        assert min(abs(t - f) for f in falls) < 1e-15
        bits = [int(b[0]) for b in ln[1:]]
        assert bits[0] == 1 and bits[1] == 1                       # out of reset, write enable
        assert sum(b << i for i, b in enumerate(bits[2:6])) == addr
        assert sum(b << i for i, b in enumerate(bits[6:22])) == data
    # the start command is written last, at a 50 MHz falling edge, and taken by the next rise
    assert float(lines[-2][0]) == pytest.approx(loopdeck.ref_fall(ks, ks))
    assert loopdeck.ref_fall(ks, ks) - loopdeck.ref_rise(ks, ks) == pytest.approx(loop.REF_PERIOD / 2)
    assert t_start == pytest.approx(loopdeck.ref_rise(ks + 1, ks))


def test_dco_code_levels_band_and_thermometers():
    lv = loopdeck.dco_code_levels(13, 3, 5, 16)
    assert [lv[f"cdis_{i}"] for i in (12, 13, 46)] == [0, 1, 1]
    assert lv["s1_5"] == 1 and sum(lv[f"s1_{i}"] for i in range(8)) == 1
    assert lv["s2_1"] == 1 and sum(lv[f"s2_{i}"] for i in range(6)) == 1
    assert sum(lv[f"f1_{i}"] for i in range(4)) == 3 and lv["f1_3"] == 0
    assert sum(lv[f"f2_{i}"] for i in range(32)) == 5
    assert all(lv[f"f3_{i}"] for i in range(16))


def test_dtc_code_levels_tap_and_fine():
    lv = loopdeck.dtc_code_levels(32 * 27 + 19)          # tap 27: row 3, column 3; fine 19
    assert lv["dsel1_3"] == 1 and sum(lv[f"dsel1_{i}"] for i in range(9)) == 1
    assert lv["dsel2_3"] == 1 and sum(lv[f"dsel2_{i}"] for i in range(8)) == 1
    assert sum(lv[f"dcap_{i}"] << i for i in range(5)) == 19


def _square(t, edges_r, width, vdd=1.8, edge=50e-12):
    """Pulses with linear 50 ps edges whose 50 % points fall at edges_r and edges_r + width."""
    edges_r = np.asarray(edges_r)
    k = np.searchsorted(edges_r - edge / 2, t) - 1       # the pulse begun last (none: -1)
    dt = t - edges_r[np.clip(k, 0, None)]
    up = np.clip((dt + edge / 2) / edge, 0, 1)
    down = np.clip((dt - width + edge / 2) / edge, 0, 1)
    return np.where(k >= 0, vdd * (up - down), 0.0)


def test_start_gear_from_the_bound():
    # B = 0.64 ps: 9.375 x 0.64 = 6 ps of drift a cycle; 1.9 ps x 2^3 >= 12 ps
    assert loopdeck.start_gear(0.64e-12) == 3
    assert loopdeck.start_gear(0.05e-12) == 0


def test_choose_word_follows_the_logic_map():
    w = loopdeck.choose_word(loopdeck.T_TARGET - 10e-12, 4e-12, 0.4e-12, 10)
    f2, f3 = divmod(w, 10)
    t = loopdeck.T_TARGET - 10e-12 + (f2 - 16) * 4e-12 + (f3 - 8) * 0.4e-12
    assert abs(t - loopdeck.T_TARGET) <= 0.2e-12
    with pytest.raises(SimError):
        loopdeck.choose_word(loopdeck.T_TARGET - 1e-9, 4e-12, 0.4e-12, 10)


def test_read_record_joins_segments(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("time v(a)\n0 1\n1 2\ntime v(a)\n0 1\n1 2\n2 3\n")
    cols = loopdeck.read_record(path)
    assert list(cols["time"]) == [0, 1, 2] and list(cols["v(a)"]) == [1, 2, 3]
    path.write_text("time v(a)\n0 1\ntime v(b)\n1 2\n")
    with pytest.raises(SimError):
        loopdeck.read_record(path)


def test_ring_fit_from_record():
    t = np.arange(0, 30e-9, 2e-12)
    # the stopped ring sits high, falls at 1.0 ns, then rises every 2.1 ns from 2.05 ns
    ring = np.where(t < 1.0e-9, 1.8, _square(t, 2.05e-9 + 2.1e-9 * np.arange(13), 1.05e-9))
    rst = np.where(t < 4e-9, 1.8, 0.0)
    # the first divider edge 0.3 ns after the ninth ring edge after the release (at 4 ns)
    div_r = 2.05e-9 + 2.1e-9 * np.array([9]) + 0.3e-9
    fit = loopdeck.ring_fit_from_record(t, ring, _square(t, div_r, 2.1e-9), rst, 1.8, 0.2e-9)
    assert fit.period == pytest.approx(2.1e-9, rel=1e-4)
    assert fit.t_first == pytest.approx(1.85e-9, abs=2e-12)
    assert fit.mmd_td == pytest.approx(0.3e-9, abs=2e-12)
    assert fit.mmd_first == 9


TABLE = loop.Table(band=5, f1=2, t_w=loopdeck.T_TARGET, n2_w=16, n3_w=8, d_f2=3.5e-12, d_f3=0.32e-12,
                   oe_low=1.4e-12,
                   t_first=2e-9, mmd_td=0.28e-9, mmd_first=9, dtc_td0=0.44e-9, dtc_lsb=2.4e-12)


def _transistor_record(ring_error=0.0, cycles=15, wrong_count=False, wrong_sign=False,
                       all_inverted=False, drift_ps=0.0, extra_ck=None):
    """A transistor-run record: ring, divider, detector, codes and supplies that obey the
    checks, with the ring's period ring_error off the table's: the timing error alternates
    +-20 ps and carries a 100 ps step at loop.K_STEP that halves each cycle, plus drift_ps a
    cycle; all_inverted flips every decision; extra_ck adds a detector edge 4 ns after that
    cycle's."""
    dt = 5e-12
    t_start = 100e-9
    t_stop = t_start + cycles * loop.REF_PERIOD
    t = np.arange(0, t_stop + 2e-9, dt)
    per = TABLE.t_w + ring_error
    ring_r = t_start + 10e-9 + per * np.arange(int((t_stop - t_start) / per))
    pattern = [9, 10, 9, 9, 10, 9, 10, 9]        # 3 of 8 cycles divide by 10
    counts, idx, i = [], [], 4
    while i < len(ring_r):
        idx.append(i)
        counts.append(pattern[len(counts) % 8])
        i += counts[-1]
    fdiv_r = ring_r[idx] + TABLE.mmd_td
    ck_r = fdiv_r + 1.5e-9
    errs = np.array([20e-12 if k % 2 == 0 else -20e-12 for k in range(len(ck_r))])
    # judged cycle j of ck_r is the run's cycle j + 1 (the first reference edge is the start)
    kk = np.arange(len(ck_r)) + 1
    errs = errs + np.where(kk >= loop.K_STEP, 100e-12 * 0.5 ** (kk - loop.K_STEP), 0.0)
    errs = errs + drift_ps * 1e-12 * kk
    ref_r = ck_r - errs                            # the reference judges each ck edge
    if extra_ck is not None:
        ck_r = np.sort(np.append(ck_r, ck_r[extra_ck] + 4e-9))
    cols = {"time": t}
    cols["v(ref)"] = _square(t, np.concatenate([[t_start], ref_r]), 10e-9)
    cols["v(dco_out)"] = _square(t, ring_r, per / 2)
    cols["v(clk_out)"] = np.where(t > t_start + 1e-9, cols["v(dco_out)"], 0.0)
    cols["v(oe)"] = np.where(t > t_start + 1e-9, 1.8, 0.0)
    cols["v(fdiv)"] = _square(t, fdiv_r, per)
    cols["v(ck)"] = _square(t, ck_r, per)
    allref = np.concatenate([[t_start], ref_r, [np.inf]])
    seg = np.clip(np.searchsorted(allref, t, side="right") - 1, 0, len(allref) - 2)
    # p written at allref[k] gives the count of the cycle from fdiv_k (judged at allref[k + 1])
    p = np.zeros(t.size, dtype=int)
    for k in range(len(counts)):
        p[seg == k] = counts[k] - 8 + (1 if wrong_count and k == 5 else 0)
    for b in range(3):
        cols[f"v(p_{b})"] = 1.8 * ((p >> b) & 1)
    late = np.zeros(t.size)
    for k in range(len(ref_r)):
        sign = errs[k] > 0
        late[seg == k + 1] = 1.8 * (sign != ((wrong_sign and k == 4) or all_inverted))
    cols["v(late)"] = late
    # F3 alternates 9 and 7 around the mid code: after a late edge the period shortens
    n3 = np.full(t.size, 8)
    for k in range(len(ref_r)):
        n3[seg == k + 1] = 7 if errs[k - 1] > 0 else 9 if k >= 1 else 8
    for i in range(32):
        cols[f"v(f2_{i})"] = np.full(t.size, 1.8 if i < 16 else 0.0)
    for i in range(16):
        cols[f"v(f3_{i})"] = 1.8 * (n3 > i)
    for s in loop.SUPPLIES:
        cols[f"i(vdd_{s})"] = np.full(t.size, -1e-3)
    return {"cols": cols, "t_start": t_start, "t_stop": t_stop, "seconds": 1.0, "name": "tr"}


SETTLED = [{"locked": 1.0}] * 3
ACC = {"acc_cycle_noise_ps": 0.1}


def test_transistor_checks_hold_on_a_clean_record():
    out = loop.transistor_figures(_transistor_record(), 1.8, TABLE)
    assert out["count_errors"] == 0 and out["count_checked"] >= 8
    assert out["sign_errors"] == 0 and out["sign_checked"] >= 10
    assert out["fine_wrong"] == 0 and out["fine_checked"] >= 8
    # the record's ring holds its period while F3 moves: the table reads it up to one F3 step off
    assert abs(out["period_err_ps"]) < TABLE.d_f3 * 1e12
    assert out["power_mw"] == pytest.approx(5 * 1.8, rel=1e-3)
    assert out["clk_out_edges_per_ref"] == pytest.approx(9.375, abs=0.2)
    assert loop.decide(SETTLED, out, ACC) == 1.0


def test_a_table_three_ps_off_is_not_locked():
    out = loop.transistor_figures(_transistor_record(ring_error=3e-12), 1.8, TABLE)
    assert out["period_err_ps"] == pytest.approx(3.0, abs=TABLE.d_f3 * 1e12)
    assert loop.decide(SETTLED, out, ACC) == 0.0


def test_a_wrong_count_or_sign_is_not_locked():
    out = loop.transistor_figures(_transistor_record(wrong_count=True), 1.8, TABLE)
    assert out["count_errors"] >= 1 and loop.decide(SETTLED, out, ACC) == 0.0
    out = loop.transistor_figures(_transistor_record(wrong_sign=True), 1.8, TABLE)
    assert out["sign_errors"] == 1 and loop.decide(SETTLED, out, ACC) == 0.0


def test_an_inverted_detector_is_not_locked():
    out = loop.transistor_figures(_transistor_record(all_inverted=True), 1.8, TABLE)
    assert out["sign_errors"] >= 10 and loop.decide(SETTLED, out, ACC) == 0.0


def test_a_drifting_error_is_not_locked():
    """An error that grows 20 ps a cycle neither shrinks after the step nor ends within 50 ps."""
    out = loop.transistor_figures(_transistor_record(drift_ps=20.0), 1.8, TABLE)
    assert out["error_shrinks"] == 0 and out["error_end_max_ps"] > 50
    assert loop.decide(SETTLED, out, ACC) == 0.0


def test_two_detector_edges_in_a_cycle_are_not_locked():
    out = loop.transistor_figures(_transistor_record(extra_ck=6), 1.8, TABLE)
    assert out["ck_cycles_not_one"] >= 1 and loop.decide(SETTLED, out, ACC) == 0.0


def test_the_largest_period_error_and_the_decks_accuracy_decide():
    out = loop.transistor_figures(_transistor_record(), 1.8, TABLE)
    assert out["period_err_max_ps"] < out["b_ps"] and out["error_shrinks"] == 1
    # one cycle's period off by more than B: not locked, whatever the mean
    assert loop.decide(SETTLED, dict(out, period_err_max_ps=1.5 * out["b_ps"]), ACC) == 0.0
    # a deck whose cycle means scatter by B/2 or more cannot judge at B
    assert loop.decide(SETTLED, out, {"acc_cycle_noise_ps": out["b_ps"] / 2}) == 0.0


def test_decide_needs_every_settling_run_and_enough_cycles():
    out = loop.transistor_figures(_transistor_record(), 1.8, TABLE)
    assert loop.decide([{"locked": 1.0}, {"locked": 0.0}, {"locked": 1.0}], out, ACC) == 0.0
    assert loop.decide([], out, ACC) == 0.0
    assert loop.decide(SETTLED, dict(out, sign_checked=2.0), ACC) == 0.0


def _settle_record(cycles=100, lock_at=40, drop_at=None, lose_tick=False, ck_offset=3e-12):
    t_start = 100e-9
    t_stop = t_start + cycles * loop.REF_PERIOD
    t = np.arange(0, t_stop + 1e-9, 20e-12)
    ref_r = loopdeck.FIRST_REF_RISE + loop.REF_PERIOD * np.arange(int(t_stop / loop.REF_PERIOD) + 1)
    ck_r = ref_r[ref_r > t_start + loop.REF_PERIOD] + ck_offset
    tick_edges = ref_r[ref_r < t[-1] - 0.2e-9] + 0.05e-9
    if lose_tick:
        tick_edges = np.delete(tick_edges, 30)
    tick = 1.8 * (np.searchsorted(tick_edges, t) % 2)
    lock = (t > t_start + lock_at * loop.REF_PERIOD) * 1.8
    if drop_at is not None:
        lock[t > t_start + drop_at * loop.REF_PERIOD] = 0.0
    cols = {"time": t, "v(ref)": _square(t, ref_r, 10e-9), "v(locked)": lock,
            "v(ck)": _square(t, ck_r, 2e-9), "v(tick)": tick}
    return {"cols": cols, "t_start": t_start, "t_stop": t_stop, "seconds": 1.0, "name": "settle"}


def test_settle_figures():
    out = loop.settle_figures(_settle_record(), 1.8)
    assert out["locked"] == 1.0 and out["lock_cycle"] == pytest.approx(40, abs=0.1)
    assert out["ref_edges_lost"] == 0
    assert out["tail_error_mean_ps"] == pytest.approx(3.0, abs=0.1)
    assert loop.settle_figures(_settle_record(lock_at=90), 1.8)["locked"] == 0.0   # held 10 < 16
    assert loop.settle_figures(_settle_record(drop_at=95), 1.8)["locked"] == 0.0
    wander = loop.settle_figures(_settle_record(ck_offset=80e-12), 1.8)   # flag held, 80 ps off
    assert wander["tail_error_max_ps"] == pytest.approx(80, abs=0.5) and wander["locked"] == 0.0
    lost = loop.settle_figures(_settle_record(lose_tick=True), 1.8)
    assert lost["ref_edges_lost"] == 1 and lost["locked"] == 0.0



def _model_settle_record(cycles=100, lock_at=40, tail_ps=3.0, spike_at=None, skip_fdiv=None):
    """A model deck's record and trace: the error decays to tail_ps, the flag rises at lock_at."""
    t_start = 100e-9
    t_stop = t_start + cycles * loop.REF_PERIOD
    rises = loopdeck.FIRST_REF_RISE + loop.REF_PERIOD * np.arange(int(t_stop / loop.REF_PERIOD) + 2)
    k = np.arange(len(rises))
    err = tail_ps * 1e-12 * np.where(k % 2, 1, -1) + 150e-12 * np.exp(-k / 8.0)
    if spike_at is not None:
        err[spike_at] = 80e-12
    tp = 2.1333
    t = np.union1d(np.arange(0, rises[-1], 0.1e-9), rises)
    fd = rises - 3e-9
    if skip_fdiv is not None:
        fd = np.delete(fd, skip_fdiv)
    rec = {"time": t, "v(phi)": np.interp(t, rises, err / (tp * 1e-9)), "v(base)": 0 * t,
           "v(cj)": 0 * t, "v(dj)": 0 * t, "v(tp)": 0 * t + tp,
           "v(fdiv)": _square(t, fd, 1e-9)}
    late = np.concatenate([[0.0], (err[:-1] < 0).astype(float)])   # decided at R_k, seen at R_k+1
    trace = {"t": rises, "locked": (rises > t_start + lock_at * loop.REF_PERIOD).astype(float),
             "late": late}
    return {"rec": rec, "trace": trace, "rises": rises[rises < t_stop], "t_start": t_start,
            "t_stop": t_stop, "seconds": 1.0, "name": "settle"}


def test_model_settle_figures():
    out = loop.model_settle_figures(_model_settle_record(), 1.8)
    assert out["locked"] == 1.0 and out["lock_cycle"] == pytest.approx(40, abs=1)
    assert out["slips"] == 0 and out["tail_error_max_ps"] == pytest.approx(3.0, abs=0.01)
    assert loop.model_settle_figures(_model_settle_record(lock_at=90), 1.8)["locked"] == 0.0
    spike = loop.model_settle_figures(_model_settle_record(spike_at=100), 1.8)
    assert spike["tail_error_max_ps"] == pytest.approx(80, abs=0.5) and spike["locked"] == 0.0
    slip = loop.model_settle_figures(_model_settle_record(skip_fdiv=60), 1.8)
    assert slip["slips"] == 1 and slip["locked"] == 0.0

# ---------------------------------------------------------------- agreement with the model
def _ramp(start_ps, slope_ps, k_step=8, n=18, cycle=(10, -10)):
    """A bang-bang step response: a ramp down from start, then a limit cycle (ps -> s)."""
    e = {k: -5e-12 for k in range(5, k_step)}
    v = start_ps
    for k in range(k_step, n):
        if v > cycle[0]:
            e[k] = v * 1e-12
            v -= slope_ps
        else:
            e[k] = cycle[(k - k_step) % 2] * 1e-12
    return e


def test_cycle_means_over_eight_cycles():
    e = _ramp(150, 30, n=30)            # 150, 120, 90, 60, 30, then +-10
    m = loop.cycle_means(e, 8, 29)
    assert sorted(m) == list(range(8, 23))
    assert m[8] == pytest.approx((150 + 120 + 90 + 60 + 30 - 10 + 10 - 10) / 8 * 1e-12)
    assert m[22] == pytest.approx(0.0)
    with pytest.raises(SimError):           # a missing cycle
        loop.cycle_means({k: v for k, v in e.items() if k != 12}, 8, 29)
    with pytest.raises(SimError):           # fewer than eight cycles
        loop.cycle_means(e, 8, 14)


def test_difference_pct_over_the_whole_response():
    a, b = _ramp(150, 30, n=30), _ramp(150, 60, n=30)     # b: twice the slope (Kp doubled)
    # first means: (150+120+90+60+30-10+10-10)/8 against (150+90+30-10+10-10+10-10)/8
    assert loop.difference_pct(a, b, 8, 29, 100e-12) == pytest.approx((440 - 260) / 8)
    assert loop.difference_pct(a, a, 8, 29, 100e-12) == 0.0
    # a limit cycle's phase alone moves an 8-cycle mean by nothing
    c = {k: (-v if k >= 14 else v) for k, v in a.items()}
    assert loop.difference_pct(a, c, 14, 29, 100e-12) == pytest.approx(0.0)
    with pytest.raises(SimError):
        loop.difference_pct(a, {k: v for k, v in b.items() if k != 9}, 8, 29, 100e-12)


def test_open_period_reads_the_start_codes_with_oe_low():
    ref_r = 100e-9 + loop.REF_PERIOD * np.arange(12)
    per = TABLE.t_w + 2e-12
    ring = 100e-9 + 1e-9 + per * np.arange(100)
    n2 = np.full(12, TABLE.n2_w + 1)
    n3 = np.full(12, TABLE.n3_w)
    n3[8:] += 1                                  # the first decision moves F3 after R8
    oe = np.arange(12) >= 9
    out = loop.open_period(ring, ref_r, ref_r[5] + 1e-12, n2, n3, oe, TABLE)
    assert out["open_cycles"] == 3
    assert out["open_period_ps"] == pytest.approx(per * 1e12, abs=1e-6)
    assert out["open_table_ps"] == pytest.approx((TABLE.t_w + TABLE.d_f2) * 1e12)
    n3[6] += 1                                   # one open-loop cycle only
    with pytest.raises(SimError):
        loop.open_period(ring, ref_r, ref_r[5] + 1e-12, n2, n3, oe, TABLE)


def test_the_transistor_step_is_over_five_settle_bands():
    s = loop.tr_setup(loop.Setup(kp=136), TABLE)
    step = s.step_codes * TABLE.dtc_lsb
    assert s.gear == loop.TR_GEAR
    assert step >= 5 * loop.SETTLE_PROP * loop.prop_step(s, TABLE)


def test_prop_step_scales_with_gear():
    t = loop.Table(band=6, f1=1, t_w=2.13e-9, n2_w=23, n3_w=0, d_f2=3.3e-12, d_f3=0.5e-12,
                   oe_low=0.0, t_first=2e-9, mmd_td=0.3e-9, mmd_first=9, dtc_td0=0.45e-9,
                   dtc_lsb=2.4e-12)
    s = loop.Setup(kp=128, gear=4)
    assert loop.prop_step(s, t) == pytest.approx(0.5 * 16 * 0.5e-12 * loop.N_TARGET)
    assert loop.prop_step(loop.Setup(kp=128, gear=5), t) == pytest.approx(2 * loop.prop_step(s, t))


# ---------------------------------------------------------------- the fit's sequenced decks
def test_hold_slots_put_unread_periods_first():
    holds = [loopdeck.Hold(2, 16, 8, read=2), loopdeck.Hold(1, 16, 8, read=1, unread=2)]
    assert loopdeck.hold_slots(holds) == [(0, False), (0, False), (0, False), (0, True), (0, True),
                                      (1, False), (1, False), (1, True)]
    with pytest.raises(ValueError):
        loopdeck.hold_slots([loopdeck.Hold(2, 16, 8, read=-1)])


def test_seq_state_text_drives_codes_monitor_and_done():
    holds = [loopdeck.Hold(1, 3, 2, oe=0, read=1), loopdeck.Hold(4, 32, 16, oe=1, read=1)]
    slots = loopdeck.hold_slots(holds)
    rows = [ln.split() for ln in loopdeck.seq_state_text(holds, slots).splitlines()]
    assert len(rows) == 2 * (len(slots) + 1)
    n = len(loopdeck.SEQ_LINES)
    for row in rows:
        k = int(row[0])
        bits = [int(b[0]) for b in row[1:1 + n + loopdeck.MON_BITS + 1]]
        lv = dict(zip(loopdeck.SEQ_LINES, bits))
        hold = holds[slots[min(k, len(slots) - 1)][0]]
        assert sum(lv[f"f1_{i}"] for i in range(4)) == hold.f1
        assert sum(lv[f"f2_{i}"] for i in range(32)) == hold.f2
        assert sum(lv[f"f3_{i}"] for i in range(16)) == hold.f3 and lv["oe"] == hold.oe
        assert sum(b << i for i, b in enumerate(bits[n:n + loopdeck.MON_BITS])) == k
        assert bits[-1] == int(k == len(slots))                     # done in the last slot only
        assert row[-1] == str(min(k + 1, len(slots))) and row[-2] == "->"


def _seq_record(periods, slot_of_period, dt=1e-12, vdd=1.8):
    """A ring output with the given periods from 1 ns on, and monitor bits that show each
    period's slot from just after its rising edge."""
    rises = 1e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    t = np.arange(0, rises[-1] + 1e-9, dt)
    out = _square(t, rises, 0.5e-9)
    k = np.clip(np.searchsorted(rises + 60e-12, t) - 1, 0, len(slot_of_period) - 1)
    slot = np.asarray(slot_of_period)[k]
    mon = [vdd * ((slot >> b) & 1) for b in range(loopdeck.MON_BITS)]
    return t, out, mon


def test_hold_periods_reads_each_read_slot_once():
    holds = [loopdeck.Hold(2, 16, 8, read=2), loopdeck.Hold(1, 16, 8, read=1)]
    slots = loopdeck.hold_slots(holds)            # periods run under slots 2, 3, 4, 5, 6
    per = [2.10e-9, 2.12e-9, 2.13e-9, 2.20e-9, 2.18e-9]
    t, out, mon = _seq_record(per, [2, 3, 4, 5, 6])
    got = loopdeck.hold_periods(t, out, mon, 1.8, slots, 2)
    assert got[0] == pytest.approx([2.12e-9, 2.13e-9], abs=1e-14)
    assert got[1] == pytest.approx([2.18e-9], abs=1e-14)
    # a slot that lasted two periods (a missed clock) fails
    t, out, mon = _seq_record(per, [2, 3, 3, 5, 6])
    with pytest.raises(SimError):
        loopdeck.hold_periods(t, out, mon, 1.8, slots, 2)


def test_monitor_at_fails_between_levels():
    t = np.array([0.0, 1.0, 2.0])
    assert list(loopdeck.monitor_at(t, [np.array([0, 1.8, 1.8]), np.array([0, 0, 1.8])], [0.0, 1.0, 2.0], 1.8)) == [0, 1, 3]
    with pytest.raises(SimError):
        loopdeck.monitor_at(t, [np.array([0, 1.8, 1.8])], [0.5], 1.8)


def test_tap_delays_sum_both_edges():
    t = np.arange(0, 20e-9, 1e-12)
    fall, rise = np.array([0.0, 50e-12, 110e-12]), np.array([0.0, 60e-12, 130e-12])
    # each tap falls at 1 ns + fall[k] and rises at 5 ns + rise[k]
    taps = [np.interp(t, [0, 0.99e-9 + f, 1.01e-9 + f, 4.99e-9 + r, 5.01e-9 + r, 20e-9],
                      [1.8, 1.8, 0, 0, 1.8, 1.8]) for f, r in zip(fall, rise)]
    got = loopdeck.tap_delays(t, taps, 1.8, 0.2e-9)
    assert got == pytest.approx(fall + rise, abs=2e-15)
    with pytest.raises(SimError):
        loopdeck.tap_delays(t, taps[::-1], 1.8, 0.2e-9)      # not in order


def test_band_periods_from_an_anchor():
    d = np.array([0.0, 100e-12, 220e-12, 330e-12])
    assert loopdeck.band_periods(d, 3, 2.0e-9) == pytest.approx([1.67e-9, 1.77e-9, 1.89e-9, 2.0e-9])
    assert loopdeck.band_periods(d, 1, 1.8e-9)[1] == pytest.approx(1.8e-9)
    with pytest.raises(ValueError):
        loopdeck.band_periods(d, 4, 2e-9)


def test_table_steps_scale_to_the_loops_step():
    # 5 ps periods: oe low 0.02 ps long, F3 4 -> 16 adds 12 x 0.44, F2 -+4 x 3.4 ps
    high = 2.1e-9
    p5 = [high + 0.02e-12, high, high + 12 * 0.44e-12, high - 4 * 3.4e-12, high + 4 * 3.4e-12]
    st = loopdeck.table_steps(p5, 4, 1.01 * high)
    assert st["scale"] == pytest.approx(1.01)
    assert st["d_f2"] == pytest.approx(1.01 * 3.4e-12) and st["d_f3"] == pytest.approx(1.01 * 0.44e-12)
    assert st["oe_low"] == pytest.approx(0.02e-12, abs=1e-18)
    # F3 above mid is stepped down to 0
    p5b = [high, high, high - 12 * 0.44e-12, p5[3], p5[4]]
    assert loopdeck.table_steps(p5b, 12, high)["d_f3"] == pytest.approx(0.44e-12)
    with pytest.raises(SimError):
        loopdeck.table_steps([high, high, high, high + 1e-12, high - 1e-12], 4, high)


def test_f1_choice_and_f2_centre():
    t_f1 = [2.02e-9, 2.08e-9, 2.14e-9, 2.20e-9, 2.26e-9]
    assert loopdeck.choose_f1(t_f1) == 2
    assert loopdeck.f2_center(loopdeck.T_TARGET - 10e-12, 3.4e-12) == 19      # 2.9 units up
    assert loopdeck.f2_center(loopdeck.T_TARGET + 100e-12, 3.4e-12) == loopdeck.F2_SPAN
    with pytest.raises(SimError):
        loopdeck.f2_center(loopdeck.T_TARGET, 0.0)


def test_choose_word_from_the_tables_code():
    # the table's code F2 18, F3 4 reads 2.8 ps short: the word moves up by about 6 F3 LSBs
    w = loopdeck.choose_word(loopdeck.T_TARGET - 2.8e-12, 3.4e-12, 0.44e-12, 8, 18, 4)
    f2, f3 = divmod(w, 8)
    t = loopdeck.T_TARGET - 2.8e-12 + (f2 - 18) * 3.4e-12 + (f3 - 4) * 0.44e-12
    assert abs(t - loopdeck.T_TARGET) <= 0.22e-12 and f2 == 18 + 1


def test_decisions_are_judged_against_the_detectors_offset():
    """The record's detector flips at 0 ps: judged as if it flipped at +30 ps, its late
    decisions at +20 ps read wrong; at its own offset they read right."""
    rec = _transistor_record()
    assert loop.transistor_figures(rec, 1.8, TABLE, offset=0.0)["sign_errors"] == 0
    assert loop.transistor_figures(rec, 1.8, TABLE, offset=30e-12)["sign_errors"] >= 3
