"""The whole driver in its bench, as the command benches and a tester see it."""

import dataclasses
import os
from pathlib import Path

from . import measure, spice
from .trim import TrimLaw

ROOT = Path(__file__).resolve().parent.parent

# Operating points come from a 30 us transient with a 10 us supply ramp, with Newton skipped
# Newton, gmin and source stepping from nothing all fail on the closed loop, whose servos start only from a ramp.
# Where the transient stops on a timestep too small, Newton and then slower ramps with finer steps are tried in turn.
OPTRANS = ("optran 1 0 0 50n 30u 10u", "optran 0 0 0 20n 60u 30u", "optran 0 0 0 10n 100u 60u")
OPTRAN = OPTRANS[0]

# Trim at 27 C and 3.3 V, at 1 mW into 1 kohm
TRIM_TEMP, TRIM_VDD, TRIM_CTRL, TRIM_LOAD = 27.0, 3.3, 1.0, 1000.0

DECK = """* saaflowheater command bench
.include "{header}"
.include "{netlist}"
.include "{root}/blocks/saaflowheater.spice"
{bench}.end
"""

# Trim bits at code 16 and the fixture's references and control
FIXTURE = """vbit4 bit4 0 dc 1
vbit3 bit3 0 dc 0
vbit2 bit2 0 dc 0
vbit1 bit1 0 dc 0
vbit0 bit0 0 dc 0
xfixture vdd ctrl bit4 bit3 bit2 bit1 bit0 vctrl iref2 ibias t4 t3 t2 t1 t0 fixture
"""

BENCH = """.include "{root}/benches/lib/sources.spice"
.include "{root}/benches/lib/fixture.spice"
.include "{root}/benches/lib/heater.spice"
vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vctrl ctrl 0 dc 1
{fixture}{name} vdd 0 heat hsense vctrl iref2 ibias t4 t3 t2 t1 t0{pins} {cell}
vheat heat film 0
vload rload 0 dc 1k pwl(0 1k 1 1k)
xheater film hsense 0 rload heater_ctl
"""

# The transistor driver's constant-temperature pins, held in constant-power mode; the model has none
CT_PINS = " mode rset cct"
CP_MODE = """vlmode lmode 0 dc 0
xctpins vdd lmode mode rset cct ctpins
"""


def bench(name, cell, vdd="{vdd}", pins=""):
    """The driver's bench (supply, control, trim bits, references and heater) around one instance.

    pins are the instance's constant-temperature pins (CT_PINS), which the bench then holds in constant-power mode.
    """
    return BENCH.format(root=ROOT, name=name, cell=cell, vdd=vdd, pins=pins, fixture=FIXTURE) + (CP_MODE if pins else "")


@dataclasses.dataclass(frozen=True)
class Conditions:
    temp: float
    vdd: float


