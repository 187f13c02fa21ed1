"""Tests of logara/logic.py (the RTL bench's parser and the d_cosim smoke checker) and of
logara/ctrl_ports.py, on cases in tests/cases/logic_*. No simulator runs here."""
from __future__ import annotations

import re
import sys
from pathlib import Path

import pytest

from logara import ctrl_ports, logic
from logara.logic import LogicError, check_cosim, parse_eprint, parse_output

CASES = Path(__file__).resolve().parent / "cases"


def _text(name: str) -> str:
    return (CASES / name).read_text()


# ------------------------------------------------------------------ bench printout parser
def test_parse_ok_counts_failures():
    cases = parse_output(_text("logic_bench_ok.txt"), "ok")
    assert [c.name for c in cases] == ["pi_step", "dtc_launch", "lock_alternating"]
    assert [c.passed for c in cases] == [True, False, True]
    assert cases[1].detail.startswith("1 check(s) failed")
    assert cases[2].detail == "locked after 32 decisions (W = 32)"


@pytest.mark.parametrize("name, words", [
    ("logic_bench_unparsed.txt", "unparsed line 2"),
    ("logic_bench_no_done.txt", "no DONE"),
    ("logic_bench_count.txt", "DONE says 3"),
    ("logic_bench_twice.txt", "reported twice"),
    ("logic_bench_empty.txt", "no case ran"),
    ("logic_bench_after_done.txt", "after DONE"),
])
def test_parse_rejects(name, words):
    with pytest.raises(LogicError, match=words):
        parse_output(_text(name), name)


def test_parse_empty_text_raises():
    with pytest.raises(LogicError):
        parse_output("", "empty")


def test_failed_command_raises(tmp_path):
    cmd = [sys.executable, "-c", "import sys; print('CASE a PASS x'); sys.exit(3)"]
    with pytest.raises(LogicError, match="exit 3"):
        logic._run(cmd, tmp_path, tmp_path / "x.log")
    assert "exit 3" in (tmp_path / "x.log").read_text()


def test_run_sums_cases(monkeypatch):
    fake = parse_output(_text("logic_bench_ok.txt"), "ok")
    monkeypatch.setattr(logic, "run_benches", lambda benches=None: fake)
    monkeypatch.setattr(logic, "listed_misses", lambda: {})
    assert logic.run() == {"failures": 1.0, "listed_misses": 0.0, "listed_passing": 0.0, "cases": 3.0}


def test_missing_source_raises(tmp_path):
    with pytest.raises(LogicError, match="missing source"):
        logic._compile([tmp_path / "nothing.sv"], tmp_path / "x.vvp", tmp_path)


# ------------------------------------------------------------------ d_cosim port lists
def test_port_lists_match_wrapper():
    src = ctrl_ports.WRAPPER_SV.read_text()
    ins = re.findall(r"input\s+wire\s+\[0:(\d+)\]\s+(\w+)", src)
    outs = re.findall(r"output\s+wire\s+\[0:(\d+)\]\s+(\w+)", src)
    assert [(n, int(w) + 1) for w, n in ins] == [("din", len(ctrl_ports.DIN))]
    assert [(n, int(w) + 1) for w, n in outs] == ctrl_ports.OUT_PORTS
    assert all(w <= 32 for _, w in ctrl_ports.OUT_PORTS)       # the Icarus shim's limit
    # the bit map in the wrapper's flat output word: LSB first, as DOUT lists it
    concat = re.search(r"assign o = \{([^}]*)\};", src).group(1)
    fields = [f.strip() for f in concat.split(",")][::-1]
    widths = {"p": 3, "cdis": 47, "s1": 8, "s2": 6, "f1": 4, "f2": 32, "f3": 16,
              "dsel1": 9, "dsel2": 8, "dcap": 5, "state": 4}
    flat = []
    for f in fields:
        flat += [f"{f}_{i}" for i in range(widths[f])] if f in widths else [f]
    assert flat == ctrl_ports.DOUT


def test_divider_clocks_in_input_vector():
    # clk2 and fdiv come last in the input vector, where the wrapper reads them
    assert ctrl_ports.DIN[24:] == ["clk2", "fdiv"]
    src = ctrl_ports.WRAPPER_SV.read_text()
    assert re.search(r"clk2\s*=\s*din\[24\];", src)
    assert re.search(r"fdiv\s*=\s*din\[25\];", src)


