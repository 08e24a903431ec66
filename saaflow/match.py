"""Mismatch sample: trim at 1 mW and 1 kohm, then the error at 50 uW into 100 ohm."""

import dataclasses
import sys
import tomllib

from . import rig
from .trim import trim

CONFIGURATIONS = (rig.ROOT / "signoff" / "saaflowheater.limits.toml", rig.ROOT / "signoff" / "saaflowheater.toml")
TRIMMED = "match.err_50uw_100_pct"


def judged_at(figure=TRIMMED, paths=CONFIGURATIONS):
    """Corners at which some row reads the figure.

    A row names its corners, or else a row with samples runs at the typical corners and any other row at every corner.
    """
    corners, rows = [], []
    for path in paths:
        try:
            with open(path, "rb") as file:
                table = tomllib.load(file)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SystemExit(f"cannot read the rows of {path}: {error}") from None
        corners += table.get("corner", [])
        rows += table.get("spec", [])
    if not corners:
        raise SystemExit(f"no [[corner]] in {', '.join(map(str, paths))}")
    typical = {corner["name"] for corner in corners if corner.get("process") == "tt"}
    every = {corner["name"] for corner in corners}
    found = set()
    for row in rows:
        if row.get("figure") == figure:
            found |= set(row.get("corners") or (typical if row.get("samples") else every))
    return found


@dataclasses.dataclass(frozen=True)
class Figures:
    pretrim: float
    code: int = None
    error: float = None


def measure(driver, conditions, trimmed):
    """The pretrim point and, where trimmed, the trim and the error at 50 uW into 100 ohm, from one driver."""
    pretrim = driver.error_pct(conditions, driver.law.default, 1.0, 1000.0)
    if not trimmed:
        return Figures(pretrim)
    done = trim(driver.trim_measure())
    print(done.line(), flush=True)
    return Figures(pretrim, done.code, driver.error_pct(conditions, done.code, 0.05, 100.0))


def main():
    conditions = rig.corner_conditions()
    corner = rig.corner_name()
    trimmed = corner in judged_at()
    if not trimmed:
        print(f"match: no row reads {TRIMMED} at {corner}, so the sample stops after the pretrim point", flush=True)
    with rig.open_session("match") as session:
        driver = rig.SteppedDriver(session, reuse=True)
        found = measure(driver, conditions, trimmed)
        print(driver.report(), flush=True)
    print(f"pretrim_err_pct = {abs(found.pretrim):.4f}")
    print(f"pretrim_signed_pct = {found.pretrim:.4f}")
    if trimmed:
        print(f"trim_code = {found.code}")
        print(f"err_50uw_100_pct = {found.error:.4f}")


if __name__ == "__main__":
    sys.exit(main())
