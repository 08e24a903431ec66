"""Verilog-A model of the driver, its parameters from block simulations."""

import dataclasses
import math
import numbers
import os
from pathlib import Path

import numpy

from . import rig, spice

OSDI = rig.ROOT / "build" / "model" / "saaflowheater.osdi"

# Parameters of model/saaflowheater.va that the blocks set, each with its drift terms _t1, _t2 and _v
BASE = ("i2_pin", "ibias_pin", "vtoi_gm", "vtoi_vos", "vtoi_vlog", "q_err", "q_i1", "q_i3", "q_iout", "x_off", "x_slope",
        "z_err", "z_slope", "gref_main", "gref_leg4", "gref_leg3", "gref_leg2", "gref_leg1", "gref_leg0", "gref_vc",
        "w_gain", "w_iout", "w_vout", "w_clamp")
DRIFTS = ("_t1", "_t2", "_v")
R_PIN = 100.0

# Operating points of the quad and CCII bench: (power, heater), spanning I1, I3 and I_out of the grid
# The stepped bench walks them in this order, with I1 falling, so that no step drops I1 by more than a factor of five.
QUAD_POINTS = ((1e-3, 100.0), (1e-3, 1000.0), (1e-3, 2000.0), (200e-6, 5000.0), (50e-6, 2000.0), (50e-6, 100.0),
               (10e-6, 100.0))

# Start of the quad bench below 2 uA of I1
# The i1 and i3 servos are still moving after the 30 us start at I1 = 1 uA and 105 C, where it read V(x) 0.49 mV
# and I_out 1.6% away from a 60 us start, which a 120 us start confirms within 0.004 mV and 0.002%. At 5 uA
# the two starts agree within 0.01 mV and 0.01%.
SETTLE_BELOW = 2e-6
SETTLED_STARTS = ("optran 1 0 0 50n 60u 20u", *rig.OPTRANS[1:])

# Light bench points: control voltages, Wilson input and output, R_REF code and voltage
CONTROLS = (0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0)
MIRROR_POINTS = tuple((math.sqrt(power / load) / 10.0, math.sqrt(power * load))
                      for power in (10e-6, 50e-6, 200e-6, 1e-3) for load in (100.0, 500.0, 2000.0, 5000.0)
                      if math.sqrt(power * load) <= 1.6)
LEGS = ((0, 1.0), (1, 1.0), (2, 1.0), (4, 1.0), (8, 1.0), (16, 1.0), (16, 0.1), (16, 0.5), (16, 1.5))

# Heater voltage range that the block benches span, and so the model's
V_HEAT_MAX = 1.6

# I1 = 0.1 A/W x P, from 1 V of control at 1 mW
AMPS_PER_WATT = 0.1

QUAD_DECK = """* quad and CCII block bench
.include "{header}"
.include "{netlist}"
.include "{root}/benches/lib/sources.spice"
vdd vdd 0 dc {{vdd}} pwl(0 {{vdd}} 1 {{vdd}})
xibias vdd ibias refsrc iset=10u
xbias vdd 0 ibias vbn vbp bias

* I1 from a source of 20 Mohm, I2 from the bench reference, through ammeters
ii1 vdd s1 dc 100u pwl(0 100u 1 100u)
r1src vdd s1 20meg
vm1 s1 i1 0
xi2 vdd s2 refsrc iset=100u
vm2 s2 i2 0

* core, CCII output stage and R_REF at code 16, heater voltage forced at hsense
xcore vdd 0 i1 i1 i2 i2 i3 i3 iout hsense x o1 o2 vbn vbp core
xout vdd 0 o1 o2 x z gate gate vbn vbp ccii_out
vm3 z i3 0
vmx x xr 0
xref xr 0 vdd 0 0 0 0 rtrim
vh hsense 0 dc 1 pwl(0 1 1 1)

* Wilson mirror as the quad's load, its output at the heater voltage
* The copy is held at the heater voltage, as at balance, by a follower of its own, so that vmh reads
* the heater current alone.
vmo win iout 0
xwilson vdd 0 win win heat vbn vbp rset wilson
vmh hsense heat 0
eset rset 0 hsense 0 1
.end
"""

