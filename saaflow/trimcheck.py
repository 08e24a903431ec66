"""Trim bench against each code's own operating point."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy

from saaflow import opcheck

CODES = 32
BENCH = "trim"
REFERENCE = "trim_points"
FIGURES = ("step_max_pct", "span_pct")
ROWS = {"step_max_pct": "trim_step", "span_pct": "trim_span"}
LINE = re.compile(r"^(\w+) = (\S+)\s*$")


class TrimCheckError(ValueError):
    """A run folder, table or figure that is missing or garbled."""


def read_law(path):
    """Power of codes 0 to 31 from a wrdata table of trim_code and trim_power."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TrimCheckError(f"cannot read {path}: {error}") from None
    if not lines or lines[0].split() != ["trim_code", "trim_power"]:
        raise TrimCheckError(f"{path}: not a table of trim_code and trim_power")
    try:
        table = numpy.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise TrimCheckError(f"{path}: garbled ({error})") from None
    if table.shape != (CODES, 2) or list(table[:, 0]) != list(range(CODES)):
        raise TrimCheckError(f"{path}: not the power of codes 0 to {CODES - 1}")
    power = table[:, 1]
    if not numpy.all(numpy.isfinite(power)) or numpy.any(power <= 0):
        raise TrimCheckError(f"{path}: holds a power that is not a positive number")
    return power


def read_figures(path, names):
    """{name: value} of the lines 'name = number' in a bench log; the last of each name."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise TrimCheckError(f"cannot read {path}: {error}") from None
    found = {}
    for line in text.splitlines():
        if match := LINE.match(line.strip()):
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                found[match[1]] = math.nan
    for name in names:
        if not math.isfinite(found.get(name, math.nan)):
            raise TrimCheckError(f"{path}: no finite '{name} = number' line")
    return {name: found[name] for name in names}


def point_names(corner, samples):
    """Run folder names of signoff sim: the corner, or its mismatch samples."""
    return [f"{corner}_sample_{seed}" for seed in range(1, samples + 1)] if samples else [corner]


def compare(bench_folder, reference_folder, bounds):
    """Figures of one point from both benches, the largest power difference and whether they agree."""
    bench = read_figures(bench_folder / "run.log", (*FIGURES, "settle_pct"))
    reference = read_figures(reference_folder / "run.log", FIGURES)
    difference = read_law(bench_folder / "trim.dat") / read_law(reference_folder / "trim_points.dat") - 1
    code = int(numpy.argmax(numpy.abs(difference)))
    agree = all(abs(bench[name] - reference[name]) < abs(opcheck.margin(reference[name], bounds[ROWS[name]])) / 10 for name in FIGURES)
    return bench, reference, code, float(difference[code]), agree


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="signoff sim folder of the trim bench")
    parser.add_argument("--reference", type=Path, help="signoff sim folder of the trim_points bench (default: run)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples of both runs (default: the plain corner)")
    args = parser.parse_args(argv)
    reference_run = args.reference or args.run

    bounds = opcheck.limits()
    names = point_names(args.corner, args.samples)
    compared = {}
    for name in names:
        print(f"trimcheck: reading {name}", file=sys.stderr, flush=True)
        compared[name] = compare(args.run / "spec" / BENCH / name, reference_run / "spec" / REFERENCE / name, bounds)

    # Tabulate every point once all are read, so that the progress lines stay out of the table
    print("| Point | step_max_pct | span_pct | settle_pct | Own op step_max_pct | Own op span_pct | Largest power difference | At code | Agree |")
    print("|---|---|---|---|---|---|---|---|---|")
    worst = None
    agreeing = 0
    readings = {}
    for name, (bench, reference, code, difference, agree) in compared.items():
        print(f"| {name} | {bench['step_max_pct']:.5f} | {bench['span_pct']:.4f} | {bench['settle_pct']:.2g} | "
              f"{reference['step_max_pct']:.5f} | {reference['span_pct']:.4f} | {100 * difference:.2g}% | {code} | {'yes' if agree else 'no'} |")
        agreeing += agree
        readings[name] = bench
        if worst is None or abs(difference) > abs(worst[1]):
            worst = (name, difference, code)

    # Summarize against the rows
    steepest = max(readings, key=lambda name: readings[name]["step_max_pct"])
    narrowest = min(readings, key=lambda name: readings[name]["span_pct"])
    print(f"trimcheck: largest step_max_pct {readings[steepest]['step_max_pct']:.5f} at {steepest} (trim_step: at most {bounds['trim_step'][1]:g}), "
          f"smallest span_pct {readings[narrowest]['span_pct']:.4f} at {narrowest} (trim_span: at least {bounds['trim_span'][0]:g})")
    print(f"trimcheck: {agreeing} of {len(names)} points agree with their own operating points within a tenth of the margins of "
          f"{' and '.join(ROWS.values())}; largest power difference {100 * worst[1]:.2g}% at code {worst[2]} of {worst[0]}")
    return 0 if agreeing == len(names) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TrimCheckError, opcheck.OpCheckError) as error:
        sys.exit(f"trimcheck failed: {error}")
