"""Views of the cells as the benches report them."""

from pathlib import Path

import pytest

from saaflow import rig

CASES = Path(__file__).parent / "cases"


def test_views_tell_extracted_from_schematic():
    assert rig.views(CASES / "cells_mixed.spice") == {"core": "extracted", "ccii_out": "schematic", "bias": "schematic"}


def test_describe_names_both_views():
    text = rig.describe({"core": "extracted", "ccii_out": "schematic", "bias": "schematic"})
    assert text == "extracted core; schematic of bias, ccii_out"


def test_describe_all_schematic():
    assert rig.describe({"core": "schematic"}) == "schematic of core"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit):
        rig.views(tmp_path / "absent.spice")


def test_netlist_without_cells_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* The cells of bench power\n.subckt core vdd vss\n.ends core\n")
    with pytest.raises(SystemExit):
        rig.views(garbled)


def test_corner_name_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(SystemExit):
        rig.corner_name()
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    assert rig.corner_name() == "ss_cold"


class FakeSession:
    """Answers the driver's commands as ngspice would, from a power error that the load and level set."""

    def __init__(self, folder, sweep_fails=False):
        self.folder, self.sweep_fails = folder, sweep_fails
        self.commands, self.ops = [], 0
        self.ctrl, self.load = 1.0, 1000.0

    @staticmethod
    def error_pct(ctrl, load):
        return ctrl + load / 1000

    def reading(self, ctrl, load):
        vs = (load * 1e-3 * ctrl * (1 + self.error_pct(ctrl, load) / 100)) ** 0.5
        return vs, vs / load, ctrl

    def command(self, lines):
        self.commands += lines
        for line in lines:
            if line.startswith("alter vctrl dc="):
                self.ctrl = float(line.split("=")[1])
            if line.startswith("alter vload dc="):
                self.load = float(line.split("=")[1])
        if "op" in lines:
            self.ops += 1
            vs, ih, vc = self.reading(self.ctrl, self.load)
            return f"pw_vs = {vs!r}\npw_ih = {ih!r}\npw_vc = {vc!r}\n"
        if any(line.startswith("dc ") for line in lines):
            if self.sweep_fails:
                raise rig.spice.SimulationError("ngspice: doAnalyses: TRAN:  Timestep too small")
            words = next(line for line in lines if line.startswith("dc ")).split()
            low, high, step = map(float, words[2:5])
            levels = [float(words[6]) + index * float(words[8]) for index in range(2)] if len(words) > 5 else [self.ctrl]
            rows = ["v-sweep v(hsense) i(vheat) v(vctrl) v(rset)"]
            for ctrl in levels:
                for load in [low + index * step for index in range(round((high - low) / step) + 1)]:
                    rows.append(" ".join(repr(value) for value in (load, *self.reading(ctrl, load), load)))
            (self.folder / "grid.dat").write_text("\n".join(rows) + "\n")
        return ""


LOADS = (100.0, 200.0, 500.0, 1000.0, 2000.0)
HERE = rig.Conditions(27.0, 3.3)


def test_reuse_reads_a_repeated_point_back(tmp_path):
    session = FakeSession(tmp_path)
    driver = rig.Driver(session, reuse=True)
    first = driver.error_pct(HERE, 16, 1.0, 1000.0)
    assert driver.error_pct(HERE, 16, 1.0, 1000.0) == first
    driver.error_pct(HERE, 17, 1.0, 1000.0)
    assert session.ops == 2


def test_without_reuse_every_point_is_simulated(tmp_path):
    session = FakeSession(tmp_path)
    driver = rig.Driver(session)
    driver.error_pct(HERE, 16, 1.0, 1000.0)
    driver.error_pct(HERE, 16, 1.0, 1000.0)
    assert session.ops == 2
