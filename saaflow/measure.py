"""Power and settling figures of the driver."""

import math
import numbers

import numpy

# P_set = 1 mW/V x V(vctrl)
WATTS_PER_VOLT = 1e-3


class WaveformError(ValueError):
    """A reading or waveform that is missing, garbled or does not allow the figure."""


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise WaveformError(f"{name} is {value!r}, not a finite number")
    return float(value)


def power_error_pct(v_sense, i_heat, v_ctrl):
    """100 (P_film - P_set) / P_set with P_film = V(hsense) I(heat)."""
    v_sense, i_heat, v_ctrl = (_number(value, name) for value, name in ((v_sense, "V(hsense)"), (i_heat, "I(heat)"), (v_ctrl, "V(vctrl)")))
    if v_ctrl <= 0:
        raise WaveformError(f"V(vctrl) is {v_ctrl} V, so no power is set")
    target = WATTS_PER_VOLT * v_ctrl
    return 100.0 * (v_sense * i_heat - target) / target


def worst(errors):
    """The signed error of largest magnitude; the first of equals."""
    errors = [_number(error, "an error") for error in errors]
    if not errors:
        raise WaveformError("no errors to take the worst of")
    return max(errors, key=abs)


def _waveform(time, power):
    time, power = numpy.asarray(time, dtype=float), numpy.asarray(power, dtype=float)
    if time.ndim != 1 or time.shape != power.shape or len(time) < 3:
        raise WaveformError(f"time and power must be two rows of equal length, at least 3, not {time.shape} and {power.shape}")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(power))):
        raise WaveformError("the waveform holds a value that is not a finite number")
    if numpy.any(numpy.diff(time) <= 0):
        raise WaveformError("time does not rise monotonically")
    return time, power


def settling_time(time, power, start, target, band=0.01, accuracy=0.03):
    """Seconds from start until the power stays within band of its final value.

    The final value is the last sample. It must lie within accuracy of target, so that a part that hangs at the
    wrong power, or never starts, fails instead of settling.
    """
    time, power = _waveform(time, power)
    target = _number(target, "the set power")
    if not time[0] <= start < time[-1]:
        raise WaveformError(f"the event at {start:g} s lies outside the run from {time[0]:g} s to {time[-1]:g} s")
    final = power[-1]
    if target <= 0 or abs(final - target) > accuracy * target:
        raise WaveformError(f"the final power {final:.4g} W is not within {100 * accuracy:g}% of the set {target:.4g} W")
    after = time >= start
    outside = numpy.nonzero(after & (numpy.abs(power - final) > band * abs(final)))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last >= len(time) - 2:
        raise WaveformError(f"the power is still outside {100 * band:g}% of its final value at the end of the run")
    # Interpolate the crossing back into the band
    edge = band * abs(final)
    low, high = power[last] - final, power[last + 1] - final
    toward = abs(low) - edge
    fraction = toward / (abs(low) - abs(high)) if abs(low) != abs(high) else 0.0
    crossing = time[last] + min(1.0, max(0.0, fraction)) * (time[last + 1] - time[last])
    return float(crossing - start)


def peak_power(time, power, start):
    """Largest power from start to the end of the run, in the waveform's unit."""
    time, power = _waveform(time, power)
    start = _number(start, "the start")
    if not time[0] <= start < time[-1]:
        raise WaveformError(f"the event at {start:g} s lies outside the run from {time[0]:g} s to {time[-1]:g} s")
    return float(numpy.max(power[time >= start]))


def time_above(time, power, start, level):
    """Seconds after start during which the power lies above level, crossings interpolated."""
    time, power = _waveform(time, power)
    start, level = _number(start, "the start"), _number(level, "the level")
    if not time[0] <= start < time[-1]:
        raise WaveformError(f"the event at {start:g} s lies outside the run from {time[0]:g} s to {time[-1]:g} s")
    # Clip the waveform to start, then sum each interval's share above the level
    inside = time > start
    t = numpy.concatenate(([start], time[inside]))
    p = numpy.concatenate(([numpy.interp(start, time, power)], power[inside]))
    low, high = p[:-1] - level, p[1:] - level
    width = numpy.diff(t)
    both = (low > 0) & (high > 0)
    rising = (low <= 0) & (high > 0)
    falling = (low > 0) & (high <= 0)
    share = numpy.zeros_like(width)
    share[both] = 1.0
    share[rising] = high[rising] / (high[rising] - low[rising])
    share[falling] = low[falling] / (low[falling] - high[falling])
    return float(numpy.sum(share * width))