LIGHT_DECK = """* V-to-I, Wilson and R_REF block benches
.include "{header}"
.include "{netlist}"
.include "{root}/benches/lib/sources.spice"
vdd vdd 0 dc {{vdd}} pwl(0 {{vdd}} 1 {{vdd}})

* V-to-I with its bias, control behind 1 kohm, I1 into the quad's input level
xibias_v vdd ibias_v refsrc iset=10u
vmb ibias_v ibias_vm 0
xbias_v vdd 0 ibias_vm vbn_v vbp_v bias
vctl ctl 0 dc 1 pwl(0 1 1 1)
rctl ctl vctrl 1k
xvtoi vdd 0 vctrl i1 drv drv vbn_v vbp_v vtoi
vi1 i1 0 dc 1.44 pwl(0 1.44 1 1.44)

* Wilson with its bias, fed by a sink of 20 Mohm through an ammeter, output forced
* As a plain dc source, iw left the transient start at tt with the Wilson's output 15 to 830 ppm below the dc solution
* that gmin stepping finds. As a PWL source it starts within 0.1 ppm of it.
xibias_w vdd ibias_w refsrc iset=10u
xbias_w vdd 0 ibias_w vbn_w vbp_w bias
iw wsink 0 dc 100u pwl(0 100u 1 100u)
rw wsink 0 20meg
vmw win wsink 0
xwilson vdd 0 win win wout vbn_w vbp_w wset wilson
vout wout 0 dc 1 pwl(0 1 1 1)
* copy at the output voltage, outside vout, which reads the heater current
eset wset 0 wout 0 1

* Wilson pulled far past its range by an NMOS, output into 1 ohm, for the clamp
xwilson_clamp vdd 0 cin cin cout vbn_w vbp_w cset wilson
xn_pull cin vdd 0 0 sg13_hv_nmos w=100u l=0.45u ng=4 as=10.4p ad=7.6p ps=62.72u pd=53.52u
vmc cout cload 0
rclamp cload 0 1
* copy into 100 ohm, 100 times the load, as R_SET
rset_clamp cset 0 100

* R_REF alone, x forced, trim pins at 0 or vdd
vxr xr 0 dc 1 pwl(0 1 1 1)
xref xr 0 r4 r3 r2 r1 r0 rtrim
vr4 r4 0 dc 0 pwl(0 0 1 0)
vr3 r3 0 dc 0 pwl(0 0 1 0)
vr2 r2 0 dc 0 pwl(0 0 1 0)
vr1 r1 0 dc 0 pwl(0 0 1 0)
vr0 r0 0 dc 0 pwl(0 0 1 0)
.end
"""

MODEL_DECK = """* saaflowheater Verilog-A model in the driver's bench
.control
pre_osdi {osdi}
.endc
{bench}{card}
.end
"""

# The model is static: Newton with gmin and source stepping finds its operating point, and a transient is the fallback
MODEL_STARTS = ("optran 1 1 1 50n 30u 10u",)


class ModelError(ValueError):
    """A parameter or curve that is missing, not a number, or does not fit."""


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ModelError(f"{name} is {value!r}, not a finite number")
    return float(value)


def fit(columns, target, name, weights=None):
    """Least-squares coefficients of target over the columns (a constant first), and the largest residual.

    With weights, each reading's residual is scaled by its weight, and the largest residual is weighted too.
    """
    columns = [numpy.asarray(column, dtype=float) for column in columns]
    target = numpy.asarray(target, dtype=float)
    matrix = numpy.column_stack([numpy.ones_like(target), *columns])
    scale = numpy.ones_like(target) if weights is None else numpy.asarray(weights, dtype=float)
    if not all(numpy.all(numpy.isfinite(values)) for values in (matrix, target, scale)):
        raise ModelError(f"the {name} readings hold a value that is not a finite number")
    if scale.shape != target.shape or numpy.any(scale <= 0):
        raise ModelError(f"the {name} weights must be one positive number for each reading")
    if len(target) <= matrix.shape[1]:
        raise ModelError(f"{len(target)} {name} readings cannot fit {matrix.shape[1]} coefficients")
    coefficients, *_ = numpy.linalg.lstsq(matrix * scale[:, None], target * scale, rcond=None)
    return coefficients, float(numpy.max(numpy.abs((matrix @ coefficients - target) * scale)))


