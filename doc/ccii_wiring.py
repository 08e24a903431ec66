"""CCII pass device and Z copy wiring from the drawn geometry."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from quad_wiring import TECH, cuts, kit_values, topvia1_cuts  # noqa: E402
from wilson_wiring import sheets  # noqa: E402

# Highest X current of the budget, split over two units a device
I_X = 180e-6
I_UNIT = I_X / 2

# Z/X ratio sensitivities of the schematic at the bench's highest currents (ss_cold at 131 uA for gm/I,
# ff_hot at 156 uA for the drain): a drop at the copy's sources, and each mV lost from its drain
GM_OVER_I = 9.53
DRAIN_PCT_PER_MV = 0.0065

# Pass unit cell: 6 fingers of 2.8 um at 3.18 um pitch, source bar 1.3 um tall, plate band 8.6 um tall
PITCH = 3.18
FINGERS = 6
BAR = 1.3
PLATE = 8.6


def read_geometry(path):
    geometry = {"unit": [], "stub": [], "track": {}, "trunk": {}}
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0] == "unit":
            geometry["unit"].append(tuple(float(w) for w in words[2:5]))
        elif words[0] == "stub":
            geometry["stub"].append((words[2],) + tuple(float(w) for w in words[3:6]))
        elif words[0] == "track":
            geometry["track"][(words[1], words[2])] = tuple(float(w) for w in words[3:6])
        elif words[0] == "trunk":
            geometry["trunk"][words[1]] = tuple(float(w) for w in words[2:5])
    return geometry


def line_voltages(edges, inject, feed, ohms_per_um):
    """Voltages along a line of cells fed at the cells in feed, whose mean is held at zero."""
    count = len(inject)
    step = edges[1] - edges[0]
    conductance = 1 / (step * ohms_per_um)
    matrix = np.zeros((count + 1, count + 1))
    for i in range(count - 1):
        matrix[i, i] += conductance
        matrix[i + 1, i + 1] += conductance
        matrix[i, i + 1] -= conductance
        matrix[i + 1, i] -= conductance
    matrix[count, :count] = feed / feed.sum()
    matrix[:count, count] = feed / feed.sum()
    return np.linalg.solve(matrix, np.append(inject, 0.0))[:count]


def plate_drops(geometry, sheet):
    """Drop from the vdd trunk's TopVia1 array to each unit's source along the TopMetal1 band."""
    trunk_x, trunk_width, _ = geometry["trunk"]["vdd"]
    units = sorted(geometry["unit"])
    right = units[-1][0] + units[-1][2] - 0.07
    step = 0.05
    edges = np.arange(trunk_x, right + step / 2, step)
    centres = (edges[:-1] + edges[1:]) / 2
    inject = np.zeros(len(centres))
    feed = (centres >= trunk_x + 0.5) & (centres <= trunk_x + trunk_width - 0.5)
    owners = []
    for x, y, active in units:
        nodes = (centres >= x - 0.85) & (centres <= x + active - 0.57)
        inject[nodes] -= I_UNIT / nodes.sum()
        owners.append(nodes)
    inject[feed] += I_UNIT * len(units) / feed.sum()
    voltage = line_voltages(edges, inject, feed, sheet["tm1"] / PLATE)
    return [-voltage[nodes].mean() for nodes in owners]


def unit_ohms(active, sheet):
    """A unit's own source path: TopVia1 array, Via4 to Via1 arrays over the bar, and the source strips."""
    span = active + 1.35 - 0.07
    parts = {"TopVia1 array": sheet["topvia1"] / topvia1_cuts(span - 1.0, BAR - 0.2)}
    parts["Via4 to Via1 arrays"] = sum(sheet[via] / cuts(span, BAR) for via in ("via1", "via2", "via3", "via4"))
    # Strips 0 and 6 feed one finger and strips 2 and 4 two, so the fingers see 5/18 of a strip on average
    strip = 0.85 / 0.16 * sheet["m1"]
    parts["source strips"] = strip * 5 / 18
    return parts


def drain_drops(geometry, sheet):
    """Drop from each pass unit's drain stub to its net's cascode sources along the px and pz tracks."""
    results = {}
    for net in ("px", "pz"):
        track_y, width, _ = geometry["track"][("pass", net)]
        stubs = [s for s in geometry["stub"] if s[0] == net]
        drains = [(x + w / 2, y) for _, x, y, w in stubs if w > 1.0]
        sources = [(x + w / 2, y) for _, x, y, w in stubs if w <= 1.0 and y - track_y < 6.0]
        worst = max(abs(d - s) for d, _ in drains for s, _ in sources)
        rise = (track_y - drains[0][1]) / 1.2 * sheet["m2"] + sheet["via2"] / cuts(1.1, width - 0.1)
        fall = (sources[0][1] - track_y) / 0.3 * sheet["m2"]
        drop = sheet["via2"] / cuts(0.3, width - 0.1) + fall + sheet["via1"] / cuts(0.3, 0.3)
        results[net] = (rise, worst / width * sheet["m3"], drop)
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--geometry", default="build/layout/ccii_wiring.txt")
    args = parser.parse_args()
    if not os.path.exists(args.geometry):
        raise SystemExit(f"ccii_wiring: {args.geometry} missing, run make layout first")
    geometry = read_geometry(args.geometry)
    table = sheets(kit_values(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), TECH)))
    for corner, sheet in table.items():
        print(f"== {corner}, {I_X * 1e6:.0f} uA in each of X and Z")
        drops = plate_drops(geometry, sheet)
        for (x, y, active), volts, side in zip(sorted(geometry["unit"]), drops, "xzzx"):
            print(f"  plate drop trunk to the {side} unit at x = {x:.2f} um: {volts * 1e6:.2f} uV")
        x_mean = (drops[0] + drops[3]) / 2
        z_mean = (drops[1] + drops[2]) / 2
        error = -GM_OVER_I * (z_mean - x_mean) * 100
        print(f"  Z sources {1e6 * (z_mean - x_mean):+.2f} uV against X, Z/X ratio {error:+.4f}%")
        own = unit_ohms(geometry["unit"][0][2], sheet)
        for name, ohms in own.items():
            print(f"  unit's own {name}: {ohms * 1e3:.1f} mohm")
        print(f"  unit's own source path {sum(own.values()) * 1e3:.1f} mohm, "
              f"{sum(own.values()) * I_UNIT * 1e6:.1f} uV at {I_UNIT * 1e6:.0f} uA, the same in X and Z")
        lost = {}
        for net, (rise, run, drop) in drain_drops(geometry, sheet).items():
            lost[net] = (rise + run + drop) * I_UNIT
            print(f"  {net}: drain stub {rise:.2f} ohm, track at most {run:.2f} ohm, down to a cascode's "
                  f"source {drop:.2f} ohm, {lost[net] * 1e3:.3f} mV off the pass units' V_SD at most")
        print(f"  pz against px {(lost['pz'] - lost['px']) * 1e3:+.3f} mV, Z/X ratio "
              f"{-(lost['pz'] - lost['px']) * 1e3 * DRAIN_PCT_PER_MV:+.4f}%")

if __name__ == "__main__":
    main()
