"""Generates doc/loadstep.png and doc/startup.png, the film power after a load step and at start-up."""

import matplotlib.pyplot as plt

import runs

# P_set = 1 mW/V x V(vctrl)
MW_PER_VOLT = 1.0
BAND = 0.01
ZOOM = 0.05


def waveform(folder, name):
    """Time (us), film power (mW), set power (mW), settling time (us) and the waveform's file of one run."""
    path = folder / f"{name}.dat"
    time, power, control = runs.table(path, ["time", "pw", "pw_vc"])
    settle, = runs.figures(folder / "command.log", ["settle_us"])
    return 1e6 * time, 1e3 * power, MW_PER_VOLT * control[-1], settle, path


def plot(run, out, name, title, traces, start_us):
    """Whole run above, the band around the set power below."""
    figure, (whole, band) = plt.subplots(2, 1, figsize=(7.0, 4.5), sharex=True)
    for (label, folder), colour in zip(traces, ("C0", "C1")):
        time, power, target, settle, path = waveform(folder, name)
        # Refuse a waveform cut short, since the plot would still look settled
        if time[-1] <= start_us + settle:
            raise SystemExit(f"{path}: ends at {time[-1]:.3g} us, before the settling at {start_us + settle:.3g} us")
        whole.plot(time, power, color=colour, label=f"{label}, settled after {settle:.1f} us")
        band.plot(time, power, color=colour)
        for axis in (whole, band):
            axis.axvline(start_us + settle, color=colour, linestyle=":", linewidth=1)

    # Draw the band and zoom onto it
    band.axhspan(target * (1 - BAND), target * (1 + BAND), color="grey", alpha=0.2, label="set power \u00b11%")
    band.set_ylim(target * (1 - ZOOM), target * (1 + ZOOM))

    # Label the axes
    whole.set_title(title)
    whole.legend(fontsize=8)
    band.legend(fontsize=8, loc="lower right")
    band.set_xlabel("time (us)")
    for axis in (whole, band):
        axis.set_ylabel("film power (mW)")
        axis.grid(True, linewidth=0.3)
    runs.save(figure, out, run)


def main():
    run, (loadstep, startup) = runs.arguments("settling.py", ["doc/loadstep.png", "doc/startup.png"])
    plot(run, loadstep, "loadstep", "Heater step from 200 ohm to 2 kohm at 20 us, 1 mW at tt",
         [("200 ohm to 2 kohm", runs.point(run, "loadstep", "tt"))], 20.0)
    plot(run, startup, "startup", "Supply ramp from zero over 10 us, 1 mW at tt",
         [(f"R_H = {load} ohm", runs.point(run, "startup", f"tt_rh_{load}")) for load in (100, 2000)], 0.0)


if __name__ == "__main__":
    main()
