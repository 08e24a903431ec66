"""Port trunks of the drawn blocks, read from their GDS for layout/top.tcl."""
import sys

import klayout.db as db

METAL4 = (50, 0)
METAL4_LABEL = (50, 25)


def trunks(path, name):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(name)
    if cell is None:
        raise SystemExit(f"ports: {path} has no cell {name}")
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*METAL4))).merged()
    found = {}
    for shape in cell.shapes(layout.layer(*METAL4_LABEL)).each():
        if not shape.is_text():
            continue
        text = shape.text
        point = db.Point(text.x, text.y)
        hits = [polygon.bbox() for polygon in metal.each() if polygon.inside(point) or polygon.bbox().contains(point)]
        if len(hits) != 1:
            raise SystemExit(f"ports: label {text.string} of {name} lies on {len(hits)} metal4 shapes")
        found[text.string] = hits[0]
    return cell.bbox(), found, layout.dbu


def main():
    folder, blocks = sys.argv[1], sys.argv[2:]
    lines = []
    for name in blocks:
        box, found, dbu = trunks(f"{folder}/{name}.gds", name)
        lines.append(f"bbox {name} {box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f}")
        for port, trunk in found.items():
            lines.append(f"trunk {name} {port} {trunk.left * dbu:.3f} {trunk.bottom * dbu:.3f} "
                         f"{trunk.right * dbu:.3f} {trunk.top * dbu:.3f}")
        print(f"ports: {name} has {len(found)} ports", flush=True)
    with open(f"{folder}/ports.txt", "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
