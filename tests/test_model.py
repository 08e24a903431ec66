"""Model bench arithmetic and the compiled model against hand-worked points."""

import math
import re
import subprocess

import numpy
import pytest

from saaflow import model, rig, spice
from saaflow.model import BASE, BLOCK_STEP, CONTROLS, ModelError, Stepper, agreement, drifted, fit, model_card, quad_starts, vtoi_fit

# Ideal blocks: I1 = 100 uS V(vctrl), R_REF 10 kohm at code 16, gain 10, no error terms
IDEAL = {name: 0.0 for name in BASE}
IDEAL.update(i2_pin=2.0, ibias_pin=0.8, vtoi_gm=100e-6, gref_main=86.6e-6, gref_leg4=13.4e-6, gref_leg3=6.7e-6,
             gref_leg2=3.35e-6, gref_leg1=1.675e-6, gref_leg0=0.8375e-6, w_gain=10.0, w_clamp=4e-3)


def test_agreement_of_a_known_difference():
    print("curves 0.2 pp apart at 100 ohm")
    assert agreement({100.0: 0.1, 2000.0: -0.2}, {100.0: 0.3, 2000.0: -0.2}) == pytest.approx(0.2)


def test_agreement_takes_the_largest_difference_of_either_sign():
    print("model above at one load and below at the other, both ways round")
    above, below = {100.0: 0.4, 1000.0: -0.1}, {100.0: 0.0, 1000.0: 0.5}
    assert agreement(above, below) == pytest.approx(0.6)
    assert agreement(below, above) == pytest.approx(0.6)
    assert agreement({100.0: 0.3, 1000.0: 0.0}, {100.0: 0.0, 1000.0: 0.1}) == pytest.approx(0.3)


@pytest.mark.parametrize("model_curve", [{100.0: 0.1}, {100.0: 0.1, 2000.0: math.nan}, {100.0: 0.1, 2000.0: "0.2"},
                                         {100.0: 0.1, 2000.0: None}, {}])
def test_a_missing_or_garbled_curve_is_refused(model_curve):
    with pytest.raises(ModelError):
        agreement(model_curve, {100.0: 0.3, 2000.0: -0.2})


def test_the_card_holds_every_parameter():
    card = model_card(IDEAL, 27.0, 3.3)
    assert card.startswith(".model driver saaflowheater")
    for name in BASE:
        assert f"+ {name}=" in card


@pytest.mark.parametrize("name, value", [("q_err", math.nan), ("x_off", "0.1m"), ("w_gain", None), ("vtoi_gm", math.inf)])
def test_a_garbled_parameter_is_refused(name, value):
    with pytest.raises(ModelError, match=name):
        model_card({**IDEAL, name: value}, 27.0, 3.3)


def test_a_missing_or_unknown_parameter_is_refused():
    short = dict(IDEAL)
    del short["z_slope"]
    with pytest.raises(ModelError, match="z_slope"):
        model_card(short, 27.0, 3.3)
    with pytest.raises(ModelError, match="q_beta"):
        model_card({**IDEAL, "q_beta": 1.0}, 27.0, 3.3)


def test_fit_recovers_a_known_line_and_refuses_too_few_points():
    x = numpy.array([0.1, 0.5, 1.0, 1.4])
    (offset, slope), residual = fit([x], 2e-4 - 3e-5 * x, "line")
    assert offset == pytest.approx(2e-4) and slope == pytest.approx(-3e-5)
    assert residual < 1e-15
    with pytest.raises(ModelError):
        fit([x[:2]], x[:2], "line")
    with pytest.raises(ModelError):
        fit([x], [1.0, math.nan, 2.0, 3.0], "line")


def test_weights_pull_the_fit_toward_the_heavier_reading():
    print("a constant through 1 and 3, unweighted and with either reading three times heavier")
    assert fit([], [1.0, 3.0], "level")[0][0] == pytest.approx(2.0)
    assert fit([], [1.0, 3.0], "level", [1.0, 3.0])[0][0] == pytest.approx(2.8)
    assert fit([], [1.0, 3.0], "level", [3.0, 1.0])[0][0] == pytest.approx(1.2)


