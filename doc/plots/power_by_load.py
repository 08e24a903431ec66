"""Generates doc/power_by_load.png, the power error over the load after trim."""

import re

import matplotlib.pyplot as plt

import runs

ROW = re.compile(r"^\| (\d+) \| ([+-][\d.]+) \| ([+-][\d.]+) \|$")
CORNERS = ("tt", "ss_cold", "ff_hot")


def table(log):
    """{R_H: (error at 1 mW, error at 50 uW)} from the table that the power bench prints."""
    print(f"plot: reading {log}", flush=True)
    try:
        text = log.read_text()
    except FileNotFoundError:
        raise SystemExit(f"{log}: no such file") from None
    rows = {}
    for line in text.splitlines():
        if match := ROW.match(line.strip()):
            rows[float(match[1])] = (float(match[2]), float(match[3]))
    if len(rows) < 2:
        raise SystemExit(f"{log}: holds no power-by-load table")
    return rows


def main():
    run, (out,) = runs.arguments("power_by_load.py", ["doc/power_by_load.png"])
    # Plot each corner's table
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.0), sharex=True)
    for corner in CORNERS:
        rows = table(runs.point(run, "power", corner) / "command.log")
        loads = sorted(rows)
        for axis, column in zip(axes, (0, 1)):
            axis.plot(loads, [rows[load][column] for load in loads], marker="o", label=corner)

    # Label both levels at their limits
    for axis, level, limit in zip(axes, ("1 mW", "50 uW"), (3, 5)):
        axis.set_xscale("log")
        axis.set_title(f"Power error at {level} after trim")
        axis.set_xlabel("R_H (ohm)")
        axis.set_ylim(-limit, limit)
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("error (%)")
    axes[1].legend()
    runs.save(figure, out, run)


if __name__ == "__main__":
    main()