def test_rtl_files_cover_rtl_folder():
    # every module file in rtl/ is compiled, the wrapper last
    on_disk = {p.name for p in (ctrl_ports.ROOT / "rtl").glob("*.sv")}
    assert set(ctrl_ports.RTL_FILES) | {"logara_cosim.sv"} == on_disk
    assert ctrl_ports.rtl_paths(with_wrapper=True)[-1].name == "logara_cosim.sv"


def test_smoke_deck_uses_port_lists():
    deck = _text("logic_cosim.sp")
    assert ctrl_ports.node_list(ctrl_ports.DIN) in deck
    assert ctrl_ports.node_list(ctrl_ports.DOUT) in deck
    assert re.search(r"d_cosim .*delay=", deck)
    assert re.search(r"d_osc .*", deck) and "rise_delay=" in deck and "fall_delay=" in deck


# ------------------------------------------------------------------ eprint table and checks
def test_parse_eprint_sample():
    names, rows = parse_eprint(_text("logic_eprint_sample.txt"))
    assert names[:4] == ["clk_ref", "dco_en", "oe", "mmd_rst"]
    assert len(names) == 43
    assert rows[0][0] == 0.0 and rows[2][0] == pytest.approx(10e-9)
    assert all(len(r) == len(names) for _, r in rows)


def _synthetic(shift_dcap: float = 0.0, carries: tuple = (2, 5, 7)):
    """An eprint table as the smoke run prints it: reset, start, then tracking at 9.375."""
    names = (["clk_ref", "dco_en", "oe", "mmd_rst"] + [f"p_{i}" for i in range(3)]
             + [f"dcap_{i}" for i in range(5)] + [f"dsel2_{i}" for i in range(8)]
             + [f"f3_{i}" for i in range(4)] + [f"state_{i}" for i in range(4)] + ["locked"])
    st = {n: 0 for n in names}
    st["mmd_rst"] = 1
    events = []

    def put(t, **kw):
        events.append((t, dict(kw)))

    d = 10e-12
    for k in range(100):
        tr = 10e-9 + k * 20e-9
        put(tr, clk_ref=1)
        put(tr + 10e-9, clk_ref=0)
        if k == 5:
            put(tr + d, state_1=1)                       # LOAD
        if k == 6:
            put(tr + d, dco_en=1, state_0=1)             # START
        if k == 7:
            put(tr + d, mmd_rst=0, state_0=0, state_1=0, state_2=1)   # TRACK
        if k >= 8:
            p = 2 if (k - 8) % 8 in carries else 1
            put(tr + d, p_0=p & 1, p_1=p >> 1, f3_0=k & 1)
            put(tr + 10e-9 + d + shift_dcap, dcap_0=k & 1, dsel2_0=(k >> 1) & 1)
    rows, t_prev = [], None
    for t, kw in sorted(events, key=lambda e: e[0]):
        st.update(kw)
        row = [f"{st[n]}s" for n in names]
        if t_prev is not None and t == t_prev:
            rows[-1] = (t, row)
        else:
            rows.append((t, row))
        t_prev = t
    return names, rows


def test_check_cosim_synthetic_passes():
    figures = check_cosim(*_synthetic())
    assert figures["cosim_carry_share"] == pytest.approx(0.375)
    assert figures["cosim_cycles"] >= 64


def test_check_cosim_catches_dtc_at_rising_edge():
    with pytest.raises(LogicError, match="falling edge"):
        check_cosim(*_synthetic(shift_dcap=10e-9))


def test_check_cosim_catches_wrong_carries():
    with pytest.raises(LogicError, match="carries"):
        check_cosim(*_synthetic(carries=(2, 5)))


def test_listed_misses_are_counted_apart(tmp_path):
    listed = tmp_path / "listed.txt"
    listed.write_text("# case reason\nslow_case the fine step outgrows the rail zone\n")
    misses = logic.listed_misses(listed)
    assert misses == {"slow_case": "the fine step outgrows the rail zone"}
    res = [logic.CaseResult("a", True, ""), logic.CaseResult("slow_case", False, ""),
           logic.CaseResult("b", False, "")]
    out = logic.tally(res, misses)
    assert out == {"failures": 1.0, "listed_misses": 1.0, "listed_passing": 0.0, "cases": 3.0}
    out = logic.tally([logic.CaseResult("a", True, ""), logic.CaseResult("slow_case", True, "")], misses)
    assert out["failures"] == 0 and out["listed_passing"] == 1
    with pytest.raises(logic.LogicError):
        logic.tally([logic.CaseResult("a", True, "")], misses)
    listed.write_text("no_reason\n")
    with pytest.raises(logic.LogicError):
        logic.listed_misses(listed)