def vtoi_fit(volts, amps):
    """vtoi_gm, vtoi_vos and vtoi_vlog of I1 = gm (V - vos - vlog ln V), and the largest relative residual.

    Each reading is weighted by 1 / I1, because the power error follows the relative error of I1.
    """
    volts, amps = numpy.asarray(volts, dtype=float), numpy.asarray(amps, dtype=float)
    if numpy.any(volts <= 0) or numpy.any(amps <= 0):
        raise ModelError("the V-to-I readings need a positive control voltage and current")
    (intercept, slope, per_neper), residual = fit([volts, numpy.log(volts)], amps, "V-to-I", 1.0 / amps)
    return {"vtoi_gm": slope, "vtoi_vos": -intercept / slope, "vtoi_vlog": -per_neper / slope}, residual


# Block simulations

# Stepped block benches: one transient per temperature walks a bench through its points
# Each change of a source is a ramp of rig.STEP_EDGE, and the point is read BLOCK_STEP after the change began and
# again at half that, which gives the settling figure.
BLOCK_STEP = 40e-6

# Quad points below 10 uA of I1 take two steps
# At 105 C (ff_hot) I3 was still 2 ppm from its settled value 40 us after V_H fell to 71 mV at I1 = 5 uA, and
# 1000 ppm 40 us after I1 fell to 1 uA (1 ppm after 80 us).
TWO_STEPS_BELOW = 10e-6

QUAD_PROBES = {"m_i1": "i(vm1)", "m_i2": "i(vm2)", "m_i3": "i(vm3)", "m_ix": "i(vmx)", "m_io": "i(vmo)", "m_ih": "-i(vmh)",
               "m_vx": "v(x)", "m_vh": "v(hsense)", "m_vi2": "v(i2)", "m_vi1": "v(i1)"}
LIGHT_PROBES = {"m_vc": "v(vctrl)", "m_i1": "i(vi1)", "m_vb": "v(ibias_vm)", "m_ib": "i(vmb)", "m_iw": "i(vmw)",
                "m_ih": "i(vout)", "m_vo": "v(wout)", "m_ir": "-i(vxr)", "m_vr": "v(xr)", "m_clamp": "i(vmc)"}


