"""Reading figures back from ngspice's output."""

import pytest

from saaflow.spice import SimulationError, screened, values

OUTPUT = """ngspice 4 -> print pw_vs pw_ih pw_vc
pw_vs = 3.162278e-01
pw_ih = 3.162000e-03
pw_vc = 1.000000e+00
"""


def test_values_are_read():
    read = values(OUTPUT, ["pw_vs", "pw_ih", "pw_vc"])
    assert read == {"pw_vs": pytest.approx(0.3162278), "pw_ih": pytest.approx(3.162e-3), "pw_vc": 1.0}


def test_a_missing_value_fails():
    with pytest.raises(SimulationError, match="pw_vc"):
        values(OUTPUT.replace("pw_vc", "other"), ["pw_vs", "pw_ih", "pw_vc"])


def test_a_garbled_value_fails():
    with pytest.raises(SimulationError, match="not a number"):
        values(OUTPUT.replace("3.162000e-03", "3.16e-0x3"), ["pw_vs", "pw_ih", "pw_vc"])


PAUSED = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

10: condition met: stop  when time > 0.0004009
doAnalyses: pause requested

simulation interrupted
"""


def test_a_transient_held_at_its_stop_is_no_error():
    assert "condition met" in screened(PAUSED.splitlines(True), ["resume"], "run.log", pause=True)


def test_a_stale_note_at_the_stop_is_no_error():
    text = PAUSED.replace("pause requested", "Too many iterations without convergence")
    screened(text.splitlines(True), ["resume"], "run.log", pause=True)


def test_a_pause_message_without_the_stop_fails():
    with pytest.raises(SimulationError, match="did not reach the stop"):
        screened(["doAnalyses: pause requested\n", "simulation interrupted\n"], ["resume"], "run.log", pause=True)


def test_a_failed_step_at_the_stop_fails():
    text = "doAnalyses: TRAN:  Timestep too small; time = 1e-05, timestep = 6.25e-19\ntran simulation(s) aborted\n"
    with pytest.raises(SimulationError, match="Timestep too small"):
        screened(text.splitlines(True), ["resume"], "run.log", pause=True)


def test_a_pause_outside_a_held_transient_fails():
    with pytest.raises(SimulationError, match="doAnalyses"):
        screened(PAUSED.splitlines(True), ["tran 50n 1m"], "run.log")
