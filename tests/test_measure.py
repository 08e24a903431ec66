"""Power error and settling time against known answers."""

import math

import numpy
import pytest

from saaflow.measure import WaveformError, peak_power, power_error_pct, settling_time, time_above, worst


def test_power_error_known_answers():
    assert power_error_pct(1.0, 1.0e-3, 1.0) == pytest.approx(0.0)
    assert power_error_pct(1.0, 1.03e-3, 1.0) == pytest.approx(3.0)
    assert power_error_pct(0.1, 0.5e-3, 0.05) == pytest.approx(0.0)
    assert power_error_pct(0.1, 0.48e-3, 0.05) == pytest.approx(-4.0)


@pytest.mark.parametrize("reading", [(None, 1e-3, 1.0), (1.0, math.nan, 1.0), (1.0, 1e-3, 0.0), ("1", 1e-3, 1.0)])
def test_power_error_refuses_garbled_readings(reading):
    with pytest.raises(WaveformError):
        power_error_pct(*reading)


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert worst([1.0, -3.0, 2.0]) == -3.0
    assert worst([-3.0, 2.0, 1.0]) == -3.0
    assert worst([2.0, -1.0]) == 2.0
    assert worst([-1.0, 2.0]) == 2.0
    with pytest.raises(WaveformError):
        worst([])
    with pytest.raises(WaveformError):
        worst([1.0, math.nan])


def exponential(start, tau, final, before, stop=60e-6, points=6001):
    time = numpy.linspace(0, stop, points)
    power = numpy.where(time < start, before, final + (before - final) * numpy.exp(-(time - start) / tau))
    return time, power


def test_settling_of_an_exponential():
    time, power = exponential(20e-6, 2e-6, 1e-3, 0.5e-3)
    # 1% of the final value after a step of half of it: tau ln(50)
    assert settling_time(time, power, 20e-6, 1e-3) == pytest.approx(2e-6 * math.log(50), rel=0.02)


def test_settling_from_above_and_from_below_alike():
    time, rising = exponential(20e-6, 2e-6, 1e-3, 0.5e-3)
    _, falling = exponential(20e-6, 2e-6, 1e-3, 1.5e-3)
    assert settling_time(time, rising, 20e-6, 1e-3) == pytest.approx(settling_time(time, falling, 20e-6, 1e-3), rel=0.02)


def test_ringing_counts_until_it_stays_in_the_band():
    time = numpy.linspace(0, 60e-6, 6001)
    after = numpy.clip(time - 10e-6, 0, None)
    power = 1e-3 * (1 + 0.2 * numpy.exp(-after / 5e-6) * numpy.cos(2 * math.pi * after / 4e-6))
    settle = settling_time(time, power, 10e-6, 1e-3)
    # Envelope 0.2 exp(-t/5us) reaches 1% at 15 us; the last peak outside lies within a period of it
    assert 11e-6 < settle <= 15e-6


def test_a_part_at_the_wrong_power_does_not_settle():
    time, power = exponential(10e-6, 1e-6, 2.2e-3, 0.0)
    with pytest.raises(WaveformError, match="not within 3%"):
        settling_time(time, power, 10e-6, 1e-3)
    with pytest.raises(WaveformError, match="not within 3%"):
        settling_time(time, numpy.zeros_like(time), 10e-6, 1e-3)


def test_still_moving_at_the_end_is_not_settled():
    time, power = exponential(20e-6, 30e-6, 1e-3, 0.5e-3)
    power[-1] = 1e-3
    with pytest.raises(WaveformError, match="still outside"):
        settling_time(time, power, 20e-6, 1e-3)


@pytest.mark.parametrize("case", ["nan", "length", "order", "short", "outside"])
def test_garbled_waveforms_are_refused(case):
    time, power = exponential(20e-6, 2e-6, 1e-3, 0.5e-3)
    start = 20e-6
    if case == "nan":
        power[100] = math.nan
    elif case == "length":
        power = power[:-1]
    elif case == "order":
        time[50], time[51] = time[51], time[50]
    elif case == "short":
        time, power = time[:2], power[:2]
    else:
        start = 70e-6
    with pytest.raises(WaveformError):
        settling_time(time, power, start, 1e-3)