class Stepper:
    """Sets a block bench's sources and reads its probes, along one transient per temperature."""

    def __init__(self, session, name, twice=""):
        self.session, self.name, self.twice = session, name, twice
        self.temp, self.levels, self.now = None, None, 0.0
        self.points = self.starts = 0
        # Largest change from half the step to its end: relative for a current, in volts for a voltage
        self.moved = {"current": (0.0, None), "voltage": (0.0, None)}

    def _start(self, temp, levels, until, starts):
        """A new transient at this temperature, started at the levels and held at until."""
        setup = [f"option temp={temp}", *[f"alter {source} dc={value}" for source, value in levels.items()],
                 *[f"alter @{source}[pwl] = [ 0 {value} 1 {value} ]" for source, value in levels.items()]]
        for attempt, optran in enumerate(starts):
            try:
                self._run([*setup, optran], until, f"tran 50n 1 0 {rig.STEP_TMAX:g}")
                self.starts += 1
                return
            except spice.SimulationError as error:
                failed = "Transient op failed" in str(error) or "Timestep too small" in str(error)
                if attempt == len(starts) - 1 or not failed:
                    raise
                print(f"{self.name}: {error.args[0].split(' after ')[0]}; trying {starts[attempt + 1]}", flush=True)

    def _ramps(self, levels, begin):
        return [f"alter @{source}[pwl] = [ 0 {self.levels[source]} {begin:.9g} {self.levels[source]} {begin + rig.STEP_EDGE:.9g} {value} 1 {value} ]"
                for source, value in levels.items() if value != self.levels[source]]

    def _run(self, lines, until, go):
        self.session.command(["delete all", *lines, f"stop when time > {until:.9g}", go], pause=True)

    def _last(self, probes):
        """Probes at the last time point. meas prints only seven digits, so the values are taken by print."""
        lines = [f"let {name} = {probe.lstrip('-')}[length(time)-1]" for name, probe in probes.items()]
        read = spice.values(self.session.command([*lines, "print " + " ".join(probes)]), list(probes))
        return {name: -read[name] if probe.startswith("-") else read[name] for name, probe in probes.items()}

    def read(self, temp, levels, probes, where, steps=1, starts=rig.OPTRANS):
        """Probes {name: vector, or -vector} at the levels {source: value}, read steps x BLOCK_STEP after the change."""
        step = steps * BLOCK_STEP
        half = None
        if self.temp == temp and self.levels is not None:
            begin = self.now + 0.1 * rig.STEP_EDGE
            try:
                self._run(self._ramps(levels, begin), begin + 0.5 * step, "resume")
                half = self._last(probes)
                self._run([], begin + step, "resume")
            except spice.SimulationError as error:
                if "Timestep too small" not in str(error):
                    raise
                print(f"{self.name}: {error.args[0].split(' after ')[0]}; starting {where} afresh", flush=True)
                half = None
        if half is None:
            begin = 0.0
            self._start(temp, levels, 0.5 * step, starts)
            half = self._last(probes)
            self._run([], step, "resume")
        final = self._last(probes)
        self.temp, self.levels, self.now = temp, dict(levels), begin + step

        # Settling figure
        for name, value in final.items():
            kind = "current" if probes[name].lstrip("-").startswith("i(") else "voltage"
            change = abs(value - half[name]) / (abs(value) if kind == "current" else 1.0)
            if change >= self.moved[kind][0]:
                self.moved[kind] = (change, f"{name} at {where}")
        self.points += 1
        return final

    def report(self):
        """The bench's stepped transient so far, and its settling figures; the figures start again after it."""
        current, voltage = self.moved["current"], self.moved["voltage"]
        line = (f"{self.name} stepped: {self.points} points on {self.starts} starts, each read {BLOCK_STEP * 1e6:g} us after its change"
                + (f" ({self.twice}: twice that)" if self.twice else "") + "; largest change from half the step to its end "
                f"{current[0] * 1e6:.3g} ppm of a current ({current[1]}), {voltage[0] * 1e6:.3g} uV ({voltage[1]})")
        self.moved = {"current": (0.0, None), "voltage": (0.0, None)}
        return line


def quad_starts(power):
    """Starts of the quad bench's operating point at a power: the longer one where I1 is below SETTLE_BELOW."""
    return SETTLED_STARTS if AMPS_PER_WATT * power < SETTLE_BELOW else rig.OPTRANS


def quad_readings(stepper, conditions):
    """Currents and voltages of the quad and CCII bench at QUAD_POINTS."""
    readings = []
    for power, load in QUAD_POINTS:
        levels = {"vdd": conditions.vdd, "ii1": AMPS_PER_WATT * power, "vh": math.sqrt(power * load)}
        slow = AMPS_PER_WATT * power < TWO_STEPS_BELOW
        where = f"{power * 1e6:g} uW into {load:g} ohm"
        readings.append(stepper.read(conditions.temp, levels, QUAD_PROBES, where, 2 if slow else 1, quad_starts(power)))
    return readings


def light_readings(stepper, conditions, i1_level):
    """V-to-I, Wilson and R_REF readings, one point of each at every step."""
    count = max(len(CONTROLS), len(MIRROR_POINTS), len(LEGS))
    readings = []
    for index in range(count):
        control = CONTROLS[min(index, len(CONTROLS) - 1)]
        current, voltage = MIRROR_POINTS[min(index, len(MIRROR_POINTS) - 1)]
        code, level = LEGS[min(index, len(LEGS) - 1)]
        levels = {"vdd": conditions.vdd, "vctl": control, "vi1": i1_level, "iw": current, "vout": voltage, "vxr": level}
        levels.update({f"vr{bit}": conditions.vdd if (code >> bit) & 1 else 0 for bit in range(5)})
        where = f"point {index + 1}"
        reading = stepper.read(conditions.temp, levels, LIGHT_PROBES, where)
        reading.update(control=control, current=current, voltage=voltage, code=code, level=level)
        readings.append(reading)
    return readings


