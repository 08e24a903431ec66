"""Generates doc/xloop.png, the CCII X-follower loop at typical and 1 mW."""

import matplotlib.pyplot as plt

import runs

LOADS = (100, 2000)


def main():
    run, (out,) = runs.arguments("xloop.py", ["doc/xloop.png"])
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(7.0, 4.5), sharex=True)
    # Read the loop at both loads
    for load in LOADS:
        folder = runs.point(run, "xloop", f"tt_rh_{load}")
        frequency, loop_db, loop_deg = runs.table(folder / "xloop.dat", ["frequency", "loop_db", "loop_deg"])
        margin, crossing = runs.figures(folder / "run.log", ["pm_deg", "ugf_1mw_hz"])
        if not frequency[0] < crossing < frequency[-1]:
            raise SystemExit(f"{folder / 'xloop.dat'}: spans {frequency[0]:.3g} Hz to {frequency[-1]:.3g} Hz, "
                             f"without the unity-gain frequency {crossing:.3g} Hz")
        label = f"R_H = {load} ohm, margin {margin:.0f} deg"
        gain.plot(frequency, loop_db, label=label)
        phase.plot(frequency, loop_deg, label=label)

    # Label the axes
    gain.set_title("CCII X-follower loop at tt, 1 mW")
    gain.set_ylabel("gain (dB)")
    gain.axhline(0, color="grey", linewidth=0.5)
    gain.legend()
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.axhline(-180, color="grey", linewidth=0.5)
    for axis in (gain, phase):
        axis.set_xscale("log")
        axis.grid(True, which="both", linewidth=0.3)
    runs.save(figure, out, run)


if __name__ == "__main__":
    main()
