#!/usr/bin/env python3
"""Power-by-load plot for the datasheet."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROW = re.compile(r"^\| (\d+) \| ([+-][\d.]+) \| ([+-][\d.]+) \|$")


def table(log):
    """{R_H: (error at 1 mW, error at 50 uW)} from the table that the power bench prints."""
    rows = {}
    for line in log.read_text().splitlines():
        if match := ROW.match(line.strip()):
            rows[float(match[1])] = (float(match[2]), float(match[3]))
    if not rows:
        raise SystemExit(f"{log} holds no power-by-load table")
    return rows


def main(run, out):
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.0), sharex=True)
    for corner in ("tt", "ss_cold", "ff_hot"):
        log = Path(run) / "spec" / "power" / corner / "command.log"
        print(f"plot: reading {log}", flush=True)
        rows = table(log)
        loads = sorted(rows)
        for axis, column in zip(axes, (0, 1)):
            axis.plot(loads, [rows[load][column] for load in loads], marker="o", label=corner)
    for axis, title, limit in zip(axes, ("1 mW", "50 uW"), (3, 5)):
        axis.set_xscale("log")
        axis.set_title(f"Power error at {title} after trim")
        axis.set_xlabel("R_H (ohm)")
        axis.set_ylim(-limit, limit)
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("error (%)")
    axes[1].legend()
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plot: wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_power.py RUN_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])
