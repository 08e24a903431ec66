"""Wilson mirror tap and source wiring from the drawn geometry."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from quad_wiring import TECH, cuts, kit_values, sheets, topvia1_cuts  # noqa: E402

# Operating point: 1 mW into 100 ohm, and the unit and copy currents it gives
I_OUT = 3.16e-3
I_UNIT = I_OUT / 10
I_COPY = I_OUT / 100
UNIT_OHMS = 617.5
COPY_OHMS = 10 * UNIT_OHMS

# Cell geometry of the parts the script places: rppd w = 4 um heads, source bar of a unit
HEAD = 3.96
ARRAY = 3.36


def read_geometry(path):
    geometry = {"landing": {}, "chain": [], "column": {}, "param": {}, "limit": [], "track": {}, "trunk": {}}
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
        elif words[0] == "limit":
            geometry["limit"].append((words[1],) + tuple(float(w) for w in words[2:6]))
        elif words[0] == "track":
            geometry["track"][(words[1], words[2])] = tuple(float(w) for w in words[3:6])
        elif words[0] == "trunk":
            geometry["trunk"][words[1]] = tuple(float(w) for w in words[2:5])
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


def heater_path(geometry, sheet):
    """Drops along the heater path at 1 mW into 100 ohm: supply to the feed, feed to the taps, units to out."""
    p = geometry["param"]
    supply = I_OUT + I_UNIT + I_COPY
    device = supply / len(geometry["limit"])
    stages = {}

    # Limit: sources stacked up to a TopMetal1 plate per band, fed from the vdd trunk at its left end
    # (the Metal2 stubs to the vdd tracks run in parallel and are left out); drain strap collected at
    # its right end, stubs up to the s tracks
    vdd = []
    s_side = []
    trunk_x, trunk_width, trunk_low = geometry["trunk"]["vdd"]
    by_band = {}
    for band, x, y, active, finger in geometry["limit"]:
        by_band.setdefault(band, []).append((x, y, active, finger))
    for band, devices in by_band.items():
        devices.sort()
        y = devices[0][1]
        plate = y + 6.0 - (y - 2.6)
        voltage = abs(y + 1.7 - trunk_low) / trunk_width * sheet["m4"] * device * len(devices)
        voltage += (sheet["via4"] / cuts(trunk_width - 0.2, plate - 0.2)
                    + sheet["topvia1"] / topvia1_cuts(trunk_width - 1.0, plate - 1.0)) * device * len(devices)
        position = trunk_x
        carried = device * len(devices)
        for x, y, active, finger in devices:
            centre = x + active / 2
            voltage += carried * (centre - position) / plate * sheet["tm1"]
            stack = sum(sheet[via] / cuts(active + 1.5, 1.3) for via in ("via1", "via2", "via3", "via4"))
            stack += sheet["topvia1"] / topvia1_cuts(active + 0.69, 1.1)
            vdd.append(voltage + stack * device)
            position = centre
            carried -= device
    for band, x, y, active, finger in geometry["limit"]:
        s_track, s_width, _ = geometry["track"][(band, "s")]
        strap = active / 1.0 * sheet["m2"] / 3 + sheet["via1"] / (cuts(0.3, 1.0) * (active // 2.76))
        rise = (s_track - (y + finger / 2 - 0.5)) / 1.2 * sheet["m2"] + sheet["via2"] / cuts(1.1, s_width - 0.1)
        run = abs(x + active + 0.75 - (p["feedx"] + p["feedwidth"] / 2)) / s_width * sheet["m3"]
        s_side.append((strap + rise + run) * device)
    stages["supply port to the limit's sources (mean)"] = np.mean(vdd)
    stages["limit's drains to its s tracks (mean)"] = np.mean(s_side)
    crossing = sum(sheet[via] / cuts(p["feedwidth"] - 0.1, 2.9) for via in ("via3", "via4"))
    crossing += sheet["topvia1"] / topvia1_cuts(p["feedwidth"] - 0.6, 2.4)
    crossing += sheet["topvia2"] / max(1, int((p["feedwidth"] - 1.0 + 1.06) / 1.96))
    feed = (p["buslow"] - geometry["track"][("limit0", "s")][0]) / p["feedwidth"] * sheet["tm2"]
    onto = sheet["topvia2"] / (int((p["feedwidth"] - 1.0 + 1.06) / 1.96) * int((p["bushigh"] - p["buslow"] - 2.0 + 1.06) / 1.96))
    stages["s tracks up the TopMetal2 feed onto the bus"] = (crossing / 2 + feed + onto) * supply

    # Output unit: tap, source bar, drain strap, g strap to the output device, its drain to the out track
    drops, _ = bus_voltages(geometry, sheet)
    own, stack = landing_ohms(geometry, sheet)
    stages["bus to an output unit's tap (mean)"] = np.mean([drops[f"b{k}"] for k in range(10)])
    stages["tap's via1 array and bus stack"] = (own + stack) * I_UNIT
    head = 0.5 / HEAD * sheet["m1"] + 9.1 / 0.85 * sheet["m1"] / 3
    stages["resistor head to the source fingers"] = head * I_UNIT
    drain = 9.7 / 1.0 * sheet["m2"] / 3 + sheet["via1"] / (5 * cuts(0.3, 1.0))
    strap = (p["uppery"] - 1.2 - (p["lowery"] + 10.0)) / 1.2 * sheet["m2"] + sheet["via1"] / cuts(1.1, 0.7)
    stages["net g, drain strap and strap to the output device"] = (drain + strap + head) * I_UNIT
    out_track, out_width, _ = geometry["track"][("upper", "out")]
    stub = (out_track - (p["uppery"] + 9.5)) / 1.2 * sheet["m2"] + sheet["via2"] / cuts(1.1, out_width - 0.1)
    stages["output device's drain to the out track"] = (drain + stub) * I_UNIT
    trunk_x, trunk_width, trunk_low = geometry["trunk"]["out"]
    xs = sorted(geometry["column"][f"b{k}"] + 9.1 + 0.9 for k in range(10))
    voltage = 0.0
    drop = []
    position = trunk_x
    carried = I_OUT
    for x in xs:
        voltage += carried * (x - position) / out_width * sheet["m3"]
        drop.append(voltage)
        position = x
        carried -= I_UNIT
    stages["out track to the out trunk (mean)"] = np.mean(drop)
    stages["out trunk to the out port"] = I_OUT * (out_track - trunk_low) / trunk_width * sheet["m4"]
    return stages, supply


def wired_values(geometry, sheet):
    """Tap resistance, bus drop per ampere of feed for each tap, and the copy chain's wiring, in ohms."""
    drops, _ = bus_voltages(geometry, sheet)
    own, stack = landing_ohms(geometry, sheet)
    total = 11 * I_UNIT + I_COPY
    bus = {unit: volts / total for unit, volts in drops.items()}
    return own + stack, bus, sum(chain_ohms(geometry, sheet).values())