def derive(quad, light):
    """Model parameters at one condition from the block readings, and the largest residual of each fit."""
    params, residuals = {}, {}

    # Reference pins
    params["i2_pin"] = float(numpy.mean([point["m_vi2"] - R_PIN * point["m_i2"] for point in quad]))
    params["ibias_pin"] = float(numpy.mean([point["m_vb"] - R_PIN * point["m_ib"] for point in light]))

    # V-to-I converter: I1 = gm (V - vos - vlog ln V)
    controls = {point["control"]: point for point in light}
    volts = [controls[control]["m_vc"] for control in CONTROLS]
    amps = [controls[control]["m_i1"] for control in CONTROLS]
    converter, residuals["vtoi_rel"] = vtoi_fit(volts, amps)
    params.update(converter)

    # Quad residual, linear in its currents
    i1 = numpy.array([point["m_i1"] for point in quad])
    i2 = numpy.array([point["m_i2"] for point in quad])
    i3 = numpy.array([point["m_i3"] for point in quad])
    iout = numpy.array([point["m_io"] for point in quad])
    ideal = i1 * i2 / i3
    (params["q_err"], params["q_i1"], params["q_i3"], params["q_iout"]), residuals["quad"] = fit(
        [i1, i3, ideal], iout / ideal - 1.0, "quad")

    # CCII X follower and Z copy
    vh = numpy.array([point["m_vh"] for point in quad])
    vx = numpy.array([point["m_vx"] for point in quad])
    ix = numpy.array([point["m_ix"] for point in quad])
    (params["x_off"], params["x_slope"]), residuals["x_v"] = fit([vh], vx - vh, "X follower")
    (params["z_err"], params["z_slope"]), residuals["z"] = fit([vx], i3 / ix - 1.0, "Z copy")

    # R_REF: code 16 over its voltage for the coefficient, each leg at 1 V
    legs = {(point["code"], point["level"]): point["m_ir"] / point["m_vr"] for point in light}
    levels = [level for code, level in LEGS if code == 16]
    (conductance, slope), residuals["gref_s"] = fit([levels], [legs[16, level] for level in levels], "R_REF")
    params["gref_vc"] = slope / conductance
    scale = 1.0 / (1.0 + params["gref_vc"] * 1.0)
    params["gref_main"] = legs[0, 1.0] * scale
    for bit in range(5):
        params[f"gref_leg{bit}"] = (legs[1 << bit, 1.0] - legs[0, 1.0]) * scale

    # Wilson gain over its current and output voltage
    mirror = {(point["current"], point["voltage"]): point for point in light}
    points = [mirror[key] for key in MIRROR_POINTS]
    (gain, per_amp, per_volt), residuals["wilson"] = fit(
        [[point["m_iw"] for point in points], [point["m_vo"] - 1.0 for point in points]],
        [point["m_ih"] / point["m_iw"] for point in points], "Wilson")
    params["w_gain"], params["w_iout"], params["w_vout"] = gain, per_amp / gain, per_volt / gain
    params["w_clamp"] = float(numpy.mean([point["m_clamp"] for point in light]))
    return {name: _finite(params[name], name) for name in BASE}, residuals


def characterize(quad_stepper, light_stepper, conditions):
    """Model parameters at one temperature and supply, from the blocks."""
    print(f"blocks at {conditions.temp:g} C, {conditions.vdd:g} V", flush=True)
    quad = quad_readings(quad_stepper, conditions)
    i1_level = float(numpy.mean([point["m_vi1"] for point in quad if point["m_i1"] > 50e-6]))
    light = light_readings(light_stepper, conditions, i1_level)
    print(quad_stepper.report(), flush=True)
    print(light_stepper.report(), flush=True)
    params, residuals = derive(quad, light)
    print("fit residuals: " + ", ".join(f"{name} {value:.3g}" for name, value in residuals.items()), flush=True)
    return params


