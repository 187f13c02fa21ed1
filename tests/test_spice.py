"""The deck runner's own bookkeeping: end time of a run."""
from logara import spice

DECK = "* t\nV1 a 0 1\n.tran 10p 20n\n.control\nrun\nwrdata x.txt v(a)\n.endc\n.end\n"


def test_end_time_is_printed_before_the_control_block_ends():
    out = spice.with_end_time(DECK)
    assert out.index("print logara_tend") < out.index(".endc")
    assert "let logara_tend = time[length(time) - 1]" in out


def test_decks_without_a_transient_or_control_block_are_left_alone():
    assert spice.with_end_time("* op\nV1 a 0 1\n.op\n.end\n") == "* op\nV1 a 0 1\n.op\n.end\n"
    no_control = "* t\nV1 a 0 1\n.tran 1p 1n\n.end\n"
    assert spice.with_end_time(no_control) == no_control


def test_circuit_time_prefers_the_printed_end():
    log = "Reference value :  1.00e-08\nlogara_tend = 1.234500e-08\n"
    assert spice.circuit_time(DECK, log) == 1.2345e-08
    assert spice.circuit_time(DECK, "Reference value :  1.5e-08\n") == 1.5e-08
    assert spice.circuit_time(DECK, "") == 20e-9
