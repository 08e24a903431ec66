"""Quad emitter and base wiring from the drawn geometry."""
import argparse
import os
import re
from collections import defaultdict

# Quad devices: base net, emitter net and worst operating current (the 1 mW point, and I3 up to 180 uA)
DEVICES = {
    "Q1": {"base": "a", "emitter": "vss", "worst": 120e-6},
    "Q2": {"base": "b", "emitter": "a", "worst": 100e-6},
    "Q3": {"base": "b", "emitter": "c", "worst": 180e-6},
    "Q4": {"base": "c", "emitter": "vss", "worst": 316e-6},
}
COLLECTOR = {"q1c": "Q1", "q2c": "Q2", "q3c": "Q3", "q4c": "Q4"}
UNITS = 64
LEAST_BETA = 100

# Operating points of the loop check: (name, I1, I2, I3, I_out)
POINTS = [
    ("mult, I3 = 4.7 uA", 15e-6, 100e-6, 4.7e-6, 15e-6 * 100e-6 / 4.7e-6),
    ("mult, I3 = 141 uA", 15e-6, 100e-6, 141e-6, 15e-6 * 100e-6 / 141e-6),
    ("1 mW into 100 ohm", 100e-6, 100e-6, 31.6e-6, 316e-6),
    ("I1 = 120 uA, I3 = 180 uA", 120e-6, 100e-6, 180e-6, 120e-6 * 100e-6 / 180e-6),
]
THERMAL_VOLTAGE = 0.02585

# Cell geometry of the npn13G2 unit (Nx = 2) that core.tcl places: base bar ends 2.825 um right of
# the unit's origin, and the emitter plate, on Metal2, reaches 0.77 um above it
BASE_BAR_END = 2.825
EMITTER_TOP = 0.77

LAYERS = {"metal1": "m1", "metal2": "m2", "metal3": "m3", "metal4": "m4", "metal5": "m5",
          "metal6": "tm1", "metal7": "tm2"}
VIAS = {"via1": "via1", "via2": "via2", "via3": "via3", "via4": "via4", "via5": "topvia1", "via6": "topvia2"}
TECH = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"

# Metal temperature coefficients about T0 = 300 K, from the kit's process specification, section 2.13
TEMPCO = {"m1": 3400e-6, "m2": 3500e-6, "m3": 3500e-6, "m4": 3500e-6, "m5": 3500e-6, "tm1": 3700e-6, "tm2": 3800e-6}
HOT = 105.0


def kit_values(path):
    """Sheet (ohm/sq) and via (ohm per cut) resistances at typical and high (wcs) from the Magic tech."""
    values = {"typ": {}, "wcs": {}}
    corner = None
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0] == "variants":
            corner = {"(),(lvs)": "typ", "(hrhc),(hrlc)": "wcs"}.get("".join(words[1:]))
            continue
        if corner is None:
            continue
        if words[0] == "resist" and "/" in words[1]:
            layer = words[1].split("/")[1]
            if layer in LAYERS:
                values[corner][LAYERS[layer]] = float(words[2]) / 1000
        if words[0] == "contact" and words[1] in VIAS:
            values[corner][VIAS[words[1]]] = float(words[2]) / 1000
    for corner in values:
        missing = set(LAYERS.values()) | set(VIAS.values())
        missing -= set(values[corner])
        if missing:
            raise SystemExit(f"quad_wiring: {path} gives no {corner} value for {sorted(missing)}")
    return values


def sheets(kit):
    """Sheet and via resistance at typical and at wcs, 105 C (vias at their wcs value)."""
    table = {"typ": dict(kit["typ"]), "wcs_hot": dict(kit["wcs"])}
    for layer, tempco in TEMPCO.items():
        table["wcs_hot"][layer] = kit["wcs"][layer] * (1 + tempco * (HOT + 273.15 - 300.0))
    return table


