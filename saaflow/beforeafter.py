"""Each row's figure before and after a change of the benches, from two whole runs."""

import argparse
import csv
import sys
from pathlib import Path

from .opcheck import OpCheckError, limits, margin

CORNERS = ("tt", "ss_cold", "ff_hot")


def read_before(path):
    """{(row, corner): value} of a record, which may open with comment lines."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise OpCheckError(f"cannot read {path}: {error}") from None
    figures = {}
    for row in csv.DictReader(lines):
        try:
            figures[row["row"], row["corner"]] = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise OpCheckError(f"{path}: a line without a row, corner and number: {row}") from None
    if not figures:
        raise OpCheckError(f"{path} holds no figure")
    return figures


def read_after(path, bounds):
    """{(row, corner): worst value} of signoff's values.csv, the worst over a row's points at each corner."""
    try:
        with open(path, newline="") as file:
            rows = list(csv.DictReader(file))
    except OSError as error:
        raise OpCheckError(f"cannot read {path}: {error}") from None
    figures = {}
    for row in rows:
        corner = row["where"].split(",")[0].split()[0]
        if row["row"] not in bounds:
            continue
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise OpCheckError(f"{path}: {row['row']} at {row['where']} is not a number") from None
        key = (row["row"], corner)
        if key not in figures or margin(value, bounds[row["row"]]) < margin(figures[key], bounds[row["row"]]):
            figures[key] = value
    if not figures:
        raise OpCheckError(f"{path} holds no figure")
    return figures


def compare(before, after, bounds):
    """(row, corner, before, after, shift, tenth of the margin, within) for each figure of before."""
    lines = []
    for (row, corner), first in sorted(before.items()):
        if row not in bounds:
            raise OpCheckError(f"{row} has no limit")
        if corner == "every":
            found = [after[row, name] for name in CORNERS if (row, name) in after]
            if not found:
                raise OpCheckError(f"{row} has no figure after the change")
            second = min(found, key=lambda value: margin(value, bounds[row]))
        elif (row, corner) in after:
            second = after[row, corner]
        else:
            raise OpCheckError(f"{row} at {corner} has no figure after the change")
        shift = abs(second - first)
        allowed = margin(first, bounds[row]) / 10
        lines.append((row, corner, first, second, shift, allowed, shift <= allowed))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("before", type=Path, help="record of the figures before, row,corner,value")
    parser.add_argument("after", type=Path, help="signoff's values.csv of the whole run after")
    args = parser.parse_args(argv)

    bounds = limits()
    lines = compare(read_before(args.before), read_after(args.after, bounds), bounds)
    print("| Row | Corner | Before | After | Shift | Tenth of margin | Within |")
    print("|---|---|---|---|---|---|---|")
    for row, corner, first, second, shift, allowed, ok in lines:
        print(f"| {row} | {corner} | {first:.5g} | {second:.5g} | {shift:.3g} | {allowed:.3g} | {'yes' if ok else 'no'} |")
    within = sum(line[-1] for line in lines)
    print(f"before and after: {within} of {len(lines)} figures moved by at most a tenth of their margin")
    return 0 if within == len(lines) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except OpCheckError as error:
        sys.exit(f"before and after failed: {error}")
