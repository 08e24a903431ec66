"""Settling of the power after a load step or a supply ramp, at the trimmed code."""

import os
import sys

import numpy

from . import rig
from .measure import WATTS_PER_VOLT, WaveformError, peak_power, settling_time, time_above
from .trim import trim

RAMP = 10e-6
STEP_AT = 20e-6


def waveform(session, name, stop):
    """Run the transient and read back time and film power."""
    path = session.folder / f"{name}.dat"
    session.command([f"tran 20n {stop}", "let pw = v(hsense)*i(vheat)", "let pw_vc = v(vctrl)",
                     "set wr_singlescale", "set wr_vecnames", f"wrdata {path.name} pw pw_vc"])
    try:
        table = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path} is garbled: {error}") from None
    if table.shape[1] != 3:
        raise WaveformError(f"{path} has {table.shape[1]} columns, not time, power and control")
    return table[:, 0], table[:, 1], table[-1, 2]


def main(kind):
    conditions = rig.corner_conditions()
    with rig.open_session(kind) as session:
        driver = rig.Driver(session)
        done = trim(driver.trim_measure())
        print(f"trim: code {done.code}, error {done.error_pct:+.3f}%", flush=True)
        if kind == "loadstep":
            driver.set(conditions, done.code, 1.0, step=(200.0, 2000.0, STEP_AT))
            time, power, ctrl = waveform(session, kind, 60e-6)
            start = STEP_AT
        else:
            load = float(sys.argv[2]) if len(sys.argv) > 2 else float(os.environ.get("SIGNOFF_RH", "nan"))
            if not numpy.isfinite(load):
                raise SystemExit("startup needs the heater resistance: SIGNOFF_RH or an argument")
            driver.set(conditions, done.code, 1.0, load)
            session.command([f"alter @vdd[pwl] = [ 0 0 {RAMP} {conditions.vdd} ]"])
            time, power, ctrl = waveform(session, kind, 50e-6)
            # Count from the start of the ramp, so that the ramp itself is part of the settling time
            start = 0.0
    settle = settling_time(time, power, start, WATTS_PER_VOLT * ctrl)
    peak = peak_power(time, power, start)
    high = time_above(time, power, start, 2 * WATTS_PER_VOLT * ctrl)
    print(f"final_mw = {1e3 * power[-1]:.4f}")
    print(f"peak_mw = {1e3 * peak:.4f}")
    print(f"above_2x_us = {1e6 * high:.3f}")
    print(f"settle_us = {1e6 * settle:.3f}")


if __name__ == "__main__":
    if len(sys.argv) < 2 or sys.argv[1] not in ("loadstep", "startup"):
        sys.exit("usage: python3 -m saaflow.settle loadstep|startup [R_H]")
    sys.exit(main(sys.argv[1]))
