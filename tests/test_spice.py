"""Reading figures back from ngspice's output."""

import pytest

from saaflow.spice import SimulationError, values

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
