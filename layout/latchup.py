"""Rule LU.b on each part of N+ active, for the drawn blocks and the macro that make layout writes.

The kit's deck flags an N+ active shape only when the whole shape lies out of 20 um of a substrate tie; the
rule bounds the space from any portion of it. This check takes the kit's layers and derivations (N+ active
in PWell, a tie as P+ active in PWell), grows the ties by 20 um in the deck's own 0.5 um steps, and counts
the parts of N+ active left outside. It prints one line a cell and exits non-zero on any part, or on a cell
that it cannot read.

Usage: $PYTHON_EXE layout/latchup.py build/layout CELL [CELL ...]
"""
import os
import sys

import klayout.db as db

LIMIT_UM = 20.0
STEP_UM = 0.5
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)


def parts(path, name):
    """Boxes in um of the parts of N+ active in PWell that lie out of LIMIT_UM of a substrate tie."""
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{path} has no cell {name}")

    def layer(number):
        index = layout.find_layer(*number)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    activ, psd = layer(ACTIV), layer(PSD)
    if activ.is_empty():
        raise ValueError(f"{path}: cell {name} has no active")
    pwell = db.Region(cell.bbox()) - layer(PWELL_BLOCK) - layer(NWELL)
    nactive = (activ - (psd + layer(NSD_BLOCK))) & pwell
    reach = (activ & psd) & pwell
    step = round(STEP_UM / layout.dbu)
    for _ in range(round(LIMIT_UM / STEP_UM)):
        reach = reach.sized(step, step, 2)
    dbu = layout.dbu
    return [(b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)
            for b in (p.bbox() for p in (nactive - reach).each())]


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    folder, failed = argv[1], False
    for name in argv[2:]:
        try:
            found = parts(os.path.join(folder, name + ".gds"), name)
        except (OSError, RuntimeError, ValueError) as error:
            print(f"latchup {name}: could not be checked: {error}")
            failed = True
            continue
        print(f"latchup {name}: {len(found)} parts of N+ active out of {LIMIT_UM:g} um of a substrate tie (LU.b)")
        for box in found[:10]:
            print("  at ({:.3f}, {:.3f}) to ({:.3f}, {:.3f}) um".format(*box))
        failed |= bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
