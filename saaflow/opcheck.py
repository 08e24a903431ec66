"""Settled operating points: each figure again with the start transient doubled.

Every operating point of the decks comes from ngspice's transient fallback (a supply ramp and a settling time).
A figure counts as settled when doubling both moves it by less than a tenth of its margin to the limit.
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

from .match import judged_at
from .mismatch import SampleError, read_figures

SIGNOFF = Path(__file__).resolve().parent.parent / "signoff"
LIMITS = SIGNOFF / "saaflowheater.limits.toml"
PROJECT = SIGNOFF / "saaflowheater.toml"


class OpCheckError(ValueError):
    """A figure that is missing, garbled or has no limit."""


def read_values(path, allow_empty=False):
    """{(row, where without the corner's run folder): value} from signoff's values.csv."""
    try:
        with open(path, newline="") as file:
            rows = list(csv.DictReader(file))
    except OSError as error:
        raise OpCheckError(f"cannot read {path}: {error}") from None
    values = {}
    for row in rows:
        try:
            value = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise OpCheckError(f"{path}: a row without a number: {row}") from None
        if not math.isfinite(value):
            raise OpCheckError(f"{path}: {row['row']} at {row['where']} is {value}")
        values[row["row"], row["where"]] = value
    if not values and not allow_empty:
        raise OpCheckError(f"{path} holds no figure")
    return values


def sample_rows(paths=(LIMITS, PROJECT)):
    """{row: (bench, figure, corners)} of the rows judged over mismatch samples, with the corners that judge them.

    A run without samples records no value for them, so their nominal figures are read from the bench's own output.
    """
    found = {}
    for path in paths:
        with open(path, "rb") as file:
            table = tomllib.load(file)
        for spec in table.get("spec", []):
            if spec.get("samples"):
                bench, _, figure = spec["figure"].partition(".")
                found[spec["name"]] = (bench, figure, judged_at(spec["figure"], paths))
    return found


def read_nominal(folder, bench, rows):
    """{(row, corner): value} of the sample rows that read bench, at each judged corner that the run under folder holds."""
    values = {}
    ran = {path.name for path in (folder / bench).glob("*") if path.is_dir()}
    for row, (owner, figure, corners) in rows.items():
        if owner != bench:
            continue
        for corner in sorted(ran & set(corners)):
            log = folder / bench / corner / "command.log"
            try:
                values[row, corner] = read_figures(log.read_text(), (figure,))[figure]
            except OSError as error:
                raise OpCheckError(f"cannot read {log}: {error}") from None
            except SampleError as error:
                raise OpCheckError(f"{log}: {error}") from None
    return values


def figures(spec, bench, rows):
    """Every figure of one bench's run: its rows' values and the nominal figures of its sample rows."""
    values = read_values(spec / "values.csv", allow_empty=True)
    values.update(read_nominal(spec, bench, rows))
    if not values:
        raise OpCheckError(f"{spec} holds no figure of {bench}")
    return values


def limits(paths=(LIMITS, PROJECT)):
    """{row: (min, max)} of the locked rows and of the project's own rows."""
    bounds = {}
    for path in paths:
        with open(path, "rb") as file:
            table = tomllib.load(file)
        for spec in table.get("spec", []):
            if spec["name"] in bounds:
                raise OpCheckError(f"{spec['name']} has a limit in two files")
            bounds[spec["name"]] = (spec.get("min"), spec.get("max"))
    return bounds


def margin(value, bound):
    """Distance from value to the nearer side of its limit; negative where it is missed."""
    low, high = bound
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - abs(value))
    if not sides:
        raise OpCheckError("a row with neither min nor max")
    return min(sides)


def compare(base, doubled, bounds):
    """One line for each figure of base: (row, where, base, doubled, shift, allowed, settled)."""
    lines = []
    for key in sorted(base):
        row, where = key
        if key not in doubled:
            raise OpCheckError(f"{row} at {where} has no figure with the start doubled")
        if row not in bounds:
            raise OpCheckError(f"{row} has no limit")
        shift = abs(doubled[key] - base[key])
        allowed = margin(base[key], bounds[row]) / 10
        lines.append((row, where, base[key], doubled[key], shift, allowed, shift < allowed))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("base", type=Path, help="folder of the benches' signoff sim runs, one per bench")
    parser.add_argument("doubled", type=Path, help="the same with the start transient doubled")
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args(argv)

    bounds = limits()
    sampled = sample_rows()
    print("| Row | Where | Figure | Start doubled | Shift | Tenth of margin | Settled |")
    print("|---|---|---|---|---|---|---|")
    settled = total = 0
    for bench in args.benches:
        print(f"opcheck: reading {bench}", file=sys.stderr, flush=True)
        base = figures(args.base / bench / "spec", bench, sampled)
        doubled = figures(args.doubled / bench / "spec", bench, sampled)
        for row, where, first, second, shift, allowed, ok in compare(base, doubled, bounds):
            print(f"| {row} | {where} | {first:.5g} | {second:.5g} | {shift:.3g} | {allowed:.3g} | {'yes' if ok else 'no'} |")
            settled += ok
            total += 1
    print(f"opcheck: {settled} of {total} figures settled")
    return 0 if settled == total else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except OpCheckError as error:
        sys.exit(f"opcheck failed: {error}")
