"""Wilson mirror tap and source wiring from the drawn geometry."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from quad_wiring import TECH, cuts, kit_values, topvia1_cuts  # noqa: E402

# Metal temperature coefficients about T0 = 300 K, from the kit's process specification, section 2.13
TEMPCO = {"m1": 3400e-6, "m2": 3500e-6, "m3": 3500e-6, "m4": 3500e-6, "m5": 3500e-6, "tm1": 3700e-6, "tm2": 3800e-6}
HOT = 105.0

# Operating point: 1 mW into 100 ohm, and the unit and copy currents it gives
I_OUT = 3.16e-3
I_UNIT = I_OUT / 10
I_COPY = I_OUT / 100
UNIT_OHMS = 617.5
COPY_OHMS = 10 * UNIT_OHMS

# Cell geometry of the parts the script places: rppd w = 4 um heads, source bar of a unit
HEAD = 3.96
ARRAY = 3.36


def sheets(kit):
    """Sheet and via resistance at typical and at wcs, 105 C (vias at their wcs value)."""
    table = {"typ": dict(kit["typ"]), "wcs_hot": dict(kit["wcs"])}
    for layer, tempco in TEMPCO.items():
        table["wcs_hot"][layer] = kit["wcs"][layer] * (1 + tempco * (HOT + 273.15 - 300.0))
    return table


def read_geometry(path):
    geometry = {"landing": {}, "chain": [], "column": {}, "param": {}}
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0] == "landing":
            geometry["landing"][words[1]] = float(words[2])
        elif words[0] == "chain":
            geometry["chain"].append(float(words[1]))
        elif words[0] == "column":
            geometry["column"][words[1]] = float(words[2])
        elif words[0] == "param":
            geometry["param"][words[1]] = float(words[2])
    return geometry


def bus_voltages(geometry, sheet):
    """Drop from the feed to each landing on the s bus, a line of Metal2 to TopMetal1 in parallel."""
    p = geometry["param"]
    height = p["bushigh"] - p["buslow"]
    per_square = 1 / sum(1 / sheet[layer] for layer in ("m2", "m3", "m4", "m5", "tm1"))
    step = 0.1
    edges = np.arange(p["busleft"], p["busright"] + step / 2, step)
    centres = (edges[:-1] + edges[1:]) / 2
    count = len(centres)
    inject = np.zeros(count)
    feed = (centres >= p["feedx"]) & (centres <= p["feedx"] + p["feedwidth"])
    total = 0.0
    owner = {}
    for unit, x in geometry["landing"].items():
        current = I_COPY if unit == "e0" else I_UNIT
        nodes = (centres >= x) & (centres <= x + HEAD)
        inject[nodes] -= current / nodes.sum()
        owner[unit] = nodes
        total += current
    inject[feed] += total / feed.sum()

    # Solve the line with its feed's mean held at zero
    conductance = height / step / per_square
    matrix = np.zeros((count + 1, count + 1))
    for i in range(count - 1):
        matrix[i, i] += conductance
        matrix[i + 1, i + 1] += conductance
        matrix[i, i + 1] -= conductance
        matrix[i + 1, i] -= conductance
    matrix[count, :count] = feed / feed.sum()
    matrix[:count, count] = feed / feed.sum()
    rhs = np.append(inject, 0.0)
    voltage = np.linalg.solve(matrix, rhs)[:count]
    return {unit: -voltage[nodes].mean() for unit, nodes in owner.items()}, per_square * (p["busright"] - p["busleft"]) / height


def landing_ohms(geometry, sheet):
    """One tap's own path: metal1 pad from the head to its via1 array, the array, and the bus stack above it."""
    p = geometry["param"]
    height = p["bushigh"] - p["buslow"]
    pad = 3.4 / HEAD * sheet["m1"] + 1.7 / HEAD * sheet["m1"]
    via1 = sheet["via1"] / cuts(ARRAY, 3.4)
    stack = sum(sheet[via] / cuts(HEAD, height - 0.2) for via in ("via2", "via3", "via4"))
    stack += sheet["topvia1"] / topvia1_cuts(HEAD, height - 1.0)
    return pad + via1, stack