def cuts(width, height, size=0.19, border=0.005, space=None):
    """Cuts that Magic's squares-grid puts in a via area (Via1 to Via4 widen the space in large arrays)."""
    if space is None:
        space = 0.29 if min(width, height) >= 1.42 else 0.22
    def along(length):
        return max(0, int((length - 2 * border + space) / (size + space) + 1e-9))
    return along(width) * along(height)


def topvia1_cuts(width, height):
    return cuts(width, height, size=0.42, border=0.1, space=0.42)


def read_geometry(path):
    geometry = {"unit": [], "strap": [], "spine": {}, "feed": {}, "param": {}}
    for line in open(path):
        words = line.split()
        if not words:
            continue
        kind = words[0]
        if kind == "unit":
            row, column = int(words[1]), int(words[2])
            geometry["unit"].append((row, column, float(words[3]), float(words[4]), words[5], words[6], words[7]))
        elif kind == "strap":
            geometry["strap"].append((int(words[1]), words[2], float(words[3]), float(words[4]), float(words[5])))
        elif kind == "spine":
            geometry["spine"][words[1]] = tuple(float(w) for w in words[2:6])
        elif kind == "feed":
            geometry["feed"][words[1]] = float(words[2])
        elif kind == "param":
            geometry["param"][words[1]] = float(words[2])
    return geometry


class Net:
    """One quad net as a tree of resistors, each edge from a child node to its parent, rooted at the feed."""

    def __init__(self, name):
        self.name = name
        self.parent = {}
        self.edges = {}

    def add(self, child, parent, parts):
        self.parent[child] = parent
        self.edges[child] = parts

    def drops(self, currents, corner):
        """Voltage of every node above the feed for currents injected at nodes (into the net)."""
        through = defaultdict(float)
        for node, current in currents.items():
            while node in self.parent:
                through[node] += current
                node = self.parent[node]
        voltage = {}

        def solve(node):
            if node not in self.parent:
                return 0.0
            if node not in voltage:
                voltage[node] = solve(self.parent[node]) + through[node] * resistance(self.edges[node], corner)
            return voltage[node]
        for node in currents:
            solve(node)
        return voltage


def resistance(parts, corner, kind=None):
    """Sum of (kind, amount, layer) parts: squares of a layer (of layers in parallel), or cuts of a via."""
    total = 0.0
    for part_kind, amount, layer in parts:
        if kind is not None and part_kind != kind:
            continue
        if isinstance(layer, tuple):
            total += amount / sum(1 / KIT[corner][each] for each in layer)
        elif "via" in layer:
            total += KIT[corner][layer] / amount
        else:
            total += amount * KIT[corner][layer]
    return total


