"""Stepped match readings against separate starts."""

import resource
import sys
import tomllib
from pathlib import Path

from . import match, rig
from .mismatch import SampleError, read_figures

LIMITS = rig.ROOT / "signoff" / "saaflowheater.limits.toml"

# The sigma row's margin is taken at a sigma of 1.0%, above the 0.96% of the last sign-off and the 0.996% upper bound of make mc200
SIGMA_PCT = 1.0


def limit(name, path=LIMITS):
    """The max of a row of the limits file."""
    try:
        with open(path, "rb") as file:
            rows = {row.get("name"): row for row in tomllib.load(file).get("spec", [])}
        return float(rows[name]["max"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"cannot read the max of row {name} in {path}: {error!r}") from None


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run(name, driver_class, conditions):
    """The match figures from one driver in its own session, the driver, and the CPU seconds of its ngspice."""
    print(f"compare: {name} driver", flush=True)
    before = cpu_seconds()
    with rig.open_session(name) as session:
        driver = driver_class(session, reuse=True)
        found = match.measure(driver, conditions, trimmed=True)
    return found, driver, cpu_seconds() - before


def share(difference, margin):
    if margin <= 0:
        raise SystemExit(f"no margin left ({margin:.4f} pp), so no share of it can be taken")
    return difference / margin


def main():
    conditions = rig.corner_conditions()
    pretrim_max, sigma_max = limit("pretrim_mc"), limit("match_50uw")
    stepped, driver, stepped_cpu = run("stepped", rig.SteppedDriver, conditions)
    print(driver.report(), flush=True)
    separate, _, separate_cpu = run("separate", rig.Driver, conditions)

    # Share of each row's margin that the change of driver moved the figure by
    pretrim_diff = abs(stepped.pretrim - separate.pretrim)
    pretrim_share = share(pretrim_diff, pretrim_max - max(abs(stepped.pretrim), abs(separate.pretrim)))
    error_diff = abs(stepped.error - separate.error)
    error_share = share(error_diff, sigma_max - SIGMA_PCT)
    print(f"compare: pretrim {stepped.pretrim:+.4f}% stepped, {separate.pretrim:+.4f}% separate; trim code {stepped.code} and "
          f"{separate.code}; 50 uW into 100 ohm {stepped.error:+.4f}% and {separate.error:+.4f}%; CPU {stepped_cpu:.0f} s and {separate_cpu:.0f} s", flush=True)
    print(f"pretrim_stepped_pct = {stepped.pretrim:.4f}")
    print(f"pretrim_separate_pct = {separate.pretrim:.4f}")
    print(f"pretrim_diff_pp = {pretrim_diff:.4f}")
    print(f"pretrim_share = {pretrim_share:.4f}")
    print(f"trim_code_stepped = {stepped.code}")
    print(f"trim_code_separate = {separate.code}")
    print(f"trim_code_diff = {abs(stepped.code - separate.code)}")
    print(f"err_50uw_100_stepped_pct = {stepped.error:.4f}")
    print(f"err_50uw_100_separate_pct = {separate.error:.4f}")
    print(f"err_50uw_100_diff_pp = {error_diff:.4f}")
    print(f"err_50uw_100_share = {error_share:.4f}")
    print(f"stepped_cpu_s = {stepped_cpu:.1f}")
    print(f"separate_cpu_s = {separate_cpu:.1f}")


COLUMNS = (("pretrim_stepped_pct", "pretrim, stepped (%)", "+.4f"), ("pretrim_separate_pct", "pretrim, separate (%)", "+.4f"),
           ("pretrim_share", "share of margin", ".4f"), ("trim_code_stepped", "code, stepped", "g"), ("trim_code_separate", "code, separate", "g"),
           ("err_50uw_100_stepped_pct", "50 uW into 100 ohm, stepped (%)", "+.4f"), ("err_50uw_100_separate_pct", "50 uW into 100 ohm, separate (%)", "+.4f"),
           ("err_50uw_100_share", "share of margin", ".4f"), ("stepped_cpu_s", "CPU, stepped (s)", ".0f"), ("separate_cpu_s", "CPU, separate (s)", ".0f"))
ORDER = ("tt", "ss_cold", "ff_hot")


def place(name):
    """Sort key of a run folder: corner, then the nominal run ahead of the samples."""
    corner, _, sample = name.partition("_sample_")
    return (ORDER.index(corner) if corner in ORDER else len(ORDER), int(sample or 0))


def table(folder):
    """The figures of every run of a 'signoff sim ... compare_match --out folder', as a table; fails on a run without them."""
    runs = sorted((Path(folder) / "spec" / "compare_match").glob("*/command.log"), key=lambda log: place(log.parent.name))
    if not runs:
        print(f"compare: no run of compare_match under {folder}", file=sys.stderr)
        return 1
    names = [name for name, _, _ in COLUMNS] + ["trim_code_diff"]
    print("| run | " + " | ".join(title for _, title, _ in COLUMNS) + " |")
    print("|---" * (len(COLUMNS) + 1) + "|")
    failed = []
    for log in runs:
        try:
            found = read_figures(log.read_text(errors="replace"), names)
        except SampleError as error:
            failed.append(f"{log.parent.name}: {error}")
            continue
        print(f"| {log.parent.name.replace('_sample_', ' sample ')} | " + " | ".join(format(found[name], style) for name, _, style in COLUMNS) + " |")
        if found["pretrim_share"] > 0.1 or found["err_50uw_100_share"] > 0.1 or found["trim_code_diff"] != 0:
            failed.append(f"{log.parent.name}: the drivers disagree by more than a tenth of a margin")
    for line in failed:
        print(f"compare failed: {line}")
    print(f"compare: {len(runs) - len(failed)} of {len(runs)} runs agree within a tenth of each row's margin")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(table(sys.argv[2]) if len(sys.argv) == 3 and sys.argv[1] == "table" else main())