def corner_conditions():
    """The corner that signoff runs this command at."""
    try:
        return Conditions(float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        raise SystemExit(f"this bench runs under signoff, which sets SIGNOFF_TEMP and SIGNOFF_VDD: {error}") from None


def corner_name():
    """The name of the corner that signoff runs this command at."""
    try:
        return os.environ["SIGNOFF_CORNER"]
    except KeyError:
        raise SystemExit("this bench runs under signoff, which sets SIGNOFF_CORNER") from None


def views(netlist=None):
    """How signoff gave each cell, from the title it writes above the cell in the netlist: {cell: view}."""
    netlist = Path(netlist or os.environ.get("SIGNOFF_NETLIST", ""))
    try:
        lines = netlist.read_text().splitlines()
    except OSError as error:
        raise SystemExit(f"cannot read the cells' netlist: {error}") from None
    found = {}
    for line in lines[1:]:
        if line.startswith("* ") and not line.startswith("* The cells"):
            name, _, rest = line[2:].partition(",")
            found[name.strip()] = "extracted" if "extracted" in rest else "schematic"
    if not found:
        raise SystemExit(f"{netlist} names no cell")
    return found


def describe(views):
    """'extracted core, schematic of bias, ccii_out' from views()."""
    extracted = sorted(name for name, view in views.items() if view == "extracted")
    schematic = sorted(name for name, view in views.items() if view != "extracted")
    parts = [f"extracted {', '.join(extracted)}"] if extracted else []
    parts += [f"schematic of {', '.join(schematic)}"] if schematic else []
    return "; ".join(parts)


def open_session(name, text=None):
    """An ngspice session on the driver, with the corner's models and the listed cells.

    text is the bench around the driver, by default the constant-power bench of bench(). The supply is a PWL
    source, which Driver holds flat for operating points and a start-up bench ramps from 0 V.
    """
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("this bench runs under signoff, which sets SIGNOFF_HEADER and SIGNOFF_NETLIST")
    deck = DECK.format(header=header, netlist=netlist, root=ROOT, bench=text or bench("xdut", "saaflowheater", pins=CT_PINS))
    session = spice.Session(deck, folder, name)
    session.command([OPTRAN])
    return session


def started(session, commands, starts=OPTRANS):
    """Run commands that begin with an operating point, under each start in turn until one finishes."""
    for attempt, optran in enumerate(starts):
        try:
            return session.command([optran, *commands])
        except spice.SimulationError as error:
            if attempt == len(starts) - 1 or "Transient op failed" not in str(error):
                raise
            print(f"operating point: {error.args[0].split(' after ')[0]}; trying {starts[attempt + 1]}", flush=True)


class Driver:
    """Sets the driver's conditions and reads its power."""

    def __init__(self, session, law=TrimLaw(), starts=OPTRANS, reuse=False):
        self.session, self.law, self.starts = session, law, starts
        # Each operating point starts from nothing, so a point asked for again is read back, not simulated
        self.known = {} if reuse else None

    def set(self, conditions, code=16, ctrl=1.0, load=None, step=None):
        """Temperature, supply, trim code, control voltage and heater (a resistance, or a (low, high, time) step)."""
        if not 0 <= code < self.law.codes:
            raise ValueError(f"trim code {code} is outside 0 to {self.law.codes - 1}")
        commands = []
        if step:
            low, high, at = step
            commands.append(f"alter @vload[pwl] = [ 0 {low} {at} {low} {at + 100e-9} {high} 1 {high} ]")
        else:
            commands.append(f"alter @vload[pwl] = [ 0 {load} 1 {load} ]")
        commands.append(f"alter vload dc={load if load else step[0]}")
        commands += [f"option temp={conditions.temp}", f"alter vdd dc={conditions.vdd}", f"alter vctrl dc={ctrl}"]
        # The transient operating point reads the PWL at time zero, so hold it at the supply
        commands.append(f"alter @vdd[pwl] = [ 0 {conditions.vdd} 1 {conditions.vdd} ]")
        commands += [f"alter vbit{bit} dc={(code >> bit) & 1}" for bit in range(5)]
        self.session.command(commands)

    def error_pct(self, conditions, code, ctrl, load):
        """Power error at one point, from an operating point."""
        point = (conditions, code, ctrl, load)
        if self.known is not None and point in self.known:
            return self.known[point]
        self.set(conditions, code, ctrl, load)
        text = started(self.session, ["op", "let pw_vs = v(hsense)", "let pw_ih = i(vheat)", "let pw_vc = v(vctrl)", "print pw_vs pw_ih pw_vc"], self.starts)
        read = spice.values(text, ["pw_vs", "pw_ih", "pw_vc"])
        error = measure.power_error_pct(read["pw_vs"], read["pw_ih"], read["pw_vc"])
        if self.known is not None:
            self.known[point] = error
        return error

    def trim_measure(self):
        """The production measurement: power error at 1 mW into 1 kohm, 27 C and 3.3 V, at a code."""
        return lambda code: self.error_pct(Conditions(TRIM_TEMP, TRIM_VDD), code, TRIM_CTRL, TRIM_LOAD)



# Stepped transients: one transient walks the started driver through a bench's points.
# Each change of load, control, supply or trim code is a ramp of STEP_EDGE, and the point is read STEP_TIME after
# the change began, once the loops are quiet; a transient time step of at most STEP_TMAX keeps each step cheap.
# The point is also read at half its step, and the larger difference is printed as the bench's settling figure.
# A transient stops only at a temperature, which needs a start of its own, or where it fails: then that point starts
# afresh, under each of OPTRANS and then a plain transient up a supply ramp from 0 V, which starts circuits whose
# transient operating point does not finish.
STEP_TIME = 40e-6
STEP_EDGE = 1e-6
STEP_TMAX = 0.5e-6
RAMP_START = ("tran 50n", 80e-6, 30e-6)   # the plain start: step, time read at and supply ramp
SOURCES = ("vload", "vctrl", "vdd", "vbit4", "vbit3", "vbit2", "vbit1", "vbit0")


class SteppedDriver:
    """Sets the driver's conditions and reads its power, as Driver, along one transient per temperature."""

    def __init__(self, session, law=TrimLaw(), starts=OPTRANS, reuse=False, step_time=None):
        self.session, self.law, self.starts = session, law, starts
        self.step_time = step_time or STEP_TIME
        self.known = {} if reuse else None
        self.temp, self.levels, self.now = None, None, 0.0
        # The largest change of a reading between half its step and its end, in percentage points
        self.settle_pp, self.settle_at = 0.0, None
        self.points = self.starts_run = 0

    @staticmethod
    def _levels(conditions, code, ctrl, load):
        bits = [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
        return dict(zip(SOURCES, [load, ctrl, conditions.vdd, *bits]))

    def _read(self, at):
        names = ["st_vs", "st_ih", "st_vc"]
        probes = ["v(hsense)", "i(vheat)", "v(vctrl)"]
        text = self.session.command([f"meas tran {name} find {probe} at={at:.9g}" for name, probe in zip(names, probes)])
        read = spice.values(text, names)
        return measure.power_error_pct(read["st_vs"], read["st_ih"], read["st_vc"])

    def _start(self, conditions, levels):
        """A new transient at this temperature, settled at the levels; returns the time that its first step ends."""
        flat = [f"alter @{source}[pwl] = [ 0 {value} 1 {value} ]" for source, value in levels.items()]
        setup = [f"option temp={conditions.temp}", *[f"alter {source} dc={value}" for source, value in levels.items()], *flat]
        tran = f"tran 50n 1 0 {STEP_TMAX:g}"
        for optran in self.starts:
            try:
                self.session.command(["delete all", *setup, optran, f"stop when time > {self.step_time:.9g}", tran], pause=True)
                self.starts_run += 1
                return self.step_time
            except spice.SimulationError as error:
                if "Transient op failed" not in str(error) and "Timestep too small" not in str(error):
                    raise
                print(f"stepped start: {error.args[0].split(' after ')[0]}; trying the next start", flush=True)
        # A supply ramp from 0 V at fine steps all along, under uic: without it the transient op at 0 V failed as the
        # optran starts did (ss_cold samples 33, 41 and 49 of the extracted core). The ramp is 30 us, because a 10 us
        # one stops on a timestep too small in a quad unit of ss_cold sample 1, and the six other samples of the
        # pretrim_mc row that reach this start read the same pretrim error to four digits from either ramp.
        step, read_at, ramp = RAMP_START
        vdd = levels["vdd"]
        self.session.command(["delete all", *setup, "optran 0 0 0 50n 30u 10u", "alter vdd dc=0", f"alter @vdd[pwl] = [ 0 0 {ramp:.9g} {vdd} 1 {vdd} ]",
                              f"stop when time > {read_at:.9g}", f"{step} 1 0 {step.split()[1]} uic"], pause=True)
        self.starts_run += 1
        print(f"stepped start: plain transient up a {ramp * 1e6:g} us supply ramp, read at {read_at * 1e6:g} us", flush=True)
        return read_at

    def _step(self, levels):
        """Move the running transient to the levels; returns the time that the step ends."""
        begin = self.now + 0.1 * STEP_EDGE
        ramps = [f"alter @{source}[pwl] = [ 0 {self.levels[source]} {begin:.9g} {self.levels[source]} {begin + STEP_EDGE:.9g} {value} 1 {value} ]"
                 for source, value in levels.items() if value != self.levels[source]]
        end = begin + self.step_time
        self.session.command(["delete all", *ramps, f"stop when time > {end:.9g}", "resume"], pause=True)
        return begin, end

    def error_pct(self, conditions, code, ctrl, load):
        """Power error at one point, read at the end of its step."""
        point = (conditions, code, ctrl, load)
        if self.known is not None and point in self.known:
            return self.known[point]
        if not 0 <= code < self.law.codes:
            raise ValueError(f"trim code {code} is outside 0 to {self.law.codes - 1}")
        levels = self._levels(conditions, code, ctrl, load)
        begin = None
        if self.temp == conditions.temp and self.levels is not None:
            try:
                begin, end = self._step(levels)
            except spice.SimulationError as error:
                if "Timestep too small" not in str(error):
                    raise
                print(f"stepped point: {error.args[0].split(' after ')[0]}; starting this point afresh", flush=True)
        if begin is None:
            end = self._start(conditions, levels)
            begin = 0.0
        self.temp, self.levels, self.now = conditions.temp, levels, end
        error = self._read(end)
        half = self._read(begin + 0.5 * (end - begin))
        if abs(error - half) >= self.settle_pp:
            self.settle_pp, self.settle_at = abs(error - half), point
        self.points += 1
        if self.known is not None:
            self.known[point] = error
        return error

    def trim_measure(self):
        """The production measurement: power error at 1 mW into 1 kohm, 27 C and 3.3 V, at a code."""
        return lambda code: self.error_pct(Conditions(TRIM_TEMP, TRIM_VDD), code, TRIM_CTRL, TRIM_LOAD)

    def report(self):
        """The line that a bench prints of its stepped transient."""
        return (f"stepped: {self.points} points on {self.starts_run} starts, each read {self.step_time * 1e6:g} us after its change; "
                f"largest change from half the step to its end {self.settle_pp:.4f} pp" + (self._where() if self.settle_at else ""))

    def _where(self):
        conditions, code, ctrl, load = self.settle_at
        return f", at {1e3 * ctrl:g} uW into {load:g} ohm, code {code}, {conditions.temp:g} C and {conditions.vdd:g} V"
