"""Production trim of R_REF."""

import dataclasses
import math
import numbers


class MeasurementError(ValueError):
    """A power measurement that is missing, not a number, or outside what a working part can read."""


@dataclasses.dataclass(frozen=True)
class TrimLaw:
    """R_REF conductance G(c) = G(16) (1 + (c - 16) step): the power falls as the code rises."""

    step: float = 1 / 120
    default: int = 16
    codes: int = 32

    def factor(self, code):
        """P(code) / P(default)."""
        return 1.0 / (1.0 + (code - self.default) * self.step)

    def clamp(self, code):
        return min(self.codes - 1, max(0, code))

    def code_for(self, error_pct, code):
        """The code that brings a part measured error_pct off at code to its set power."""
        conductance = (1.0 + error_pct / 100.0) * (1.0 + (code - self.default) * self.step)
        return self.clamp(round(self.default + (conductance - 1.0) / self.step))

    def half_step_pct(self, code):
        """Half the power step from code to its neighbour, in percent."""
        return 50.0 * self.step * self.factor(code)


@dataclasses.dataclass(frozen=True)
class TrimResult:
    code: int
    error_pct: float
    history: tuple

    def line(self):
        """The line that a bench prints of its trim: the chosen code and every code tried."""
        tried = ", ".join(f"code {code} {error:+.3f}%" for code, error in self.history)
        return f"trim: code {self.code}, error {self.error_pct:+.3f}% after {tried}"


# Parts beyond this are broken, not mistrimmed
PLAUSIBLE_PCT = 50.0


def checked(value, code):
    """A measured power error in percent, or MeasurementError."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasurementError(f"power error at code {code} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"power error at code {code} is {value}")
    if abs(value) > PLAUSIBLE_PCT:
        raise MeasurementError(f"power error at code {code} is {value:.3g}%, beyond the {PLAUSIBLE_PCT:g}% a working part shows")
    return value


def trim(measure, law=TrimLaw()):
    """Measure at the default code, set the code from the law, measure again, and step once more if still off by half a step.

    measure(code) returns the power error in percent at that code.
    """
    history = [(law.default, checked(measure(law.default), law.default))]
    code = law.code_for(history[0][1], law.default)
    if code != law.default:
        history.append((code, checked(measure(code), code)))
    code, error = history[-1]
    if abs(error) > law.half_step_pct(code):
        # Power too high: raise the code, since the power falls as the code rises
        nudged = law.clamp(code + (1 if error > 0 else -1))
        if nudged != code:
            history.append((nudged, checked(measure(nudged), nudged)))
    code, error = min(history, key=lambda point: abs(point[1]))
    return TrimResult(code, error, tuple(history))
