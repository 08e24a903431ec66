"""Power-by-load bench: trim at 27 C and 3.3 V, then the grid at the corner."""

import sys

from . import rig
from .measure import worst
from .trim import trim

LOADS = (100.0, 200.0, 500.0, 1000.0, 2000.0)
LEVELS = ((1.0, "1 mW"), (0.05, "50 uW"))


def main():
    conditions = rig.corner_conditions()
    print(f"power: trim at 27 C and 3.3 V, then {conditions.temp:g} C and {conditions.vdd:g} V", flush=True)
    with rig.open_session("power") as session:
        driver = rig.SteppedDriver(session, reuse=True)
        done = trim(driver.trim_measure())
        print(done.line(), flush=True)

        grid = {}
        for ctrl, label in LEVELS:
            for load in LOADS:
                grid[ctrl, load] = driver.error_pct(conditions, done.code, ctrl, load)
        pretrim = driver.error_pct(conditions, driver.law.default, 1.0, 1000.0)
        low = driver.error_pct(conditions, done.code, 0.01, 100.0)
        high_load = driver.error_pct(conditions, done.code, 0.2, 5000.0)
        print(driver.report(), flush=True)

    print(f"Power-by-load table at {rig.corner_name()} ({conditions.temp:g} C, {conditions.vdd:g} V), trim code {done.code}, "
          f"{rig.describe(rig.views())}")
    print("| R_H (ohm) | " + " | ".join(f"error at {label} (%)" for _, label in LEVELS) + " |")
    print("|---" * (len(LEVELS) + 1) + "|")
    for load in LOADS:
        print(f"| {load:g} | " + " | ".join(f"{grid[ctrl, load]:+.3f}" for ctrl, _ in LEVELS) + " |")
    print(f"trim_code = {done.code}")
    print(f"err_1mw_pct = {abs(worst(grid[1.0, load] for load in LOADS)):.4f}")
    print(f"err_50uw_pct = {abs(worst(grid[0.05, load] for load in LOADS)):.4f}")
    print(f"pretrim_err_pct = {abs(pretrim):.4f}")
    print(f"err_10uw_100_pct = {abs(low):.4f}")
    print(f"err_200uw_5k_pct = {abs(high_load):.4f}")


if __name__ == "__main__":
    sys.exit(main())
