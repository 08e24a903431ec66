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


class SteppedSession:
    """Answers a stepped transient: tracks the levels each PWL sets after its ramp, and reads them back at a time.

    fail_steps and fail_starts make that many resumes or optran starts stop on a timestep too small.
    """

    def __init__(self, fail_steps=0, fail_starts=0):
        self.fail_steps, self.fail_starts = fail_steps, fail_starts
        self.commands, self.trans, self.ramp_starts = [], 0, 0
        self.pwl = {}

    def level(self, source, time):
        points = self.pwl[source]
        value = points[0][1]
        for at, level in points:
            if at <= time:
                value = level
        return value

    def command(self, lines, pause=False):
        self.commands += lines
        for line in lines:
            if line.startswith("alter @"):
                source = line[len("alter @"):line.index("[")]
                numbers = [float(word) for word in line.split("= [")[1].rstrip(" ]").split()]
                self.pwl[source] = list(zip(numbers[0::2], numbers[1::2]))
            if line.startswith("tran "):
                self.trans += 1
                if "alter @vdd[pwl] = [ 0 0 3e-05 3.3 1 3.3 ]" in lines:
                    self.ramp_starts += 1
                elif self.fail_starts:
                    self.fail_starts -= 1
                    raise rig.spice.SimulationError("ngspice: doAnalyses: TRAN:  Timestep too small after")
            if line == "resume" and self.fail_steps:
                self.fail_steps -= 1
                raise rig.spice.SimulationError("ngspice: doAnalyses: TRAN:  Timestep too small after")
        if lines and lines[0].startswith("meas tran st_vs"):
            time = float(lines[0].split("at=")[1])
            ctrl, load = self.level("vctrl", time), self.level("vload", time)
            vs = (load * 1e-3 * ctrl * (1 + FakeSession.error_pct(ctrl, load) / 100)) ** 0.5
            return f"st_vs = {vs!r}\nst_ih = {vs / load!r}\nst_vc = {ctrl!r}\n"
        return ""


def test_stepped_points_share_one_transient():
    session = SteppedSession()
    driver = rig.SteppedDriver(session)
    for load in LOADS:
        assert driver.error_pct(HERE, 16, 1.0, load) == pytest.approx(FakeSession.error_pct(1.0, load))
    assert driver.error_pct(HERE, 16, 0.05, 100.0) == pytest.approx(FakeSession.error_pct(0.05, 100.0))
    assert session.trans == 1 and session.commands.count("resume") == len(LOADS)
    assert "6 points on 1 starts" in driver.report()


def test_stepped_driver_reads_each_point_at_the_end_of_its_step():
    session = SteppedSession()
    driver = rig.SteppedDriver(session)
    driver.error_pct(HERE, 16, 1.0, 100.0)
    driver.error_pct(HERE, 16, 1.0, 2000.0)
    reads = [float(line.split("at=")[1]) for line in session.commands if line.startswith("meas tran st_vs")]
    assert reads[0] == pytest.approx(rig.STEP_TIME)
    assert reads[2] == pytest.approx(rig.STEP_TIME + 0.1 * rig.STEP_EDGE + rig.STEP_TIME)


def test_a_new_temperature_starts_a_new_transient():
    session = SteppedSession()
    driver = rig.SteppedDriver(session)
    driver.error_pct(HERE, 16, 1.0, 1000.0)
    driver.error_pct(rig.Conditions(-40.0, 3.0), 16, 1.0, 1000.0)
    assert session.trans == 2


def test_a_failed_step_starts_that_point_afresh():
    session = SteppedSession(fail_steps=1)
    driver = rig.SteppedDriver(session)
    driver.error_pct(HERE, 16, 1.0, 1000.0)
    assert driver.error_pct(HERE, 16, 1.0, 100.0) == pytest.approx(FakeSession.error_pct(1.0, 100.0))
    assert session.trans == 2


def test_failed_optran_starts_fall_back_to_a_supply_ramp():
    session = SteppedSession(fail_starts=len(rig.OPTRANS))
    driver = rig.SteppedDriver(session)
    assert driver.error_pct(HERE, 16, 1.0, 1000.0) == pytest.approx(FakeSession.error_pct(1.0, 1000.0))
    assert session.ramp_starts == 1


def test_a_failure_other_than_a_timestep_is_raised():
    class Broken(SteppedSession):
        def command(self, lines, pause=False):
            if "resume" in lines:
                raise rig.spice.SimulationError("ngspice: no such vector st_vs")
            return super().command(lines, pause)

    driver = rig.SteppedDriver(Broken())
    driver.error_pct(HERE, 16, 1.0, 1000.0)
    with pytest.raises(rig.spice.SimulationError, match="no such vector"):
        driver.error_pct(HERE, 16, 1.0, 100.0)


def test_stepped_trim_bits_follow_the_code():
    session = SteppedSession()
    driver = rig.SteppedDriver(session)
    driver.error_pct(HERE, 21, 1.0, 1000.0)
    assert [session.level(f"vbit{bit}", 1.0) for bit in (4, 3, 2, 1, 0)] == [1, 0, 1, 0, 1]
    with pytest.raises(ValueError):
        driver.error_pct(HERE, 32, 1.0, 1000.0)
