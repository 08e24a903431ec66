"""Generates doc/trim_law.png, the trim law at typical, 1 mW into 1 kohm."""

import matplotlib.pyplot as plt

import runs

CODES = 32
DEFAULT_CODE = 16


def main():
    run, (out,) = runs.arguments("trim_law.py", ["doc/trim_law.png"])
    # Read the law and its figures
    path = runs.point(run, "trim", "tt") / "trim.dat"
    code, power = runs.table(path, ["trim_code", "trim_power"])
    if list(code) != list(range(CODES)) or power[DEFAULT_CODE] <= 0:
        raise SystemExit(f"{path}: not the power of codes 0 to {CODES - 1}")
    span, step = runs.figures(path.parent / "run.log", ["span_pct", "step_max_pct"])

    # Plot against the default code
    figure, axis = plt.subplots(figsize=(7.0, 3.0))
    axis.plot(code, power / power[DEFAULT_CODE], marker="o", markersize=3)
    axis.set_title(f"Trim law at tt, 1 mW into 1 kohm (span {span:.1f}%, largest step {step:.2f}%)")
    axis.set_xlabel("trim code")
    axis.set_ylabel("P(code) / P(16)")
    axis.set_xlim(-0.5, CODES - 0.5)
    axis.axhline(1, color="grey", linewidth=0.5)
    axis.axvline(DEFAULT_CODE, color="grey", linewidth=0.5)
    axis.grid(True, linewidth=0.3)
    runs.save(figure, out, run)


if __name__ == "__main__":
    main()