@pytest.mark.parametrize("weights", [[1.0, 0.0, 1.0, 1.0], [1.0, -1.0, 1.0, 1.0], [1.0, math.nan, 1.0, 1.0], [1.0, 1.0]])
def test_a_zero_negative_garbled_or_short_weight_is_refused(weights):
    x = numpy.array([0.1, 0.5, 1.0, 1.4])
    with pytest.raises(ModelError, match="line"):
        fit([x], 2.0 * x, "line", weights)


def test_vtoi_fit_recovers_a_known_log_offset():
    print("I1 = 110 uS (V - 50 uV - 15 uV ln V) at the bench's control voltages")
    volts = numpy.array(CONTROLS)
    amps = 110e-6 * (volts - 50e-6 - 15e-6 * numpy.log(volts))
    params, residual = vtoi_fit(volts, amps)
    assert params["vtoi_gm"] == pytest.approx(110e-6, rel=1e-9)
    assert params["vtoi_vos"] == pytest.approx(50e-6, rel=1e-6)
    assert params["vtoi_vlog"] == pytest.approx(15e-6, rel=1e-6)
    assert residual < 1e-9


def test_vtoi_fit_of_a_plain_line_has_no_log_term():
    print("I1 = 100 uS (V + 80 uV), no log term")
    volts = numpy.array(CONTROLS)
    params, _ = vtoi_fit(volts, 100e-6 * (volts + 80e-6))
    assert params["vtoi_vos"] == pytest.approx(-80e-6, rel=1e-6)
    assert abs(params["vtoi_vlog"]) < 1e-12


@pytest.mark.parametrize("volts, amps", [([0.0, 0.1, 0.5, 1.0], [1e-9, 1e-5, 5e-5, 1e-4]),
                                         ([0.01, 0.1, 0.5, 1.0], [1e-6, -1e-5, 5e-5, 1e-4]),
                                         ([0.01, 0.1, 0.5, 1.0], [1e-6, math.nan, 5e-5, 1e-4])])
def test_vtoi_fit_refuses_a_reading_it_cannot_weigh(volts, amps):
    with pytest.raises(ModelError, match="V-to-I"):
        vtoi_fit(volts, amps)


def test_low_current_quad_points_take_the_longer_start():
    print("10 uW (I1 of 1 uA) against 50 uW, 200 uW and 1 mW")
    assert quad_starts(10e-6)[0] == "optran 1 0 0 50n 60u 20u"
    assert quad_starts(50e-6) == quad_starts(200e-6) == quad_starts(1e-3) == rig.OPTRANS


class StepSession:
    """Answers a block bench's commands as ngspice would: each probe reads the level of a source, plus time x slope."""

    PROBES = {"m_a": "i(va)", "m_b": "-i(va)", "m_v": "v(b)"}

    def __init__(self, slope=0.0, fail_steps=0):
        self.slope, self.fail_steps = slope, fail_steps
        self.levels, self.batches = {}, []

    def command(self, lines, pause=False):
        self.batches.append((lines, pause))
        for line in lines:
            if match := re.match(r"alter @(\w+)\[pwl\] = \[ (.*) \]", line):
                self.levels[match[1]] = float(match[2].split()[-1])
        if "resume" in lines and any(line.startswith("alter") for line in lines) and self.fail_steps:
            self.fail_steps -= 1
            raise spice.SimulationError("ngspice: doAnalyses: TRAN:  Timestep too small after [...]")
        output, last = [], {}
        for line in lines:
            if match := re.match(r"let (\w+) = (\S+)\[length\(time\)-1\]$", line):
                last[match[1]] = self.reading(match[2], self.stops()[-1])
            if line.startswith("print "):
                output += [f"{name} = {last[name]!r}" for name in line.split()[1:]]
        return "\n".join(output) + "\n"

    def reading(self, probe, time):
        return self.levels["va" if probe == "i(va)" else "vb"] + self.slope * time

    def stops(self):
        return [float(line.split(">")[1]) for lines, _ in self.batches for line in lines if line.startswith("stop when")]


