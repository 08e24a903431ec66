"""layout/latchup.py on small layouts written here: N+ active near and far from a substrate tie."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# One tie (P+ active, 1 um x 4 um) at the origin and one N+ active box (left, right) in um, 2 um tall
WRITE = """
import sys
import klayout.db as db
path, left, right = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("probe")
um = lambda *box: db.DBox(*box)
cell.shapes(layout.layer(1, 0)).insert(um(0, 0, 1, 4))
cell.shapes(layout.layer(14, 0)).insert(um(-0.03, -0.03, 1.03, 4.03))
cell.shapes(layout.layer(1, 0)).insert(um(left, 1, right, 3))
layout.write(path)
"""


def check(tmp_path, left, right, cell="probe"):
    gds = tmp_path / "probe.gds"
    subprocess.run([PYTHON_EXE, "-c", WRITE, str(gds), str(left), str(right)], check=True)
    return subprocess.run([PYTHON_EXE, str(ROOT / "layout/latchup.py"), str(tmp_path), cell],
                          capture_output=True, text=True)


def test_active_within_reach_passes(tmp_path):
    run = check(tmp_path, 3.0, 18.0)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "latchup probe: 0 parts" in run.stdout


def test_far_part_of_a_shape_that_reaches_the_tie_fails(tmp_path):
    # The kit's deck passes this shape, because part of it lies within 20 um of the tie
    run = check(tmp_path, 3.0, 30.0)
    assert run.returncode == 1
    assert "latchup probe: 1 parts" in run.stdout
    left = float(run.stdout.split("at (")[1].split(",")[0])
    assert 20.5 < left < 21.5


def test_missing_cell_fails(tmp_path):
    run = check(tmp_path, 3.0, 18.0, cell="nokit_cell")
    assert run.returncode == 1
    assert "could not be checked" in run.stdout