def build(geometry):
    """Trees of the four quad nets, and each unit terminal's node."""
    param = geometry["param"]
    strap_width = param["strapwidth"]
    spine_width = param["spinewidth"]
    straps = {(row, net): (y, left, right) for row, net, y, left, right in geometry["strap"]}
    nets = {net: Net(net) for net in geometry["spine"]}
    terminals = []

    # Each net's spine: crossings in order of height, fed at the feed's height
    for net, (x0, x1, y0, y1) in geometry["spine"].items():
        tree = nets[net]
        feed = geometry["feed"][net]
        crossings = sorted((y + strap_width / 2, row) for (row, name), (y, _, _) in straps.items() if name == net)
        for side in (-1, 1):
            chain = [c for c in crossings if (c[0] - feed) * side > 0]
            chain.sort(key=lambda c: abs(c[0] - feed))
            parent, height = "feed", feed
            for y, row in chain:
                squares = abs(y - height) / (x1 - x0)
                tree.add(("spine", row), parent, [("spine", squares, "tm1")])
                parent, height = ("spine", row), y

        # Stacked Via4 and TopVia1 from each strap up to the spine
        for y, row in crossings:
            via5 = topvia1_cuts(spine_width - 0.7, strap_width - 0.1)
            tree.add(("strap", row, "cross"), ("spine", row), [("cross", via5, "topvia1")])

    # Each unit's terminals: emitter or base stub, down the strap to the spine's crossing
    emitter_width = param["emitterwidth"]
    base_width = param["basewidth"]
    by_row = defaultdict(list)
    for row, column, ux, uy, collector, base, emitter in geometry["unit"]:
        device = COLLECTOR.get(collector)
        for terminal, net in (("emitter", emitter), ("base", base)):
            if net not in nets:
                continue
            y, _, _ = straps[(row, net)]
            if terminal == "emitter":
                x = ux + emitter_width / 2
                length = y + strap_width / 2 - (uy + EMITTER_TOP)
                parts = [("unit", length / emitter_width, "m2"),
                         ("unit", cuts(emitter_width - 0.1, strap_width - 0.1), "via2")]
            else:
                x = ux + 6.0 - base_width / 2
                height = param["baselow"] - 1.02
                parts = [("unit", (x - (ux + BASE_BAR_END)) / height, "m1"),
                         ("unit", cuts(base_width - 0.1, height - 0.1), "via1"),
                         ("unit", (y + strap_width / 2 - (uy - param["baselow"])) / base_width, "m2"),
                         ("unit", cuts(base_width - 0.1, strap_width - 0.1), "via2")]
            node = ("unit", row, column, terminal)
            nets[net].add(node, ("tap", row, x), parts)
            by_row[(row, net)].append(x)
            if device:
                terminals.append((device, terminal, net, row, node))

    # Strap segments between taps and the spine, metal3 and metal4 in parallel
    for (row, net), taps in by_row.items():
        x0, x1 = geometry["spine"][net][:2]
        centre = (x0 + x1) / 2
        tree = nets[net]
        for side in (-1, 1):
            chain = sorted({x for x in taps if (x - centre) * side >= 0}, key=lambda x: abs(x - centre))
            parent, position = ("strap", row, "cross"), centre
            for x in chain:
                tree.add(("tap", row, x), parent, [("strap", abs(x - position) / strap_width, ("m3", "m4", "m5"))])
                parent, position = ("tap", row, x), x
    return nets, terminals


def mean_drop(nets, terminals, device, terminal, currents, corner):
    """Mean voltage over a device terminal's units above its net's feed."""
    net = DEVICES[device][terminal]
    nodes = [node for d, t, _, _, node in terminals if d == device and t == terminal]
    injected = defaultdict(float)
    for (d, t, n, _, node) in terminals:
        if n == net and (d, t) in currents:
            injected[node] += currents[(d, t)] / UNITS
    voltage = nets[net].drops(injected, corner)
    return sum(voltage.get(node, 0.0) for node in nodes) / len(nodes)


def self_resistance(nets, terminals, device, terminal, corner):
    return mean_drop(nets, terminals, device, terminal, {(device, terminal): 1.0}, corner)


def part_resistance(nets, terminals, device, terminal, corner, kind):
    """The share of a device's own resistance in one kind of edge (unit, strap, cross, spine)."""
    net = DEVICES[device][terminal]
    nodes = [node for d, t, _, _, node in terminals if d == device and t == terminal]
    tree = nets[net]
    through = defaultdict(float)
    for node in nodes:
        while node in tree.parent:
            through[node] += 1.0 / UNITS
            node = tree.parent[node]
    total = 0.0
    for node in nodes:
        while node in tree.parent:
            total += through[node] * resistance(tree.edges[node], corner, kind)
            node = tree.parent[node]
    return total / len(nodes)


def loop_error(nets, terminals, point, corner):
    """Wiring's share of V_BE1 + V_BE2 - V_BE3 - V_BE4 and of the product, emitter currents only."""
    _, i1, i2, i3, i4 = point
    currents = {("Q1", "emitter"): i1, ("Q2", "emitter"): i2, ("Q3", "emitter"): i3, ("Q4", "emitter"): i4}
    drop = {}
    for device in DEVICES:
        for terminal in ("emitter", "base"):
            drop[(device, terminal)] = mean_drop(nets, terminals, device, terminal, currents, corner)
    vbe = {d: drop[(d, "base")] - drop[(d, "emitter")] for d in DEVICES}
    error = vbe["Q1"] + vbe["Q2"] - vbe["Q3"] - vbe["Q4"]
    return error, 100 * error / THERMAL_VOLTAGE