def test_a_new_temperature_starts_a_transient_and_a_point_after_it_steps():
    print("two points at 27 C, then one at 105 C")
    session = StepSession()
    stepper = Stepper(session, "bench")
    first = stepper.read(27.0, {"va": 1e-4, "vb": 0.5}, StepSession.PROBES, "first")
    assert first == {"m_a": pytest.approx(1e-4), "m_b": pytest.approx(-1e-4), "m_v": pytest.approx(0.5)}
    start, _ = session.batches[0]
    assert "option temp=27.0" in start and "alter @va[pwl] = [ 0 0.0001 1 0.0001 ]" in start and start[-1].startswith("tran ")
    assert start[start.index("option temp=27.0") + 5] == rig.OPTRANS[0]

    second = stepper.read(27.0, {"va": 2e-4, "vb": 0.5}, StepSession.PROBES, "second")
    assert second["m_a"] == pytest.approx(2e-4)
    step, pause = session.batches[-4]
    assert pause and step[-1] == "resume"
    begin = BLOCK_STEP + 0.1 * rig.STEP_EDGE
    assert [line for line in step if line.startswith("alter")] == [
        f"alter @va[pwl] = [ 0 0.0001 {begin:.9g} 0.0001 {begin + rig.STEP_EDGE:.9g} 0.0002 1 0.0002 ]"]
    assert session.stops() == pytest.approx([0.5 * BLOCK_STEP, BLOCK_STEP, begin + 0.5 * BLOCK_STEP, begin + BLOCK_STEP])

    stepper.read(105.0, {"va": 2e-4, "vb": 0.5}, StepSession.PROBES, "hot")
    assert "option temp=105.0" in session.batches[-4][0] and "resume" not in session.batches[-4][0]
    assert stepper.points == 3 and stepper.starts == 2


def test_a_slow_point_takes_two_steps_and_a_failed_step_starts_afresh():
    print("a point read after two steps, then a step that stops on a timestep too small")
    session = StepSession(fail_steps=1)
    stepper = Stepper(session, "bench")
    stepper.read(27.0, {"va": 1e-4, "vb": 0.5}, StepSession.PROBES, "first", steps=2)
    assert session.stops() == pytest.approx([BLOCK_STEP, 2 * BLOCK_STEP])
    again = stepper.read(27.0, {"va": 3e-4, "vb": 0.5}, StepSession.PROBES, "failed", starts=("optran 0 0 0 10n 100u 60u",))
    assert again["m_a"] == pytest.approx(3e-4)
    assert "optran 0 0 0 10n 100u 60u" in session.batches[-4][0]
    assert stepper.starts == 2


def test_the_settling_figure_names_the_largest_change():
    print("readings that rise by 1 per second, so by half a step's time from half the step to its end")
    probes = {"m_a": "i(va)", "m_v": "v(b)"}
    stepper = Stepper(StepSession(slope=1.0), "bench")
    stepper.read(27.0, {"va": 1e-4, "vb": 0.5}, probes, "first")
    stepper.read(27.0, {"va": 1e-3, "vb": 0.5}, probes, "second")
    line = stepper.report()
    assert "2 points on 1 starts" in line
    assert f"{0.5 * BLOCK_STEP / (1e-4 + BLOCK_STEP) * 1e6:.3g} ppm of a current (m_a at first)" in line
    assert f"{0.5 * BLOCK_STEP * 1e6:.3g} uV (m_v at " in line
    assert stepper.moved == {"current": (0.0, None), "voltage": (0.0, None)}


def test_drift_terms_of_a_known_surface():
    print("p = 1 + 2e-3 dT - 1e-5 dT^2 + 0.05 dV")
    surface = lambda temp, vdd: 1.0 + 2e-3 * (temp - 27) - 1e-5 * (temp - 27) ** 2 + 0.05 * (vdd - 3.3)
    tables = {(temp, vdd): {name: surface(temp, vdd) for name in BASE}
              for temp, vdd in ((27, 3.3), (-40, 3.3), (105, 3.3), (27, 3.0), (27, 3.6))}
    card = drifted(tables)
    assert card["q_err"] == pytest.approx(1.0)
    assert card["q_err_t1"] == pytest.approx(2e-3)
    assert card["q_err_t2"] == pytest.approx(-1e-5)
    assert card["q_err_v"] == pytest.approx(0.05)
    del tables[105, 3.3]
    with pytest.raises(ModelError):
        drifted(tables)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osdi")
    target = folder / "saaflowheater.osdi"
    print("compiling model/saaflowheater.va")
    subprocess.run(["openvaf", str(rig.ROOT / "model" / "saaflowheater.va"), "-o", str(target)], check=True)
    return target


