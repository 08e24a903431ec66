"""Generates doc/ct_curve.png, doc/ct_step.png and doc/ct_start.png, the constant-temperature mode at tt."""

import re

import matplotlib.pyplot as plt

import runs

POINT = re.compile(r"^R_0 (\S+) ohm, (zero|full) flow: .* overheat (\S+) K, power (\S+) mW")
CURVE = re.compile(r"^curve: flow (\S+), set overheat (\S+) K: overheat (\S+) K, power (\S+) mW")


def hold_points(folder):
    """(flow, overheat, power in mW) of every 100 ohm point that ct_hold printed."""
    path = folder / "command.log"
    print(f"plot: reading {path}", flush=True)
    points = []
    for line in path.read_text().splitlines():
        if (match := POINT.match(line)) and float(match[1]) == 100:
            points.append((0.0 if match[2] == "zero" else 1.0, float(match[3]), float(match[4])))
        elif match := CURVE.match(line):
            points.append((float(match[1]), float(match[3]), float(match[4])))
    if len(points) < 7:
        raise SystemExit(f"{path}: {len(points)} points of the 100 ohm film, not the 7 that ct_hold prints")
    return points


def curve(run, out):
    """Power against flow, one line per overheat."""
    points = hold_points(runs.point(run, "ct_hold", "tt"))
    figure, axis = plt.subplots(figsize=(7.0, 3.2))
    for overheat in sorted({round(point[1]) for point in points}):
        line = sorted((flow, power) for flow, heat, power in points if round(heat) == overheat)
        axis.plot([flow for flow, _ in line], [power for _, power in line], marker="o", label=f"{overheat} K overheat")
    axis.set_title("Film power in constant-temperature mode, 100 ohm film, tt", fontsize=10)
    axis.set_xlabel("flow (0 none, 1 full: G_th from 20 uW/K to 40 uW/K)")
    axis.set_ylabel("film power (mW)")
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    runs.save(figure, out, run)


def transient(run, out, bench, title, events):
    """Power and overheat of both films over one transient bench."""
    folder = runs.point(run, bench, "tt")
    figure, (power_axis, heat_axis) = plt.subplots(2, 1, figsize=(7.0, 4.5), sharex=True)
    for r0, colour in (("100", "C0"), ("2000", "C1")):
        time, power, overheat, _ = runs.table(folder / f"{bench}_{r0}.dat", ["time", "pw", "v(dt)", "v(cct)"])
        power_axis.plot(1e3 * time, 1e3 * power, color=colour, label=f"R_0 {r0} ohm")
        heat_axis.plot(1e3 * time, overheat, color=colour)
    for event in events:
        for axis in (power_axis, heat_axis):
            axis.axvline(event, color="grey", linestyle=":", linewidth=1)
    power_axis.set_title(title, fontsize=10)
    power_axis.set_ylabel("film power (mW)")
    power_axis.legend(fontsize=8)
    heat_axis.set_ylabel("overheat (K)")
    heat_axis.set_xlabel("time (ms)")
    for axis in (power_axis, heat_axis):
        axis.grid(True, linewidth=0.3)
    runs.save(figure, out, run)


def main():
    run, (curve_png, step_png, start_png) = runs.arguments("ct.py", ["doc/ct_curve.png", "doc/ct_step.png", "doc/ct_start.png"])
    curve(run, curve_png)
    transient(run, step_png, "ct_step", "Flow from zero to full at 0.5 ms and back at 2.5 ms, tt", (0.5, 2.5))
    transient(run, start_png, "ct_start", "Supply ramp into the cold film in constant-temperature mode, tt", (0.0,))


if __name__ == "__main__":
    main()
