"""Constant-temperature bench arithmetic against known answers."""

import numpy
import pytest

from saaflow import ct
from saaflow.measure import WaveformError


def test_set_resistor_and_balance_of_the_bench_films():
    assert ct.r_set(100.0) == pytest.approx(10.7e3)
    assert ct.r_set(2000.0) == pytest.approx(214e3)
    assert ct.balance(0.0) == pytest.approx((20.0, 0.4))
    assert ct.balance(1.0) == pytest.approx((20.0, 0.8))


def test_film_resistance_error_from_a_point():
    # 107 ohm carries 1 mA at balance; 0.1% more voltage reads +0.1%
    assert ct.rh_error_pct({"vs": 0.107, "ih": 1e-3}, 100.0) == pytest.approx(0.0, abs=1e-9)
    assert ct.rh_error_pct({"vs": 0.107107, "ih": 1e-3}, 100.0) == pytest.approx(0.1)
    with pytest.raises(WaveformError):
        ct.rh_error_pct({"vs": 0.1, "ih": 0.0}, 100.0)


def test_changes_of_a_point_list():
    levels = ((0, 0), (0.3e-3, 0), (0.3e-3 + 1e-6, 1), (2.3e-3, 1), (2.3e-3 + 1e-6, 0), (1, 0))
    assert ct._changes(levels) == [(0.3e-3, 0), (2.3e-3, 1)]
    assert ct._changes(1.0) == []
    assert ct._changes(((0, 1), (1, 1))) == []


def test_pwl_vector_for_alter():
    assert ct.pwl((0, 0), (1e-5, 3.3), (1, 3.3)) == "[ 0 0 1e-05 3.3 1 3.3 ]"


def test_settling_needs_the_film_at_its_balance_power():
    time = numpy.linspace(0.0, 2e-3, 2001)
    power = 0.8e-3 * (1 - 0.5 * numpy.exp(-time / 100e-6))
    overheat = numpy.full_like(time, 20.0)
    assert ct.settle_from(time, power, overheat, 0.0, 1.0) == pytest.approx(100e-6 * numpy.log(50), rel=0.02)
    # A film held at zero flow's power cannot be settled at full flow's
    with pytest.raises(WaveformError):
        ct.settle_from(time, power / 2, overheat, 0.0, 1.0)


def test_crossing_of_an_integrator_with_a_pole():
    frequency = numpy.logspace(1, 7, 121)
    omega = 2 * numpy.pi * frequency
    loop = 1e5 / (1j * omega) / (1 + 1j * omega / 1e5)
    unity, phase, low = ct.crossing(frequency, loop)
    # |L| = 1 where w^2 (1 + w^2 / 1e10) = 1e10, w = 78.6 krad/s
    assert 2 * numpy.pi * unity == pytest.approx(78.6e3, rel=0.01)
    assert phase == pytest.approx(-90 - numpy.degrees(numpy.arctan(0.786)), abs=0.5)
    assert low == pytest.approx(20 * numpy.log10(1e5 / (2 * numpy.pi * 10)), abs=0.1)


def test_crossing_refuses_a_loop_that_never_reaches_unity():
    frequency = numpy.logspace(1, 7, 61)
    with pytest.raises(WaveformError):
        ct.crossing(frequency, numpy.full(frequency.shape, 0.1 + 0j))
