"""Generates doc/ct_curve.png, the film power in constant-temperature mode at tt."""

import re

import matplotlib.pyplot as plt

import runs

CURVE = re.compile(r"^curve: flow (\S+), set overheat (\S+) K: overheat (\S+) K, power (\S+) mW")
POINTS = 7


def curve_points(folder):
    """(flow, set overheat, power in mW) of every point that ct_curve printed."""
    path = folder / "command.log"
    print(f"plot: reading {path}", flush=True)
    points = [(float(match[1]), float(match[2]), float(match[4])) for line in path.read_text().splitlines() if (match := CURVE.match(line))]
    if len(points) != POINTS:
        raise SystemExit(f"{path}: {len(points)} points of the 100 ohm film, not the {POINTS} that ct_curve prints")
    return points


def curve(run, out):
    """Power against flow, one line per set overheat."""
    points = curve_points(runs.point(run, "ct_curve", "tt"))
    figure, axis = plt.subplots(figsize=(7.0, 3.2))
    for overheat in sorted({point[1] for point in points}):
        line = sorted((flow, power) for flow, heat, power in points if heat == overheat)
        axis.plot([flow for flow, _ in line], [power for _, power in line], marker="o", label=f"{overheat:g} K overheat")
    axis.set_title("Film power in constant-temperature mode, 100 ohm film, tt", fontsize=10)
    axis.set_xlabel("flow (0 none, 1 full: G_th from 20 uW/K to 40 uW/K)")
    axis.set_ylabel("film power (mW)")
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    runs.save(figure, out, run)


def main():
    run, (out,) = runs.arguments("ct_curve.py", ["doc/ct_curve.png"])
    curve(run, out)


if __name__ == "__main__":
    main()