def write_deck(path, geometry, table, schematic="blocks/wilson.spice"):
    """The mirror with its taps, bus and copy chain wiring, typical and wcs at 105 C."""
    typical = wired_values(geometry, table["typ"])
    worst = wired_values(geometry, table["wcs_hot"])
    params = [".param wire_wcs = {abs(rsh_rppd - 260) > 1}"]

    def value(name, low, high):
        line = f".param {name} = {{wire_wcs ? {high:.5g} : {low:.5g}}}"
        if line not in params:
            params.append(line)
        return f"{{{name}}}"

    taps = {"xr_a": "a", "xr_e0": "e0", **{f"xr_b{k}": f"b{k}" for k in range(10)}}
    body = []
    inside = False
    for line in open(schematic):
        words = line.split()
        if words[:2] == [".subckt", "wilson"]:
            inside = True
            body.append(" ".join([".subckt", "wilson_wired"] + words[2:]))
            continue
        if not inside:
            continue
        if words[:1] == [".ends"]:
            body.append(".ends wilson_wired")
            break
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "xp_lim":
            words[1] = "sfeed"
            body.append(" ".join(words))
            body.append("vfeed sfeed s 0")
        elif words[0] in taps:
            unit = taps[words[0]]
            words[1] = f"tap_{unit}"
            body.append(" ".join(words))
            body.append(f"rtap_{unit} tap_{unit} bus_{unit} {value('wire_tap', typical[0], worst[0])}")
            body.append(f"hbus_{unit} s bus_{unit} vfeed {value(f'wire_bus_{unit}', typical[1][unit], worst[1][unit])}")
        elif words[0] == "xr_e9":
            words[2] = "se_chain"
            body.append(" ".join(words))
            body.append(f"rchain se_chain se {value('wire_chain', typical[2], worst[2])}")
        else:
            body.append(" ".join(words))
    if not inside or body[-1] != ".ends wilson_wired":
        raise SystemExit(f"wilson_wiring: no whole subcircuit wilson in {schematic}")
    text = [
        "* Wilson mirror with its drawn tap, bus and copy chain wiring",
        "* Generated by doc/wilson_wiring.py from build/layout/wilson_wiring.txt (make layout) and",
        "* blocks/wilson.spice. Do not edit: run make wilson_wiring.",
        "",
        "* Take the wcs values at 105 C wherever the kit's resistors are off typical, the worst pairing that",
        "* a corner or crossing reaches. Each tap's bus drop follows the whole current of the s feed.",
        *params,
        "",
        *body,
        "",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(text))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--geometry", default="build/layout/wilson_wiring.txt")
    parser.add_argument("--deck", default="benches/lib/wilson_wired.spice")
    parser.add_argument("--check", action="store_true", help="compare the deck with the committed one, write nothing")
    parser.add_argument("--sensitivity", nargs=4, type=float, metavar=("GAIN_A", "GAIN_B", "COPY_B", "COPY_E"),
                        help="percent per mV of tap drop, from the sensitivity run")
    args = parser.parse_args()
    if not os.path.exists(args.geometry):
        raise SystemExit(f"wilson_wiring: {args.geometry} missing, run make layout first")
    geometry = read_geometry(args.geometry)
    table = sheets(kit_values(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), TECH)))
    if args.check:
        write_deck(args.deck + ".check", geometry, table)
        same = open(args.deck).read() == open(args.deck + ".check").read()
        os.remove(args.deck + ".check")
        if not same:
            raise SystemExit(f"wilson_wiring: {args.deck} differs from the drawn layout, run make wilson_wiring")
        print("wilson_wiring: deck agrees with the drawn layout", flush=True)
        return
    write_deck(args.deck, geometry, table)
    print(f"wilson_wiring: wrote {args.deck}", flush=True)
    for corner, sheet in table.items():
        print(f"== {corner}")
        stages, supply = heater_path(geometry, sheet)
        print(f"heater path at {I_OUT * 1e3:.2f} mA out ({supply * 1e3:.3f} mA from the supply)")
        for name, volts in stages.items():
            print(f"  {name}: {volts * 1e3:.3f} mV")
        print(f"  total {sum(stages.values()) * 1e3:.3f} mV")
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