def spice(nets, terminals, geometry):
    """Resistor values of the wired quad deck, typical and wcs, one per row terminal, crossing and spine segment."""
    rows = defaultdict(list)
    for device, terminal, net, row, node in terminals:
        rows[(device, row)].append((terminal, net, node))
    lines = []
    values = []

    def value(name, typical, worst):
        values.append(f".param {name} = {{wire_wcs ? {worst:.5g} : {typical:.5g}}}")
        return f"{{{name}}}"

    # Row terminal: the mean of its eight units' stubs and strap runs to the crossing
    instance = 0
    for (device, row), items in sorted(rows.items()):
        collector = {"Q1": "q1c", "Q2": "q2c", "Q3": "q3c", "Q4": "q4c"}[device]
        ends = {}
        for terminal in ("base", "emitter"):
            net = DEVICES[device][terminal]
            nodes = [node for t, n, node in items if t == terminal]
            ohms = []
            for corner in ("typ", "wcs"):
                tree = nets[net]
                through = defaultdict(float)
                for node in nodes:
                    walk = node
                    while walk in tree.parent and walk != ("strap", row, "cross"):
                        through[walk] += 1.0 / len(nodes)
                        walk = tree.parent[walk]
                total = 0.0
                for node in nodes:
                    walk = node
                    while walk in tree.parent and walk != ("strap", row, "cross"):
                        total += through[walk] * resistance(tree.edges[walk], corner)
                        walk = tree.parent[walk]
                ohms.append(total / len(nodes))
            name = f"r{device.lower()}{terminal[0]}{row}"
            ends[terminal] = f"{net}_{device.lower()}{terminal[0]}{row}"
            lines.append(f"{name} {ends[terminal]} {net}_x{row} " + value(name, *ohms))
        lines.append(f"xrow{instance} {collector} {ends['base']} {ends['emitter']} vss quad_wired_row")
        instance += 1

    # Crossings and spine segments, down to each net's feed
    for net, tree in sorted(nets.items()):
        for child, parent in sorted(tree.parent.items(), key=lambda item: (item[0][0], item[0][1])):
            if child[0] == "strap":
                row = child[1]
                ohms = [resistance(tree.edges[child], corner) for corner in ("typ", "wcs")]
                name = f"rx{net}{row}"
                lines.append(f"{name} {net}_x{row} {net}_s{row} " + value(name, *ohms))
            elif child[0] == "spine":
                row = child[1]
                ohms = [resistance(tree.edges[child], corner) for corner in ("typ", "wcs")]
                end = net if parent == "feed" else f"{net}_s{parent[1]}"
                name = f"rs{net}{row}"
                lines.append(f"{name} {net}_s{row} {end} " + value(name, *ohms))
    return values, lines


def wired_tlmult(source):
    """blocks/tlmult.spice with the quad's rows taken out and the wired quad put in."""
    text = open(source).read()
    body = re.search(r"^\.subckt tlmult (.*?)^\.ends tlmult$", text, re.S | re.M).group(0)
    kept = [line for line in body.splitlines() if not re.match(r"^xq\d_\d ", line)]
    kept = [line for line in kept if not re.match(r"^\* Device Q\d$", line)]
    kept[0] = kept[0].replace(".subckt tlmult ", ".subckt tlmult_wired ")
    kept[-1] = ".ends tlmult_wired"
    index = next(i for i, line in enumerate(kept) if line.startswith("* Drive the common base"))
    kept[index:index] = ["xquad q1c q2c q3c q4c a b c vss quad_wired", ""]
    return kept