@dataclasses.dataclass
class Blocks:
    """The block benches of the model in two ngspice sessions on the corner's netlist."""

    folder: Path
    header: str
    netlist: str

    def __enter__(self):
        self.quad = spice.Session(QUAD_DECK.format(header=self.header, netlist=self.netlist, root=rig.ROOT), self.folder, "model_quad")
        self.light = spice.Session(LIGHT_DECK.format(header=self.header, netlist=self.netlist, root=rig.ROOT), self.folder, "model_light")
        self.quad_stepper = Stepper(self.quad, "quad bench", f"I1 below {TWO_STEPS_BELOW * 1e6:g} uA")
        self.light_stepper = Stepper(self.light, "light bench")
        return self

    def __exit__(self, *exception):
        self.quad.close()
        self.light.close()

    def parameters(self, conditions):
        return characterize(self.quad_stepper, self.light_stepper, conditions)


def blocks_from_signoff():
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("this bench runs under signoff, which sets SIGNOFF_HEADER and SIGNOFF_NETLIST")
    return Blocks(Path(os.environ.get("SIGNOFF_DIR", ".")), header, netlist)


# Temperature and supply terms

def drifted(tables, tnom=27.0, vnom=3.3):
    """Parameters with drift terms from tables {(temp, vdd): parameters}.

    p is taken at (tnom, vnom), p_v from tnom at two other supplies, and p_t1 and p_t2 from the quadratic
    through vnom at tnom and two other temperatures.
    """
    supplies = sorted(vdd for temp, vdd in tables if temp == tnom and vdd != vnom)
    temps = sorted(temp for temp, vdd in tables if vdd == vnom and temp != tnom)
    if len(supplies) != 2 or len(temps) != 2 or (tnom, vnom) not in tables:
        raise ModelError(f"drift terms need {tnom:g} C at {vnom:g} V and two other supplies, and {vnom:g} V at two other temperatures")
    low, high = supplies
    cold, hot = (temp - tnom for temp in temps)
    card = {}
    for name in BASE:
        centre = tables[tnom, vnom][name]
        rise_cold = tables[temps[0], vnom][name] - centre
        rise_hot = tables[temps[1], vnom][name] - centre
        curve = (rise_hot / hot - rise_cold / cold) / (hot - cold)
        card[name] = centre
        card[name + "_t1"] = rise_hot / hot - curve * hot
        card[name + "_t2"] = curve
        card[name + "_v"] = (tables[tnom, high][name] - tables[tnom, low][name]) / (high - low)
    return card


def model_card(params, tnom, vnom, name="driver"):
    """The .model line of the compiled model; every parameter of BASE must be there as a finite number."""
    missing = [key for key in BASE if key not in params]
    if missing:
        raise ModelError(f"the model card lacks {', '.join(missing)}")
    known = set(BASE) | {key + drift for key in BASE for drift in DRIFTS}
    if unknown := sorted(set(params) - known):
        raise ModelError(f"the model has no parameter {', '.join(unknown)}")
    values = {"tnom": _finite(tnom, "tnom"), "vnom": _finite(vnom, "vnom"), "r_pin": R_PIN}
    values.update({key: _finite(value, key) for key, value in params.items()})
    lines = [f".model {name} saaflowheater"] + [f"+ {key}={value:.10g}" for key, value in values.items()]
    return "\n".join(lines)


class Model:
    """The compiled model in the driver's bench, read as rig.Driver reads the transistors."""

    def __init__(self, card, folder, name="model"):
        if not OSDI.is_file():
            raise SystemExit(f"{OSDI} is missing: build it with make model")
        deck = MODEL_DECK.format(osdi=OSDI, bench=rig.bench("ndut", "driver", "3.3"), card=card)
        self.session = spice.Session(deck, folder, name)
        self.driver = rig.Driver(self.session, starts=MODEL_STARTS)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.session.close()


# Curves

def agreement(model_curve, transistor_curve):
    """Largest |model - transistors| in percentage points over the loads of two error curves {R_H: error %}."""
    if not transistor_curve or set(model_curve) != set(transistor_curve):
        raise ModelError(f"the curves cover different loads: {sorted(model_curve)} and {sorted(transistor_curve)}")
    return max(abs(_finite(model_curve[load], f"model error at {load:g} ohm") - _finite(transistor_curve[load], f"transistor error at {load:g} ohm"))
               for load in transistor_curve)


def in_range(power, load):
    """Whether the heater voltage stays within the pins' range, which the block benches span."""
    return math.sqrt(power * load) <= V_HEAT_MAX + 1e-9
