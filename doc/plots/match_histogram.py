"""Generates doc/match_histogram.png, the power error over mismatch after trim."""

import statistics

import matplotlib.pyplot as plt
from matplotlib.ticker import MaxNLocator

import runs


def main():
    run, (out,) = runs.arguments("match_histogram.py", ["doc/match_histogram.png"])
    # Collect one error a sample
    errors = [runs.figures(folder / "command.log", ["err_50uw_100_pct"])[0] for folder in runs.samples(run, "match", "tt")]
    if len(errors) < 2:
        raise SystemExit(f"{run / 'spec' / 'match'}: {len(errors)} sample at tt, and a sigma needs 2 or more")
    mean, sigma = statistics.fmean(errors), statistics.stdev(errors)

    # Plot with the statistics in the title
    figure, axis = plt.subplots(figsize=(7.0, 3.0))
    axis.hist(errors, bins=max(5, len(errors) // 3), edgecolor="black", linewidth=0.5)
    axis.set_title(f"Error at 50 uW into 100 ohm after trim, {len(errors)} samples at tt "
                   f"(mean {mean:+.2f}%, sigma {sigma:.2f}%)", fontsize=10)
    axis.set_xlabel("power error (%)")
    axis.set_ylabel("samples")
    axis.yaxis.set_major_locator(MaxNLocator(integer=True))
    axis.axvline(0, color="grey", linewidth=0.5)
    axis.grid(True, axis="y", linewidth=0.3)
    runs.save(figure, out, run)


if __name__ == "__main__":
    main()
