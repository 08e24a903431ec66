"""Kit PCells of the drawn blocks, one GDS each under build/layout/pcells."""
import os
import shutil
import sys
import tempfile

# The kit's PCell library writes its preprocessed modules to the temporary folder under fixed
# names and deletes them again, so two builds at once (two faults) race there: give it one of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="pcells-")

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [kit, kit + "/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# name: (pcell, parameters)
CELLS = {
    "npn2": ("npn13G2", {"Nx": 2}),
    "ptap": ("ptap1", {"w": "1u", "l": "4u"}),
    "ntap": ("ntap1", {"w": "1u", "l": "4u"}),
    "ntap_w138": ("ntap1", {"w": "138u", "l": "1u"}),
    "cmim40": ("cmim", {"w": "40u", "l": "40u"}),
    "cmim45": ("cmim", {"w": "45u", "l": "45u"}),
    "cmim60": ("cmim", {"w": "60u", "l": "60u"}),
    "cmim26": ("cmim", {"w": "26u", "l": "26u"}),
    "cmim36p5": ("cmim", {"w": "36.5u", "l": "36.5u"}),
    "rppd_w4_l9p5": ("rppd", {"w": "4u", "l": "9.5u", "b": 0}),
    "rppd_w0p5_l200": ("rppd", {"w": "0.5u", "l": "200u", "b": 0}),
    "cmim65": ("cmim", {"w": "65u", "l": "65u"}),
    "runit": ("rppd", {"w": "1u", "l": "19.2u", "b": 0}),
    "cmim20": ("cmim", {"w": "20u", "l": "20u"}),
    "cmim58": ("cmim", {"w": "58u", "l": "58u"}),
    "rppd_w1_l80": ("rppd", {"w": "1u", "l": "80u", "b": 0}),
    "rppd_w1_l19": ("rppd", {"w": "1u", "l": "19u", "b": 0}),
    "cmim66p535": ("cmim", {"w": "66.535u", "l": "66.535u"}),
    "cmim44p72": ("cmim", {"w": "44.72u", "l": "44.72u"}),
    "rppd_w1_l45": ("rppd", {"w": "1u", "l": "45u", "b": 0}),
    "rppd_w1_l55": ("rppd", {"w": "1u", "l": "55u", "b": 0}),
    "rppd_w0p5_l45": ("rppd", {"w": "0.5u", "l": "45u", "b": 0}),
}


def mos_name(kind, width, length, fingers):
    return f"{kind}_w{width:g}_l{length:g}_ng{fingers}".replace(".", "p")


# (kind, w in um, l in um, ng), one per distinct size that the block scripts place
MOS = [
    ("nmos", 10, 1, 1), ("nmos", 2.5, 2, 1), ("nmos", 20, 2, 1), ("nmos", 60, 0.5, 6),
    ("nmos", 40, 0.5, 4), ("nmos", 400, 0.5, 40), ("nmos", 1, 2.5, 1), ("nmos", 1, 6, 1), ("nmos", 1.5, 6, 1),
    ("nmos", 4, 4, 1), ("nmos", 25, 12, 1), ("nmos", 0.5, 2, 1),
    ("pmos", 20, 0.5, 2), ("pmos", 10, 2, 1), ("pmos", 5, 2, 1), ("pmos", 2.5, 2, 1),
    ("pmos", 15, 8, 1), ("pmos", 20, 6, 1),
    ("nmos", 5, 2, 1), ("nmos", 20, 2, 2), ("pmos", 8, 1, 1), ("pmos", 8, 2, 1),
    ("pmos", 200, 0.5, 10), ("pmos", 20, 0.5, 1), ("pmos", 800, 1, 100),
    ("nmos", 32, 0.45, 8), ("nmos", 16, 0.45, 4), ("nmos", 8, 0.45, 2), ("nmos", 4, 0.45, 1), ("nmos", 2, 0.45, 1),
    ("pmos", 125, 4, 5), ("nmos", 160, 20, 8), ("nmos", 80, 20, 4), ("nmos", 20, 1, 1), ("pmos", 80, 8, 4),
    ("pmos", 20, 1, 1), ("nmos", 50, 1, 2), ("nmos", 100, 1, 4), ("pmos", 500, 2, 10), ("pmos", 200, 1, 4),
    ("nmos", 1, 0.45, 1), ("pmos", 2, 0.45, 1), ("pmos", 8, 0.45, 1), ("pmos", 2, 2, 1), ("pmos", 4, 2, 1),
    ("pmos", 50, 4, 2), ("nmos", 5, 5, 1), ("nmos", 20, 5, 4),
    ("pmos", 2, 8, 1), ("pmos", 100, 1, 5), ("pmos", 120, 2.8, 6), ("nmos", 10, 2, 1),
    ("nmos", 2, 1, 1), ("pmos", 4, 1, 1),
    ("pmos", 20, 4, 1), ("nmos", 80, 40, 4), ("nmos", 40, 4, 2), ("pmos", 1, 2, 1), ("nmos", 10, 4, 1),
    ("nmos", 80, 4, 4), ("pmos", 20, 20, 1), ("pmos", 40, 2, 2), ("pmos", 1, 20, 1), ("nmos", 4, 20, 1),
    ("nmos", 2, 2, 1),
]
for kind, width, length, fingers in MOS:
    pcell = "nmosHV" if kind == "nmos" else "pmosHV"
    CELLS[mos_name(kind, width, length, fingers)] = (
        pcell, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers})

    # A row of substrate tie from the nmos's left tap across its active, for an nmos whose far parts lie
    # out of 20 um of that tap (LU.b); layout/common.tcl places it above the gates, and below a wide, tall one
    active = fingers * (length + 0.38) + 0.3
    if kind == "nmos" and (active > 14.0 or width / fingers > 16.0):
        CELLS["ptaprow_" + mos_name(kind, width, length, fingers)] = (
            "ptap1", {"w": f"{active + 4.0:.2f}u", "l": "1u"})


def make(name, pcell, params, folder):
    layout = pya.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"no PCell {pcell} in SG13_dev")
    # Copy into a plain cell so that the GDS holds no library proxies
    plain = layout.create_cell(name)
    plain.copy_tree(variant)
    for index in [c.cell_index() for c in layout.each_cell() if c.cell_index() != plain.cell_index()]:
        if layout.is_valid_cell_index(index):
            layout.delete_cell(index)
    layout.write(os.path.join(folder, name + ".gds"))


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pcells"
    os.makedirs(folder, exist_ok=True)
    for name, (pcell, params) in CELLS.items():
        print(f"pcell {name}", flush=True)
        make(name, pcell, params, folder)
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)


if __name__ == "__main__":
    main()