def table(rows, header):
    widths = [max(len(str(row[i])) for row in rows + [header]) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    out = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    for row in rows:
        out.append("  ".join(str(c).ljust(w) for c, w in zip(row, widths)).rstrip())
    out.append(rule)
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("geometry", nargs="?", default="build/layout/quad_wiring.txt")
    parser.add_argument("--doc", default="doc/quad_wiring.rst")
    parser.add_argument("--spice", default="benches/lib/tlmult_wired.spice")
    parser.add_argument("--tlmult", default="blocks/tlmult.spice")
    parser.add_argument("--check", action="store_true", help="compare with the committed files, write nothing")
    arguments = parser.parse_args()
    outputs = {"doc": arguments.doc, "spice": arguments.spice}
    if arguments.check:
        for key, path in outputs.items():
            setattr(arguments, key, path + ".check")

    global KIT
    tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), TECH)
    print(f"quad_wiring: kit values from {tech}", flush=True)
    # Take the worst pairing that a corner or crossing reaches, wcs sheets at 105 C
    KIT = kit_values(tech)
    KIT["wcs"] = sheets(KIT)["wcs_hot"]
    print(f"quad_wiring: geometry from {arguments.geometry}", flush=True)
    geometry = read_geometry(arguments.geometry)
    nets, terminals = build(geometry)
    param = geometry["param"]

    # Per-device resistance, its parts and its drop at the worst current
    resistance_rows = []
    budget = []
    for device, facts in DEVICES.items():
        for terminal in ("emitter", "base"):
            net = facts[terminal]
            parts = [part_resistance(nets, terminals, device, terminal, "typ", kind)
                     for kind in ("unit", "strap", "cross", "spine")]
            typical = self_resistance(nets, terminals, device, terminal, "typ")
            worst = self_resistance(nets, terminals, device, terminal, "wcs")
            current = facts["worst"] if terminal == "emitter" else facts["worst"] / LEAST_BETA
            budget.append(worst)
            resistance_rows.append([
                device, terminal, net, *(f"{1000 * p:.1f}" for p in parts),
                f"{1000 * typical:.1f}", f"{1000 * worst:.1f}",
                f"{current * 1e6:.3g}", f"{current * typical * 1e6:.2f}", f"{current * worst * 1e6:.2f}"])
            print(f"quad_wiring: {device} {terminal} on {net}: {1000 * typical:.1f} mohm typical, "
                  f"{1000 * worst:.1f} mohm wcs", flush=True)

    loop_rows = []
    for point in POINTS:
        typical = loop_error(nets, terminals, point, "typ")
        worst = loop_error(nets, terminals, point, "wcs")
        loop_rows.append([point[0], f"{point[4] * 1e6:.3g}", f"{typical[0] * 1e6:.2f}", f"{typical[1]:.3f}",
                          f"{worst[0] * 1e6:.2f}", f"{worst[1]:.3f}"])

    kit_rows = []
    for layer in ("m1", "m2", "m3", "m4", "m5", "tm1", "tm2"):
        kit_rows.append([layer.replace("tm", "TopMetal").replace("m", "Metal"),
                         f"{1000 * KIT['typ'][layer]:.0f} mohm/sq", f"{1000 * KIT['wcs'][layer]:.0f} mohm/sq"])
    for via in ("via1", "via2", "via3", "via4", "topvia1", "topvia2"):
        name = via.replace("topvia", "TopVia").replace("via", "Via")
        kit_rows.append([name, f"{KIT['typ'][via]:.3g} ohm", f"{KIT['wcs'][via]:.3g} ohm"])

    values, lines = spice(nets, terminals, geometry)
    write_spice(arguments.spice, values, lines, wired_tlmult(arguments.tlmult))
    write_doc(arguments.doc, param, geometry, kit_rows, resistance_rows, loop_rows, max(budget))
    if not arguments.check:
        print(f"quad_wiring: wrote {arguments.doc} and {arguments.spice}", flush=True)
        return
    stale = []
    for key, path in outputs.items():
        fresh = getattr(arguments, key)
        if not os.path.exists(path) or open(path).read() != open(fresh).read():
            stale.append(path)
        os.remove(fresh)
    if stale:
        raise SystemExit(f"quad_wiring: {' and '.join(stale)} differ from the drawn layout: run make quad_wiring")
    print("quad_wiring: doc and deck agree with the drawn layout", flush=True)


