"""Generates doc/ct_step.png and doc/ct_start.png, the constant-temperature transients at tt."""

import matplotlib.pyplot as plt

import runs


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
    run, (step_png, start_png) = runs.arguments("ct.py", ["doc/ct_step.png", "doc/ct_start.png"])
    transient(run, step_png, "ct_step", "Flow from zero to full at 0.5 ms and back at 2.5 ms, tt", (0.5, 2.5))
    transient(run, start_png, "ct_start", "Supply ramp into the cold film in constant-temperature mode, tt", (0.0,))


if __name__ == "__main__":
    main()