def test_startup_counted_from_the_ramp_start():
    # Nothing during a 10 us ramp, then an exponential rise with tau = 2 us: settled at 10 us + tau ln(100)
    time, power = exponential(10e-6, 2e-6, 1e-3, 0.0)
    from_ramp_start = settling_time(time, power, 0.0, 1e-3)
    assert from_ramp_start == pytest.approx(10e-6 + 2e-6 * math.log(100), rel=0.02)
    assert from_ramp_start - settling_time(time, power, 10e-6, 1e-3) == pytest.approx(10e-6, rel=0.01)


def test_peak_power_after_the_event():
    time, power = exponential(20e-6, 2e-6, 1e-3, 4.3e-3)
    assert peak_power(time, power, 20e-6) == pytest.approx(4.3e-3)
    time, power = exponential(20e-6, 2e-6, 1e-3, 0.5e-3)
    assert peak_power(time, power, 20e-6) == pytest.approx(1e-3, rel=1e-3)


def test_peak_power_takes_the_larger_peak_in_either_order():
    time = numpy.linspace(0, 60e-6, 6001)
    early = numpy.exp(-(((time - 25e-6) / 1e-6) ** 2))
    late = numpy.exp(-(((time - 40e-6) / 1e-6) ** 2))
    assert peak_power(time, 1e-3 + 3e-3 * early + 1e-3 * late, 20e-6) == pytest.approx(4e-3, rel=1e-3)
    assert peak_power(time, 1e-3 + 1e-3 * early + 3e-3 * late, 20e-6) == pytest.approx(4e-3, rel=1e-3)


def test_peak_power_ignores_what_came_before_the_event():
    time, power = exponential(20e-6, 2e-6, 1e-3, 0.5e-3)
    power[time < 20e-6] = 9e-3
    assert peak_power(time, power, 20e-6) == pytest.approx(1e-3, rel=1e-3)


@pytest.mark.parametrize("case", ["nan", "length", "outside", "start"])
def test_peak_power_refuses_garbled_input(case):
    time, power = exponential(20e-6, 2e-6, 1e-3, 4e-3)
    start = 20e-6
    if case == "nan":
        power[3000] = math.nan
    elif case == "length":
        time = time[:-1]
    elif case == "outside":
        start = 70e-6
    else:
        start = None
    with pytest.raises(WaveformError):
        peak_power(time, power, start)


def test_time_above_a_plateau():
    # 4.3 mW from 20 us to 22.5 us, then back to 1 mW
    time = numpy.linspace(0, 60e-6, 6001)
    power = numpy.where((time >= 20e-6) & (time < 22.5e-6), 4.3e-3, 1e-3)
    assert time_above(time, power, 20e-6, 2e-3) == pytest.approx(2.5e-6, abs=0.02e-6)
    assert time_above(time, power, 21e-6, 2e-3) == pytest.approx(1.5e-6, abs=0.02e-6)
    assert time_above(time, power, 20e-6, 5e-3) == 0.0


def test_time_above_interpolates_the_crossings():
    # A triangle from 0 to 4 mW and back over 4 us is above 2 mW for 2 us
    time = numpy.array([0.0, 10e-6, 12e-6, 14e-6, 20e-6])
    power = numpy.array([0.0, 0.0, 4e-3, 0.0, 0.0])
    assert time_above(time, power, 0.0, 2e-3) == pytest.approx(2e-6)


@pytest.mark.parametrize("case", ["nan", "outside", "level"])
def test_time_above_refuses_garbled_input(case):
    time, power = exponential(20e-6, 2e-6, 1e-3, 4e-3)
    start, level = 20e-6, 2e-3
    if case == "nan":
        power[10] = math.nan
    elif case == "outside":
        start = -1e-6
    else:
        level = "2 mW"
    with pytest.raises(WaveformError):
        time_above(time, power, start, level)