def write_spice(path, values, lines, tlmult):
    out = [
        "* Quad with its drawn emitter and base wiring",
        "* Generated by doc/quad_wiring.py from build/layout/quad_wiring.txt (make layout) and",
        "* blocks/tlmult.spice. Do not edit: run make quad_wiring.",
        "",
        "* Take the wcs values wherever the kit's resistors are off typical: at ss_cold for the process, and at",
        "* ff_hot because hot wiring rises above its 27 C sheet resistance by more than bcs takes off.",
        ".param wire_wcs = {abs(rsh_rppd - 260) > 1}",
        *values,
        "",
        "* Repeat eight npn13G2 units of one quad row",
        ".subckt quad_wired_row c b e vss",
        *[f"xq{k} c b e vss npn13G2 Nx=2" for k in range(8)],
        ".ends quad_wired_row",
        "",
        "* Quad rows, straps, crossings and spines",
        ".subckt quad_wired q1c q2c q3c q4c a b c vss",
        *lines,
        ".ends quad_wired",
        "",
        *tlmult,
        "",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(out))


def write_doc(path, param, geometry, kit_rows, resistance_rows, loop_rows, worst):
    spine = geometry["spine"]
    straps = len(geometry["strap"])
    text = [
        "Quad wiring",
        "===========",
        "",
        ".. Generated by doc/quad_wiring.py from build/layout/quad_wiring.txt, which layout/core.tcl writes",
        "   (make quad_wiring). Do not edit.",
        "",
        "The emitters and bases of the translinear quad are wired so that each device (Q1 to Q4, 64 npn13G2",
        "units each) sees at most 0.2 ohm of emitter and of base wiring. Magic extracts no resistance in the",
        "wires to an npn13G2, so the extracted core puts every quad terminal on its bare net. The figures below",
        "are therefore computed by hand from the geometry that layout/core.tcl draws, and the mult_wired bench",
        "simulates them. If you change that geometry, run make quad_wiring, which builds the layout and writes",
        "this page and the wired quad deck again. make signoff fails while either differs from the layout.",
        "",
        "Wiring",
        "------",
        "",
        f"Every row of the array has a strap for each of its emitter and base nets ({straps} straps in all).",
        f"A strap is {param['strapwidth']:g} um wide and stacks Metal3, Metal4 and Metal5, joined along their",
        "whole length by Via3 and Via4. Each unit's emitter rises to its strap on a Metal2 stub",
        f"{param['emitterwidth']:g} um wide, and each base through a Via1 array and a Metal2 stub",
        f"{param['basewidth']:g} um wide, with a Via2 array at the strap. The straps of one net meet on a TopMetal1",
        f"spine of their own, {param['spinewidth']:g} um wide, through a TopVia1 array at every crossing. A",
        "TopMetal2 bar feeds each spine at the array's centre from the net's Metal4 trunk, and",
        "this feed is the only joint between the quad's wiring and the rest of its net, so that no current of",
        "another block flows through it.",
        "",
        "The nets carry these terminals:",
        "",
        *table([
            ["vss", f"{spine['vss'][0]:g} to {spine['vss'][1]:g}", "emitters of Q1 and Q4, dummies"],
            ["a", f"{spine['a'][0]:g} to {spine['a'][1]:g}", "emitters of Q2, bases of Q1"],
            ["b", f"{spine['b'][0]:g} to {spine['b'][1]:g}", "bases of Q2 and Q3"],
            ["c", f"{spine['c'][0]:g} to {spine['c'][1]:g}", "emitters of Q3, bases of Q4"],
        ], ["Net", "Spine x (um)", "Terminals"]),
        "",
        "Kit values",
        "----------",
        "",
        "Sheet and via resistances come from the kit's Magic extraction rules,",
        "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech (variants (),(lvs) for typical and",
        "(hrhc),(hrlc) for wcs). Via resistance is per cut. The typical values agree with",
        "libs.tech/parasitics/itf/sg13g2_typ.itf.",
        "",
        "The wcs column is taken at 105 C, the worst pairing that a corner or crossing reaches. The kit's",
        "process specification (SG13G2_os_process_spec.pdf, section 2.13) gives the metals' temperature",
        "coefficients about T0 = 300 K: 3400 ppm/K for Metal1, 3500 ppm/K for Metal2 to Metal5, 3700 ppm/K for",
        "TopMetal1 and 3800 ppm/K for TopMetal2. A Metal3 sheet at 105 C is therefore 27% above its 27 C value.",
        "Vias are kept at their wcs values.",
        "",
        *table(kit_rows, ["Layer", "Typical", "wcs 105 C"]),
        "",
        "Cut counts follow Magic's squares-grid rules for each via area (0.19 um cuts at 0.41 um pitch, 0.48 um",
        "in areas of 1.42 um or more, TopVia1 0.42 um at 0.84 um). They were checked against the cuts in",
        "build/layout/core.gds for every unit and crossing of the layout as committed. Strap runs take Metal3,",
        "Metal4 and Metal5 in parallel, and the TopMetal2 feed and the trunk lie outside the quad's wiring.",
        "",
        "Resistance and drop per device",
        "------------------------------",
        "",
        "Each figure is the mean voltage over a device's 64 terminals above its net's feed, per ampere of that",
        "device's own current, in mohm. The parts are the unit stubs with their vias (one per unit, 64 in",
        "parallel), the straps of the device's eight rows, the Via4 and TopVia1 crossings onto the spine, and",
        "the spine from the crossings to the feed. Straps, crossings and spine are shared: a strap of net a",
        "carries the emitter current of Q2 past the bases of Q1 in the same row, and the vss spine carries the",
        "emitter currents of Q1 and Q4 together. The drop is the worst current times the resistance. Emitter",
        "currents are at their worst operating points (Q1 at I1 = 120 uA, Q2 at I2 = 100 uA, Q3 at I3 =",
        f"180 uA, Q4 at I_out = 316 uA). Base currents are taken as the emitter current over {LEAST_BETA}, a low",
        "bound of the current gain.",
        "",
        *table(resistance_rows, ["Device", "Terminal", "Net", "Unit", "Strap", "Crossing", "Spine",
                                 "Typical", "wcs 105 C", "I (uA)", "Drop typ (uV)", "Drop wcs (uV)"]),
        "",
        f"The largest resistance at wcs and 105 C is {1000 * worst:.1f} mohm, against the budget of 200 mohm per device.",
        "",
        "Loop error",
        "----------",
        "",
        "The translinear loop sees the wiring as V_BE1 + V_BE2 - V_BE3 - V_BE4, where each V_BE is taken",
        "between the mean base and mean emitter voltages of a device, with all four emitter currents flowing",
        "at once. Drops shared by both sides of the loop cancel. The product error is that sum over the thermal",
        "voltage at 27 C.",
        "",
        *table(loop_rows, ["Point", "I_out (uA)", "Typ (uV)", "Typ (%)", "wcs 105 C (uV)", "wcs 105 C (%)"]),
        "",
        "Simulation",
        "----------",
        "",
        "benches/lib/tlmult_wired.spice is generated with this page. It holds the quad with a resistor for each",
        "row's emitter and base (the mean of its eight units' stubs and strap runs), each crossing and each spine",
        "segment, and the quad's servos and cascodes from blocks/tlmult.spice. The values are those of the",
        "table above. The parameter wire_wcs selects the wcs values at 105 C wherever the kit's resistors are",
        "off typical, which is at ss_cold and ff_hot. The bench mult_wired",
        "(benches/mult_wired.sp, in signoff/saaflowheater.toml) runs the mult sweep and the 1 mW point on it,",
        "against 1%. A row lumps the shared part of its strap into each device's resistor, which overstates",
        "the loop error slightly.",
        "",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(text))


if __name__ == "__main__":
    main()
