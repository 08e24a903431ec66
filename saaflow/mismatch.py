"""Mismatch statistics of a many-sample match run."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy

# Figures that match prints for each sample
PRETRIM = "pretrim_signed_pct"
MATCHED = "err_50uw_100_pct"
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"_sample_(\d+)$")


class SampleError(ValueError):
    """A sample that is missing, failed or printed a garbled figure."""


def lower_gamma_ratio(a, x, terms=10000):
    """Regularized lower incomplete gamma function P(a, x), by its power series."""
    if a <= 0 or x < 0:
        raise ValueError(f"P(a, x) needs a > 0 and x >= 0, not a = {a}, x = {x}")
    if x == 0:
        return 0.0
    term = total = 1.0 / a
    for n in range(1, terms):
        term *= x / (a + n)
        total += term
        if term < total * 1e-15:
            return min(1.0, total * math.exp(a * math.log(x) - x - math.lgamma(a)))
    raise ArithmeticError(f"the series of P({a}, {x}) did not converge in {terms} terms")


def chi2_quantile(probability, dof, steps=200):
    """x with P(chi-square of dof degrees <= x) = probability, by bisection."""
    if not 0 < probability < 1 or dof < 1:
        raise ValueError(f"no chi-square quantile at {probability} with {dof} degrees of freedom")
    low, high = 0.0, dof + 20.0 * math.sqrt(2.0 * dof) + 20.0
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if lower_gamma_ratio(0.5 * dof, 0.5 * middle) < probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def sigma_bound(values, confidence=0.95):
    """Sample sigma and its one-sided upper confidence bound, sqrt((n - 1) s^2 / chi2_(1 - c, n - 1))."""
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not numpy.all(numpy.isfinite(values)):
        raise SampleError("a sigma needs at least two finite values")
    sigma = float(numpy.std(values, ddof=1))
    dof = len(values) - 1
    return sigma, sigma * math.sqrt(dof / chi2_quantile(1.0 - confidence, dof))


def worst(values):
    """Index and value of the largest magnitude; the first of equals."""
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not numpy.all(numpy.isfinite(values)):
        raise SampleError("a worst needs at least one finite value")
    index = int(numpy.argmax(numpy.abs(values)))
    return index, float(values[index])


def read_figures(text, names):
    """{name: float} of the lines 'name = number'; each name exactly once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise SampleError(f"{match[1]} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise SampleError(f"{match[1]} = {match[2]} is not a number") from None
        if not math.isfinite(value):
            raise SampleError(f"{match[1]} = {match[2]} is not finite")
        found[match[1]] = value
    if missing := [name for name in names if name not in found]:
        raise SampleError(f"no value of {', '.join(missing)}")
    return found


def read_each(folder, corner, count, names=(PRETRIM, MATCHED), bench="match"):
    """Figures of each sample that printed them, {sample: {name: value}}, and why each other sample was not read."""
    runs = Path(folder) / "spec" / bench
    found = {}
    for run in runs.glob(f"{corner}_sample_*"):
        if match := SAMPLE.search(run.name):
            found[int(match[1])] = run
    figures, unread = {}, {}
    for sample in range(1, count + 1):
        log = found[sample] / "command.log" if sample in found else None
        if log is None:
            unread[sample] = f"no run folder under {runs}"
        elif not log.is_file():
            unread[sample] = f"left no {log}"
        else:
            text = log.read_text(errors="replace")
            try:
                figures[sample] = read_figures(text, names)
            except SampleError as error:
                last = text.strip().splitlines()[-1:]
                unread[sample] = "; ".join([str(error), *(line.strip()[:120] for line in last), *ngspice_error(log.parent)])
    return figures, unread


def ngspice_error(run):
    """The first error line of the ngspice logs in a run folder, as a list of none or one."""
    for log in sorted(run.glob("*.log")):
        if log.name != "command.log":
            for line in log.read_text(errors="replace").splitlines():
                if line.startswith("Error: "):
                    return [f"{log.name}: {line.strip()}"]
    return []


def read_samples(folder, corner, count, bench="match"):
    """Per-sample figures from the command logs of 'signoff sim ... --samples count --out folder'; every sample must be there."""
    figures, unread = read_each(folder, corner, count, bench=bench)
    if missing := [sample for sample, reason in unread.items() if reason.startswith("no run folder")]:
        raise SampleError(f"{len(missing)} of {count} samples have no run folder under {Path(folder) / 'spec' / bench} (first: sample {missing[0]})")
    if unread:
        first = min(unread)
        raise SampleError(f"sample {first}: {unread[first]}")
    return [figures[sample] for sample in range(1, count + 1)]


def summary(figures):
    """Statistics of the pretrim error and of the trimmed error at 50 uW and 100 ohm."""
    pretrim = [sample[PRETRIM] for sample in figures]
    matched = [sample[MATCHED] for sample in figures]
    pretrim_sigma, _ = sigma_bound(pretrim)
    pretrim_index, pretrim_worst = worst(pretrim)
    matched_sigma, matched_bound = sigma_bound(matched)
    matched_index, matched_worst = worst(matched)
    return {
        "samples": len(figures),
        "pretrim_mean_pct": float(numpy.mean(pretrim)),
        "pretrim_sigma_pct": pretrim_sigma,
        "pretrim_worst_pct": abs(pretrim_worst),
        "pretrim_worst_sample": pretrim_index + 1,
        "err_50uw_100_mean_pct": float(numpy.mean(matched)),
        "err_50uw_100_sigma_pct": matched_sigma,
        "err_50uw_100_sigma_ucb95_pct": matched_bound,
        "err_50uw_100_worst_pct": abs(matched_worst),
        "err_50uw_100_worst_sample": matched_index + 1,
    }


def pretrim_summary(figures):
    """Range, sigma and worst of the pretrim error over the samples read, {sample: {PRETRIM: value}}."""
    samples = sorted(figures)
    pretrim = [figures[sample][PRETRIM] for sample in samples]
    sigma, _ = sigma_bound(pretrim)
    index, value = worst(pretrim)
    return {
        "samples_read": len(samples),
        "pretrim_min_pct": min(pretrim),
        "pretrim_max_pct": max(pretrim),
        "pretrim_mean_pct": float(numpy.mean(pretrim)),
        "pretrim_sigma_pct": sigma,
        "pretrim_worst_pct": abs(value),
        "pretrim_worst_sample": samples[index],
    }


def show(results):
    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="sigma, worst and the 95% upper bound of sigma of a match run")
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--pretrim", action="store_true", help="the pretrim error alone, as match reads it away from the typical corner, naming each sample not read")
    args = parser.parse_args(argv)
    print(f"mismatch: reading {args.samples} samples at {args.corner} from {args.folder}", flush=True)
    if args.pretrim:
        figures, unread = read_each(args.folder, args.corner, args.samples, (PRETRIM,))
        print(f"samples = {args.samples}")
        if len(figures) >= 2:
            show(pretrim_summary(figures))
        for sample, reason in unread.items():
            print(f"not read: sample {sample} at {args.corner}: {reason}")
        if unread or len(figures) < 2:
            print(f"mismatch: {len(unread)} of {args.samples} samples at {args.corner} were not read", file=sys.stderr)
            return 1
        return 0
    try:
        figures = read_samples(args.folder, args.corner, args.samples)
    except SampleError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    show(summary(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