def model_error(compiled, folder, params, load, ctrl=1.0, monkeypatch=None):
    monkeypatch.setattr(model, "OSDI", compiled)
    with model.Model(model_card(params, 27.0, 3.3), folder) as run:
        return run.driver.error_pct(rig.Conditions(27.0, 3.3), 16, ctrl, load)


def test_ideal_blocks_give_the_reference_source_error(compiled, tmp_path, monkeypatch):
    # I2 = 100 uA + (3.3 V - 2.01 V) / 20 Mohm from the bench source, so P is 0.0645% high
    print("ideal blocks at 1 mW into 1 kohm and 100 ohm")
    expected = 100.0 * (3.3 - 2.01) / 20e6 / 100e-6
    assert model_error(compiled, tmp_path, IDEAL, 1000.0, monkeypatch=monkeypatch) == pytest.approx(expected, abs=0.002)
    assert model_error(compiled, tmp_path, IDEAL, 100.0, monkeypatch=monkeypatch) == pytest.approx(expected, abs=0.002)


def test_an_x_offset_weighs_by_the_heater_voltage(compiled, tmp_path, monkeypatch):
    # V(x) 1 mV above V_H raises I3 by 1 mV / V_H, which lowers the power by as much
    print("1 mV of X offset at 1 kohm and 100 ohm")
    base = 100.0 * (3.3 - 2.01) / 20e6 / 100e-6
    shifted = {**IDEAL, "x_off": 1e-3}
    assert model_error(compiled, tmp_path, shifted, 1000.0, monkeypatch=monkeypatch) == pytest.approx(base - 0.1, abs=0.005)
    assert model_error(compiled, tmp_path, shifted, 100.0, monkeypatch=monkeypatch) == pytest.approx(base - 0.316, abs=0.005)


def test_a_control_offset_weighs_by_the_control_voltage(compiled, tmp_path, monkeypatch):
    # 1 mV of V-to-I offset takes 2% off at 50 mV and 0.1% at 1 V
    print("1 mV of V-to-I offset at 1 V and 50 mV")
    base = 100.0 * (3.3 - 2.01) / 20e6 / 100e-6
    shifted = {**IDEAL, "vtoi_vos": 1e-3}
    assert model_error(compiled, tmp_path, shifted, 1000.0, 1.0, monkeypatch) == pytest.approx(base - 0.1, abs=0.005)
    assert model_error(compiled, tmp_path, shifted, 1000.0, 0.05, monkeypatch) == pytest.approx(base - 2.0, abs=0.01)


def test_a_log_offset_weighs_by_the_log_of_the_control(compiled, tmp_path, monkeypatch):
    # 10 uV per neper of V-to-I offset adds 46 uV at 10 mV (0.46%), 30 uV at 50 mV (0.06%) and nothing at 1 V
    print("10 uV per neper of log offset at 1 V, 50 mV and 10 mV into 1 kohm")
    base = 100.0 * (3.3 - 2.01) / 20e6 / 100e-6
    shifted = {**IDEAL, "vtoi_vlog": 10e-6}
    assert model_error(compiled, tmp_path, shifted, 1000.0, 1.0, monkeypatch) == pytest.approx(base, abs=0.002)
    assert model_error(compiled, tmp_path, shifted, 1000.0, 0.05, monkeypatch) == pytest.approx(base + 0.0599, abs=0.003)
    assert model_error(compiled, tmp_path, shifted, 1000.0, 0.01, monkeypatch) == pytest.approx(base + 0.4605, abs=0.005)