def chain_ohms(geometry, sheet):
    """Wiring in series with the copy's ten resistors: head-to-head hops, the cross and the far end."""
    p = geometry["param"]
    chain = geometry["chain"]
    pitch = abs(chain[1] - chain[0])
    parts = {}
    parts["top hops (4)"] = 4 * pitch / 1.5 * sheet["m1"]
    parts["bottom hops (4)"] = 4 * pitch / 2.0 * sheet["m1"]
    ends = 2 * (0.63 * sheet["m1"] + sum(sheet[via] / cuts(ARRAY, 3.8) for via in ("via1", "via2", "via3")))
    length = abs(chain[5] - chain[4])
    parts["cross, metal3 and metal4"] = ends + length / 4.0 / (1 / sheet["m3"] + 1 / sheet["m4"])
    copy_x = geometry["column"]["e"]
    strip = abs(chain[9] + HEAD / 2 - (copy_x - 1.3)) / 2.3 * sheet["m2"]
    rise = (p["lowery"] - 0.9 - p["bottom"]) / 4.4 * sheet["m2"]
    pad_height = p["lowery"] - 1.1 - (p["resistory"] + 1.3)
    parts["far end to the copy's source"] = (sheet["via1"] / cuts(ARRAY, 1.9) + strip + rise
                                             + sheet["via1"] / cuts(3.8, pad_height) + 0.5 * sheet["m1"])
    return parts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--geometry", default="build/layout/wilson_wiring.txt")
    parser.add_argument("--sensitivity", nargs=4, type=float, metavar=("GAIN_A", "GAIN_B", "COPY_B", "COPY_E"),
                        help="percent per mV of tap drop, from the sensitivity run")
    args = parser.parse_args()
    if not os.path.exists(args.geometry):
        raise SystemExit(f"wilson_wiring: {args.geometry} missing, run make layout first")
    geometry = read_geometry(args.geometry)
    table = sheets(kit_values(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), TECH)))
    for corner, sheet in table.items():
        print(f"== {corner}")
        drops, bus_ohms = bus_voltages(geometry, sheet)
        own, stack = landing_ohms(geometry, sheet)
        print(f"s bus end to end {bus_ohms * 1000:.2f} mohm")
        print(f"each tap's own path {own:.3f} ohm, bus stack under it {stack:.3f} ohm")
        for unit in sorted(drops, key=lambda name: geometry["landing"][name]):
            print(f"  bus drop feed to {unit}: {drops[unit] * 1e6:.2f} uV")
        output = np.mean([drops[f"b{k}"] for k in range(10)])
        print(f"mean output-unit bus drop {output * 1e6:.2f} uV, input unit {drops['a'] * 1e6:.2f} uV, "
              f"copy {drops['e0'] * 1e6:.2f} uV")
        parts = chain_ohms(geometry, sheet)
        for name, ohms in parts.items():
            print(f"  copy chain {name}: {ohms:.3f} ohm")
        extra = sum(parts.values())
        tap = own + stack
        # The copy needs ten times a unit's tap in series for an exact ratio, and it has one tap and the chain
        excess = extra + tap - 10 * tap
        print(f"copy chain wiring {extra:.3f} ohm, copy series excess over ten unit taps {excess:.3f} ohm "
              f"({100 * excess / (COPY_OHMS + 10 * tap):.4f}% of its degeneration), "
              f"{excess * I_COPY * 1e6:.2f} uV at {I_COPY * 1e6:.1f} uA")
        if args.sensitivity:
            gain_a, gain_b, copy_b, copy_e = args.sensitivity
            gain_error = gain_a * (drops["a"] * 1e3) + gain_b * (output * 1e3)
            copy_drop = drops["e0"] + excess * I_COPY
            copy_error = copy_b * (output * 1e3) + copy_e * (copy_drop * 1e3)
            print(f"mirror gain error {gain_error:+.4f}%, copy ratio error {copy_error:+.4f}%")


if __name__ == "__main__":
    main()
