"""Generates doc/model_grid.png and doc/model_temperature.png from the model_grid bench."""

import csv

import matplotlib.pyplot as plt
import numpy

import runs

CORNERS = ("tt", "ss_cold", "ff_hot")
COLUMNS = ["kind", "temp_c", "vdd_v", "power_w", "load_ohm", "error_pct"]
SPEC_LOADS = (100.0, 200.0, 500.0, 1000.0, 2000.0)


def rows(path):
    """Rows of model_grid.csv after its comment line: (kind, temp, vdd, power, load, error)."""
    print(f"plot: reading {path}", flush=True)
    try:
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    except FileNotFoundError:
        raise SystemExit(f"{path}: no such file") from None
    reader = csv.reader(lines)
    if next(reader, None) != COLUMNS:
        raise SystemExit(f"{path}: its header is not {','.join(COLUMNS)}")
    found = []
    for row in reader:
        try:
            found.append((row[0], *(float(value) for value in row[1:])))
        except (ValueError, IndexError):
            raise SystemExit(f"{path}: garbled row {row}") from None
    if not found or not all(numpy.isfinite(row[1:]).all() for row in found):
        raise SystemExit(f"{path}: no rows, or a value that is not a finite number")
    return found


def grid_plot(tables, out, run):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9.0, 3.2), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        grid = [row for row in tables[corner] if row[0] == "grid"]
        for power in sorted({row[3] for row in grid}):
            points = sorted((row[4], row[5]) for row in grid if row[3] == power)
            axis.plot(*zip(*points), marker="o", markersize=3, label=f"{1e6 * power:g} uW")
        temp, vdd = grid[0][1], grid[0][2]
        axis.set_title(f"{corner} ({temp:g} C, {vdd:g} V)", fontsize=9)
        axis.set_xscale("log")
        axis.set_xlabel("R_H (ohm)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("power error (%)")
    axes[-1].legend(fontsize=7, ncol=2)
    figure.suptitle("Power-by-load grid from the Verilog-A model, parameters from the extracted core and block schematics", fontsize=9)
    runs.save(figure, out, run)


def temperature_plot(tables, out, run):
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.2))
    for axis, (power, label) in zip(axes, ((1e-3, "1 mW"), (50e-6, "50 uW"))):
        for corner, colour in zip(CORNERS, ("C0", "C1", "C3")):
            sweep = [row for row in tables[corner] if row[0] == "sweep" and row[3] == power and row[4] in SPEC_LOADS]
            temps = sorted({row[1] for row in sweep})
            low = [min(row[5] for row in sweep if row[1] == temp) for temp in temps]
            high = [max(row[5] for row in sweep if row[1] == temp) for temp in temps]
            axis.fill_between(temps, low, high, color=colour, alpha=0.3, label=f"{corner} process")
            axis.plot(temps, low, color=colour, linewidth=0.8)
            axis.plot(temps, high, color=colour, linewidth=0.8)
        axis.set_title(f"{label}, 100 ohm to 2 kohm, 3.0 V and 3.6 V", fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("power error (%)")
    axes[1].legend(fontsize=7)
    figure.suptitle("Range of the power error against temperature from the Verilog-A model, trimmed at 27 C and 3.3 V", fontsize=9)
    runs.save(figure, out, run)


def main():
    run, (grid_out, temperature_out) = runs.arguments("model_grid.py", ["doc/model_grid.png", "doc/model_temperature.png"])
    tables = {corner: rows(runs.point(run, "model_grid", corner) / "model_grid.csv") for corner in CORNERS}
    grid_plot(tables, grid_out, run)
    temperature_plot(tables, temperature_out, run)


if __name__ == "__main__":
    main()
