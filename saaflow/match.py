"""Mismatch sample: trim at 1 mW and 1 kohm, then the error at 50 uW into 100 ohm."""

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


def main():
    conditions = rig.corner_conditions()
    corner = rig.corner_name()
    trimmed = corner in judged_at()
    with rig.open_session("match") as session:
        driver = rig.Driver(session, reuse=True)
        pretrim = driver.error_pct(conditions, driver.law.default, 1.0, 1000.0)
        if trimmed:
            done = trim(driver.trim_measure())
            print(f"trim: code {done.code}, error {done.error_pct:+.3f}% after " + ", ".join(f"code {code} {error:+.3f}%" for code, error in done.history), flush=True)
            error = driver.error_pct(conditions, done.code, 0.05, 100.0)
        else:
            print(f"match: no row reads {TRIMMED} at {corner}, so the sample stops after the pretrim point", flush=True)
    print(f"pretrim_err_pct = {abs(pretrim):.4f}")
    print(f"pretrim_signed_pct = {pretrim:.4f}")
    if trimmed:
        print(f"trim_code = {done.code}")
        print(f"err_50uw_100_pct = {error:.4f}")


if __name__ == "__main__":
    sys.exit(main())
