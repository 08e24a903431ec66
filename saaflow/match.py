"""Mismatch sample: trim at 1 mW and 1 kohm, then the error at 50 uW into 100 ohm."""

import sys

from . import rig
from .trim import trim


def main():
    conditions = rig.corner_conditions()
    with rig.open_session("match") as session:
        driver = rig.Driver(session)
        pretrim = driver.error_pct(conditions, driver.law.default, 1.0, 1000.0)
        done = trim(driver.trim_measure())
        print(f"trim: code {done.code}, error {done.error_pct:+.3f}% after " + ", ".join(f"code {code} {error:+.3f}%" for code, error in done.history), flush=True)
        error = driver.error_pct(conditions, done.code, 0.05, 100.0)
    print(f"trim_code = {done.code}")
    print(f"pretrim_err_pct = {abs(pretrim):.4f}")
    print(f"pretrim_signed_pct = {pretrim:.4f}")
    print(f"err_50uw_100_pct = {error:.4f}")


if __name__ == "__main__":
    sys.exit(main())
