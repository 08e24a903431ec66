"""The whole driver in its bench, as the command benches and a tester see it."""

import dataclasses
import os
from pathlib import Path

from . import measure, spice
from .trim import TrimLaw

ROOT = Path(__file__).resolve().parent.parent

# Operating points start from a 30 us transient with a 10 us supply ramp
# Newton, gmin and source stepping all fail on the closed loop, whose servos start only from a ramp.
# reset forgets this setting, so it is given again after each reset.
OPTRAN = "optran 0 0 0 50n 30u 10u"

# Trim at 27 C and 3.3 V, at 1 mW into 1 kohm
TRIM_TEMP, TRIM_VDD, TRIM_CTRL, TRIM_LOAD = 27.0, 3.3, 1.0, 1000.0

DECK = """* saaflowheater command bench
.include "{header}"
.include "{netlist}"
.include "{root}/blocks/saaflowheater.spice"
.include "{root}/benches/lib/sources.spice"
.include "{root}/benches/lib/fixture.spice"
.include "{root}/benches/lib/heater.spice"
.param load_low=1k load_high=1k load_step=1
{supply}
vctrl ctrl 0 dc 1
vbit4 bit4 0 dc 1
vbit3 bit3 0 dc 0
vbit2 bit2 0 dc 0
vbit1 bit1 0 dc 0
vbit0 bit0 0 dc 0
xfixture vdd ctrl bit4 bit3 bit2 bit1 bit0 vctrl iref2 ibias t4 t3 t2 t1 t0 fixture
xdut vdd 0 heat hsense vctrl iref2 ibias t4 t3 t2 t1 t0 saaflowheater
vheat heat film 0
xheater film hsense 0 heater_step rlow={{load_low}} rhigh={{load_high}} tstep={{load_step}}
.end
"""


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


def open_session(name, ramp=None):
    """An ngspice session on the driver, with the corner's models and the listed cells.

    With a ramp, the transient brings the supply up from 0 V in that many seconds; operating points use the DC value.
    """
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("this bench runs under signoff, which sets SIGNOFF_HEADER and SIGNOFF_NETLIST")
    supply = "vdd vdd 0 dc {vdd}" + (f" pwl(0 0 {ramp} {{vdd}})" if ramp else "")
    deck = DECK.format(header=header, netlist=netlist, root=ROOT, supply=supply)
    session = spice.Session(deck, folder, name)
    session.command([OPTRAN])
    return session


class Driver:
    """Sets the driver's conditions and reads its power."""

    def __init__(self, session, law=TrimLaw()):
        self.session, self.law = session, law
        self.load = None

    def set(self, conditions, code=16, ctrl=1.0, load=None, step=None):
        """Temperature, supply, trim code, control voltage and heater (a resistance, or a (low, high, time) step)."""
        if not 0 <= code < self.law.codes:
            raise ValueError(f"trim code {code} is outside 0 to {self.law.codes - 1}")
        # Change the heater first, since reset takes back every alter
        commands, heater = [], step or (load, load, 1.0)
        if heater != self.load:
            commands += [f"alterparam load_low={heater[0]}", f"alterparam load_high={heater[1]}", f"alterparam load_step={heater[2]}", "reset", OPTRAN]
            self.load = heater
        commands += [f"option temp={conditions.temp}", f"alter vdd dc={conditions.vdd}", f"alter vctrl dc={ctrl}"]
        commands += [f"alter vbit{bit} dc={(code >> bit) & 1}" for bit in range(5)]
        self.session.command(commands)

    def error_pct(self, conditions, code, ctrl, load):
        """Power error at one point, from an operating point."""
        self.set(conditions, code, ctrl, load)
        text = self.session.command(["op", "let pw_vs = v(hsense)", "let pw_ih = i(vheat)", "let pw_vc = v(vctrl)", "print pw_vs pw_ih pw_vc"])
        read = spice.values(text, ["pw_vs", "pw_ih", "pw_vc"])
        return measure.power_error_pct(read["pw_vs"], read["pw_ih"], read["pw_vc"])

    def trim_measure(self):
        """The production measurement: power error at 1 mW into 1 kohm, 27 C and 3.3 V, at a code."""
        return lambda code: self.error_pct(Conditions(TRIM_TEMP, TRIM_VDD), code, TRIM_CTRL, TRIM_LOAD)
