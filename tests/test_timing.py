"""Tests of logara/timing.py's report readers, on a recorded OpenSTA excerpt and Yosys
statistics (tests/cases/timing_*, ss_100C_1v60 at f98102a). No tool runs here."""
from __future__ import annotations

from pathlib import Path

import pytest

from logara.timing import TimingError, parse_sta, parse_stat

CASES = Path(__file__).resolve().parent / "cases"
STA = (CASES / "timing_sta_ss.txt").read_text()
STAT = (CASES / "timing_stat_ss.txt").read_text()


def test_sta_worst_of_each_kind():
    slack = parse_sta(STA)
    assert slack.full == pytest.approx(-41.873)
    assert slack.half == pytest.approx(1.293)
    assert slack.sections["full:clk2"] == pytest.approx(-0.030)
    assert slack.sections["half:clk_ref:rise-fall"] == pytest.approx(8.326)
    assert slack.sections["full:clk_ref:fall-fall"] == pytest.approx(18.063)


@pytest.mark.parametrize("edit, words", [
    (lambda t: t.replace("==== full:fdiv\n", ""), "two|twice|missing"),
    (lambda t: t.replace("==== end\n", ""), "no end marker"),
    (lambda t: t.replace("6.171   slack (MET)", "6.171   slack (?)"), "unparsed slack"),
    (lambda t: t.replace("==== half:clk_ref:fall-rise\n",
                         "==== half:clk_ref:fall-rise\nNo paths found.\n"), "no paths"),
    (lambda t: t.replace("==== full:clk2\n", "==== full:clk9\n"), "missing"),
    (lambda t: t + "==== full:clk2\n", "after the end"),
    (lambda t: "Error: cannot read netlist\n" + t, "Error"),
])
def test_sta_rejects(edit, words):
    with pytest.raises(TimingError, match=words):
        parse_sta(edit(STA))


def test_stat_counts():
    counts = parse_stat(STAT)
    assert (counts.cells, counts.flops) == (6749, 751)


def test_stat_rejects_missing_total():
    with pytest.raises(TimingError, match="no cell total"):
        parse_stat(STAT.replace("cells", "cels"))
