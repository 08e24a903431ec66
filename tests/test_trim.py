"""Trim procedure against parts with known errors."""

import math

import pytest

from saaflow.trim import MeasurementError, TrimLaw, TrimResult, trim

LAW = TrimLaw()


def part(error_pct, step=LAW.step):
    """A part that reads error_pct at code 16 and follows a conductance law of its own step."""
    return lambda code: 100.0 * ((1.0 + error_pct / 100.0) / (1.0 + (code - 16) * step) - 1.0)


@pytest.mark.parametrize("error_pct, code", [(8.0, 26), (-12.0, 2), (0.2, 16), (-0.6, 15)])
def test_known_parts_end_within_half_a_step(error_pct, code):
    print(f"part at {error_pct:+}%")
    done = trim(part(error_pct))
    assert done.code == code
    assert abs(done.error_pct) <= LAW.half_step_pct(done.code)


def test_power_falls_as_the_code_rises():
    assert LAW.factor(0) == pytest.approx(1.154, abs=0.001)
    assert LAW.factor(31) == pytest.approx(0.889, abs=0.001)
    assert LAW.code_for(8.0, 16) > 16 > LAW.code_for(-8.0, 16)


def test_a_law_off_by_a_tenth_takes_one_more_step():
    done = trim(part(12.0, step=0.0095))
    assert [code for code, _ in done.history] == [16, 30, 29]
    assert done.code == 29
    assert abs(done.error_pct) <= LAW.half_step_pct(29)


def test_the_better_of_two_codes_is_kept_in_either_order():
    # Second reading worse than the first: keep the first
    readings = {16: 2.0, 18: 0.9, 19: -1.2}
    assert trim(readings.__getitem__).code == 18
    readings = {16: 2.0, 18: 1.2, 19: 0.9}
    assert trim(readings.__getitem__).code == 19


def test_codes_stay_in_range():
    assert trim(part(30.0)).code == 31
    assert trim(part(-30.0)).code == 0


@pytest.mark.parametrize("reading", [None, "0.4", math.nan, math.inf, True, 80.0, -101.0])
def test_a_missing_or_garbled_reading_is_refused(reading):
    with pytest.raises(MeasurementError):
        trim(lambda code: reading)


def test_a_garbled_second_reading_is_refused():
    with pytest.raises(MeasurementError, match="code 26"):
        trim(lambda code: 8.0 if code == 16 else math.nan)


def test_trim_line_names_the_code_and_every_code_tried():
    done = TrimResult(17, 0.144, ((16, 0.981), (17, 0.144)))
    assert done.line() == "trim: code 17, error +0.144% after code 16 +0.981%, code 17 +0.144%"
