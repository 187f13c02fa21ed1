"""The deck runner's own bookkeeping: end time of a run, the machine's core slots."""
import threading
import time

import pytest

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


def test_core_slot_waits_for_a_free_core(tmp_path):
    order = []

    def hold(tag, seconds):
        with spice.core_slot(1, poll=0.01, folder=tmp_path) as waited:
            order.append((tag, waited))
            time.sleep(seconds)

    first = threading.Thread(target=hold, args=("first", 0.3))
    first.start()
    time.sleep(0.05)
    hold("second", 0.0)
    first.join()
    assert [t for t, _ in order] == ["first", "second"]
    assert order[1][1] >= 0.2


def test_core_slot_two_cores_hold_at_once(tmp_path):
    with spice.core_slot(2, poll=0.01, folder=tmp_path) as a:
        with spice.core_slot(2, poll=0.01, folder=tmp_path) as b:
            assert a < 0.05 and b < 0.05


def test_machine_cores_from_variable(monkeypatch):
    monkeypatch.setenv(spice.CORES_VARIABLE, "3")
    assert spice.machine_cores() == 3
    monkeypatch.setenv(spice.CORES_VARIABLE, "0")
    with pytest.raises(spice.SimError):
        spice.machine_cores()
