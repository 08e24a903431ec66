"""Constant-temperature mode on the whole driver: the film held at R_SET / N, its transients and limits."""

import os
import sys

import numpy

from . import measure, rig, spice
from .measure import WaveformError
from .trim import trim

N = 100
ALPHA = 3.5e-3
OVERHEAT = 20.0
G_ZERO, G_FULL = 20e-6, 40e-6
FILMS = (100.0, 2000.0)
FLOWS = ((0.0, "zero flow"), (1.0, "full flow"))

# User's loop network: the zero R C at the film's slowest tau, 100 us
LOOP_C, LOOP_R = 68e-12, 1.47e6

# User's balance capacitor across R_SET
C_SET = 0.2e-12

# R_SET beyond any film for an open set resistor, and a milliohm for a shorted one
OPEN, SHORT = 1e12, 1e-3

RAMP = 10e-6
FINE_SPAN, FINE_STEP = 40e-6, 20e-9
# Settling of a hold point from its preset, and the window its reading averages over
HOLD_STOP, WINDOW = 600e-6, 20e-6
MAX_STEP = 0.5e-6
# A hold point is read once it has settled, so its transient may take 2 us steps; the transient rows keep MAX_STEP
HOLD_STEP = 2e-6

BENCH = """.include "{root}/benches/lib/sources.spice"
.include "{root}/benches/lib/fixture.spice"
.include "{root}/benches/lib/film.spice"
vdd vdd 0 dc {{vdd}} pwl(0 {{vdd}} 1 {{vdd}})
vctrl ctrl 0 dc 1 pwl(0 1 1 1)
{fixture}vlmode lmode 0 dc 1 pwl(0 1 1 1)
bmode dmode 0 v=v(vdd)*v(lmode)
rmode dmode mode 1k
xdut vdd 0 heat hsense vctrl iref2 ibias t4 t3 t2 t1 t0 mode rset cct saaflowheater
vheat heat filmf 0
vr0 r0 0 dc 100
vflow flow 0 dc 0 pwl(0 0 1 0)
xfilm filmf hsense 0 r0 flow dt film
vrval rval 0 dc 10.7k
xset rset 0 rval setres
cset rset 0 {c_set}
rzero cct cctz {loop_r}
cloop cctz 0 {loop_c}
* Preset of the film's overheat and of the loop capacitor over the first 20 us of a run
* A hold point then starts near its balance and settles in a fraction of the time from cold. The
* preset is released well before the reading, and a start from cold (ct_start) has none.
vpre pre 0 dc 0 pwl(0 1 20u 1 21u 0 1 0)
vgrid grid 0 dc 0 pwl(0 0 1 0)
rgrid grid 0 1k
vtpre tpre 0 dc 20
vcpre cpre 0 dc 0.4
bpreheat 0 dt i=v(pre)*1m*(v(tpre)-v(dt))
bprecct 0 cctz i=v(pre)*10u*(v(cpre)-v(cctz))
"""


# The open top with a Tian probe at cct, R_0, flow and R_SET as parameters
# The transient start ramps R_0 with the supply, which it needs: with the film at its full resistance
# from the first step it stopped on a timestep too small in a Q1 unit. The start is far shorter than the
# film's 100 us, so presets pull the film and the capacitor to the balance while the supply rises, and
# their pull fades with the 3 us of rlag and clag after it, to about 20 nS on the thermal node by the end
# of the start. The ac analysis then works within 0.6 K and 2% of the balance. Presets with a dead band,
# a cubic law or a 20 us fade over a 300 us start stopped on a timestep too small, or crawled, at tt and
# ff_hot on the 2 kohm film.
LOOP_BENCH = """.include "{root}/benches/lib/sources.spice"
.include "{root}/benches/lib/fixture.spice"
.include "{root}/benches/lib/film.spice"
.param r0=100 flow=1 rval=10.7k vbalance=0.8
vdd vdd 0 dc {{vdd}}
vctrl ctrl 0 dc 1
{fixture}bmode mode 0 v=v(vdd)
vrval rval 0 dc {{rval}}
xset rset 0 rval setres
cset rset 0 {c_set}
rzero cct cctz {loop_r}
cloop cctz 0 {loop_c}
vheat heat filmf 0
vr0 r0 0 dc {{r0}}
vflow flow 0 dc {{flow}}
xfilm filmf hsense 0 r0 flow dt film
xdut vdd 0 heat hsense vctrl iref2 ibias t4 t3 t2 t1 t0 mode rset cct i1 i1 iref2 i3 i3 xgate xgate vgate vgate cctd
+ saaflowheater_open
vprobe cctd cct dc 0 ac 0
iprobe 0 cct dc 0 ac 0
rlag vdd lag 3k
clag lag 0 1n
bpreheat 0 dt i=50m*max(v(vdd) - v(lag), 0)/3.3*(20 - v(dt))
bprecct 0 cctz i=500u*max(v(vdd) - v(lag), 0)/3.3*({{vbalance}} - v(cctz))
"""

# Starts of the loop's operating point, tried in turn: the CP benches' 50 ns steps and 10 us ramp, then
# a slower ramp
LOOP_STARTS = ("optran 1 0 0 50n 50u 10u", "optran 1 0 0 20n 60u 30u")

# ctamp alone in constant-temperature mode, its output held at V(cct) = 0.8 V
# The output conductance is a few nA/V, so the currents need tolerances below the driver's
GAIN_BENCH = """.include "{root}/benches/lib/sources.spice"
.option reltol=1e-5 abstol=1e-14
vsup vdd 0 dc {{vdd}}
xref vdd ibias refsrc iset=10u
xbias vdd 0 ibias vbn vbp bias
vhs hsense 0 dc 0.2
vdiff rset hsense dc 0
vctl vctrl 0 dc 1
vout cct 0 dc 0.8
xamp vdd 0 vdd rset hsense vctrl cct cct vbn vbp ctamp
"""
GAIN_CM = (0.2, 0.9, 1.6)


def r_set(r0):
    """The bench's R_SET: N times the film at 20 K of overheat."""
    return N * r0 * (1 + ALPHA * OVERHEAT)


def g_th(flow):
    return G_ZERO + (G_FULL - G_ZERO) * flow


def balance(flow):
    """Overheat and V(cct) of a film held at 20 K."""
    return OVERHEAT, g_th(flow) * OVERHEAT / measure.WATTS_PER_VOLT


def bench_text(text=BENCH):
    return text.format(root=rig.ROOT, loop_r=LOOP_R, loop_c=LOOP_C, c_set=C_SET, fixture=rig.FIXTURE)


def _changes(value):
    """The times at which a PWL point list (or a constant) starts a change."""
    if not isinstance(value, (list, tuple)):
        return []
    return [(time, level) for (time, level), (_, after) in zip(value, value[1:]) if after != level]


def pwl(*points):
    """A PWL vector for alter, from (time, value) pairs."""
    return "[ " + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + " ]"


class Film:
    """Sets the film, R_SET, mode and control of the constant-temperature bench, and runs it."""

    def __init__(self, session, conditions):
        self.session, self.conditions = session, conditions

    def set(self, r0, flow, rval, mode=1, ctrl=1.0, code=16, preset=None, ramp=False):
        """Film R_0 and flow (constants, or PWL point lists), R_SET, mode and control level, trim code.

        preset is the (overheat, V(cct)) that the operating point and the first 20 us pull the film and the loop
        capacitor to, or None. ramp starts the run from a dead supply, whose operating point is then at 0 V.
        """
        overheat, level = preset or (0.0, 0.0)
        pull = 1 if preset else 0
        # Reload first: only the first analysis after a load runs the transient start, and a later one
        # can land on the circuit's dead state. The transient start takes each source's dc value, not its
        # PWL at time zero.
        commands = ["reset", rig.OPTRAN, f"alter vr0 dc={r0}", f"alter vrval dc={rval}", f"alter vtpre dc={overheat}", f"alter vcpre dc={level}",
                    f"alter vpre dc={pull}", f"alter @vpre[pwl] = {pwl((0, pull), (20e-6, pull), (21e-6, 0), (1, 0))}"]
        for source, value in (("vflow", flow), ("vlmode", mode), ("vctrl", ctrl)):
            points = value if isinstance(value, (list, tuple)) else ((0, value), (1, value))
            commands += [f"alter {source} dc={points[0][1]}", f"alter @{source}[pwl] = {pwl(*points)}"]
        commands += [f"option temp={self.conditions.temp}", f"alter vdd dc={0 if ramp else self.conditions.vdd}"]
        supply = ((0, 0), (RAMP, self.conditions.vdd), (1, self.conditions.vdd)) if ramp else ((0, self.conditions.vdd), (1, self.conditions.vdd))
        commands.append(f"alter @vdd[pwl] = {pwl(*supply)}")
        commands += [f"alter vbit{bit} dc={(code >> bit) & 1}" for bit in range(5)]

        # A start from a dead supply or a change of mode needs the CP benches' fine steps until the CP loop
        # is quiet, so the grid source puts a breakpoint every FINE_STEP over FINE_SPAN after each event
        events = sorted({0.0} if ramp else set()) + [time for time, _ in _changes(mode)] + [time for time, _ in _changes(ctrl)]
        grid = sorted({round(event + step * FINE_STEP, 12) for event in events for step in range(int(FINE_SPAN / FINE_STEP) + 1)})
        commands.append(f"alter @vgrid[pwl] = {pwl(*[(time, 0) for time in grid] + [(1, 0)]) if grid else pwl((0, 0), (1, 0))}")
        # Such a run also takes trtol=1, as the crossings do: a start at ff_hot and a change of mode at ss_cold
        # otherwise stopped on a timestep too small in a Q1 unit, which starts from near zero current
        commands.append(f"option trtol={1 if grid else 7}")
        self.commands = commands
        self.session.command(commands)

    def hold(self, stop=HOLD_STOP):
        """Run to stop and read the settled point, averaged over the last WINDOW.

        A point that stops on a timestep too small runs again from its start at fine steps: the film shorted
        at 1 ohm did so at ff_hot with ctamp's inputs crossed.
        """
        window = f"from={stop - WINDOW:g} to={stop:g}"
        names = ("ct_vs", "ct_ih", "ct_dt", "ct_vcct", "ct_vc", "ct_irset")
        text = self._hold_run(stop, window, names)
        read = spice.values(text, list(names))
        return {name[3:]: read[name] for name in names}

    def _hold_run(self, stop, window, names):
        measures = [f"meas tran ct_vs avg v(hsense) {window}", f"meas tran ct_ih avg i(vheat) {window}",
                    f"meas tran ct_dt avg v(dt) {window}", f"meas tran ct_vcct avg v(cct) {window}",
                    f"meas tran ct_vc avg v(vctrl) {window}", "let irset = v(rset)/v(rval)",
                    f"meas tran ct_irset avg irset {window}", "print " + " ".join(names)]
        try:
            return self.session.command([f"tran {HOLD_STEP:g} {stop:g} 0 {HOLD_STEP:g}", *measures])
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error):
                raise
            # Run the point again from its start at the CP benches' fine steps
            # Keep ngspice's words out of the bench's output, which signoff reads as an error
            print(f"hold: the transient stopped on its time step; running the point again at {FINE_STEP:g} s steps", flush=True)
            self.session.command([*self.commands, "option trtol=1"])
            return self.session.command([f"tran {FINE_STEP:g} {stop:g} 0 {FINE_STEP:g}", *measures])

    def waveform(self, stop, name):
        """Run to stop; time, power, overheat and V(cct)."""
        path = self.session.folder / f"{name}.dat"
        self.session.command([f"tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}", "let pw = v(hsense)*i(vheat)",
                              "set wr_singlescale", "set wr_vecnames", f"wrdata {path.name} pw v(dt) v(cct)"])
        try:
            table = numpy.loadtxt(path, skiprows=1, ndmin=2)
        except ValueError as error:
            raise WaveformError(f"{path} is garbled: {error}") from None
        if table.shape[1] != 4:
            raise WaveformError(f"{path} has {table.shape[1]} columns, not time, power, overheat and V(cct)")
        return table[:, 0], table[:, 1], table[:, 2], table[:, 3]


def rh_error_pct(point, r0):
    """100 (R_H / (R_SET / N) - 1), with R_H = V(hsense) / I(heat)."""
    if point["ih"] <= 0:
        raise WaveformError(f"the heater carries {point['ih']:g} A, so R_H cannot be read")
    return 100.0 * ((point["vs"] / point["ih"]) / (r_set(r0) / N) - 1)


def ctamp_gain_db():
    """ctamp's least DC gain over GAIN_CM at V(cct) = 0.8 V, gm over the output conductance at its own offset.

    Each reading is an operating point of its own: a dc sweep continues from the point before and read the
    output conductance, a few tens of pA over 0.1 V, 9 dB low.
    """
    gains = []
    with rig.open_session("ct_gain", GAIN_BENCH.format(root=rig.ROOT)) as session:

        def current(**sources):
            session.command([f"alter {name} dc={value:.9g}" for name, value in sources.items()])
            return spice.values(session.command(["op", "let gain_i = i(vout)", "print gain_i"]), ["gain_i"])["gain_i"]

        for cm in GAIN_CM:
            # Transconductance about the input offset, then the output conductance there
            start = current(vhs=cm, vdiff=0.0, vout=0.8)
            gm = (current(vdiff=1e-3) - start) / 1e-3
            if gm == 0:
                raise WaveformError(f"ctamp's output current does not move with its input at {cm:g} V")
            offset = -start / gm
            gout = abs(current(vdiff=offset, vout=0.75) - current(vout=0.85)) / 0.1
            if gout == 0:
                raise WaveformError(f"ctamp's output current does not move with V(cct) at {cm:g} V")
            gain = 20 * numpy.log10(abs(gm) / gout)
            print(f"ctamp at {cm:g} V common mode: offset {1e3 * offset:+.4f} mV, gm {1e6 * abs(gm):.2f} uA/V, "
                  f"output {1e-6 / gout:.1f} Mohm, gain {gain:.2f} dB", flush=True)
            gains.append(gain)
    return min(gains)


def trimmed_code():
    """The production trim at 27 C and 3.3 V, 1 mW into 1 kohm, on the constant-power bench's stepped transient."""
    with rig.open_session("ct_trim") as session:
        done = trim(rig.SteppedDriver(session, reuse=True).trim_measure())
    print(done.line(), flush=True)
    return done.code


def sample():
    """True in a mismatch sample, where signoff sets a seed."""
    return os.environ.get("SIGNOFF_SEED", "0") not in ("", "0")


def hold():
    conditions = rig.corner_conditions()
    with rig.open_session("ct_hold", bench_text()) as session:
        film = Film(session, conditions)
        if sample():
            film.set(100.0, 0.0, r_set(100.0), preset=balance(0.0))
            error = rh_error_pct(film.hold(), 100.0)
            print(f"ct_hold sample {os.environ['SIGNOFF_SEED']}: R_H against R_SET / N at 100 ohm, zero flow: {error:+.4f}%")
            print(f"rh_err_100_zero_pct = {error:.4f}")
            return

        errors = {}
        for r0 in FILMS:
            for flow, label in FLOWS:
                film.set(r0, flow, r_set(r0), preset=balance(flow))
                point = film.hold()
                errors[r0, label] = rh_error_pct(point, r0)
                print(f"R_0 {r0:g} ohm, {label}: R_H {point['vs'] / point['ih']:.4f} ohm against {r_set(r0) / N:.4f} ohm "
                      f"({errors[r0, label]:+.4f}%), overheat {point['dt']:.3f} K, power {1e3 * point['vs'] * point['ih']:.4f} mW, "
                      f"V(cct) {point['vcct']:.4f} V", flush=True)

    print(f"Film held at R_SET / N at {rig.corner_name()} ({conditions.temp:g} C, {conditions.vdd:g} V), {rig.describe(rig.views())}")
    print(f"rh_err_pct = {max(abs(error) for error in errors.values()):.4f}")
    print(f"rh_err_100_zero_pct = {errors[100.0, 'zero flow']:.4f}")


def gain():
    conditions = rig.corner_conditions()
    least = ctamp_gain_db()
    print(f"ctamp alone at {rig.corner_name()} ({conditions.temp:g} C, {conditions.vdd:g} V), {rig.describe(rig.views())}")
    print(f"gain_db = {least:.3f}")


def limit():
    conditions = rig.corner_conditions()
    code = trimmed_code()
    with rig.open_session("ct_limit", bench_text()) as session:
        film = Film(session, conditions)
        ceiling = {}
        for r0 in FILMS:
            film.set(r0, 0.0, OPEN, code=code, preset=(50.0, 1.0))
            point = film.hold()
            ceiling[r0] = measure.power_error_pct(point["vs"], point["ih"], point["vc"])
            print(f"R_SET open, R_0 {r0:g} ohm, zero flow: power {1e3 * point['vs'] * point['ih']:.4f} mW at V(vctrl) {point['vc']:.4f} V "
                  f"({ceiling[r0]:+.3f}%), overheat {point['dt']:.2f} K, V(cct) {point['vcct']:.3f} V", flush=True)

        film.set(100.0, 0.0, SHORT, code=code, preset=(0.0, 0.02))
        floor = film.hold()
        print(f"R_SET shorted, R_0 100 ohm: power {1e6 * floor['vs'] * floor['ih']:.2f} uW, V(cct) {1e3 * floor['vcct']:.2f} mV", flush=True)

        film.set(1.0, 0.0, r_set(100.0), code=code, preset=(0.0, 1.0))
        short = film.hold(200e-6)
        print(f"film shorted (1 ohm): I(heat) {1e3 * short['ih']:.3f} mA, I(rset) {1e6 * short['irset']:.2f} uA, V(cct) {short['vcct']:.3f} V", flush=True)

    print(f"Limits in constant-temperature mode at {rig.corner_name()} ({conditions.temp:g} C, {conditions.vdd:g} V), {rig.describe(rig.views())}")
    print(f"trim_code = {code}")
    print(f"limit_err_pct = {max(abs(error) for error in ceiling.values()):.4f}")
    print(f"floor_uw = {1e6 * floor['vs'] * floor['ih']:.3f}")
    print(f"short_iheat_ma = {1e3 * short['ih']:.4f}")
    print(f"short_irset_ua = {1e6 * short['irset']:.3f}")


# Overheats of the datasheet's curve, whose points keep V(cct) between 0.45 V and 0.75 V, below the ceiling and
# above the ctamp output's low end (signoff/pending)
CURVE = ((0.0, OVERHEAT), (1.0, OVERHEAT), (0.5, 15.0), (1.0, 15.0), (0.5, OVERHEAT), (0.0, 25.0), (0.5, 25.0))


def curve():
    """Power against flow and overheat on the 100 ohm film, for the datasheet."""
    conditions = rig.corner_conditions()
    with rig.open_session("ct_curve", bench_text()) as session:
        film = Film(session, conditions)
        for flow, overheat in CURVE:
            film.set(100.0, flow, N * 100.0 * (1 + ALPHA * overheat), preset=(overheat, g_th(flow) * overheat / measure.WATTS_PER_VOLT))
            point = film.hold()
            print(f"curve: flow {flow:g}, set overheat {overheat:g} K: overheat {point['dt']:.3f} K, "
                  f"power {1e3 * point['vs'] * point['ih']:.4f} mW", flush=True)
    print(f"Power against flow and overheat at {rig.corner_name()}, {rig.describe(rig.views())}")
    print(f"points = {len(CURVE)}")


def settle_from(time, power, overheat, start, flow):
    """Settling time after start, to 1% of the final power, which must be the film's balance G_th x overheat."""
    return measure.settling_time(time, power, start, g_th(flow) * overheat[-1])


def transient(name, film_run):
    """Run a transient bench on each film and print its figures: the slowest settling, the peak power and overheat.

    film_run(film, r0) runs one film and returns its settling times, its peak power and its peak overheat.
    """
    settles, peaks, overheats = [], [], []
    with rig.open_session(name, bench_text()) as session:
        film = Film(session, rig.corner_conditions())
        for r0 in FILMS:
            times, peak, hot = film_run(film, r0)
            settles += times
            peaks.append(peak)
            overheats.append(hot)
    print(f"settle_ms = {1e3 * max(settles):.4f}")
    print(f"peak_mw = {1e3 * max(peaks):.4f}")
    print(f"peak_overheat_k = {max(overheats):.4f}")


def step():
    """Flow from zero to full and back, each film, in constant-temperature mode."""
    up, down, stop = 0.5e-3, 2.5e-3, 4.5e-3

    def film_run(film, r0):
        film.set(r0, ((0, 0), (up, 0), (up + 1e-6, 1), (down, 1), (down + 1e-6, 0), (1, 0)), r_set(r0), preset=balance(0.0))
        time, power, overheat, _ = film.waveform(stop, f"ct_step_{r0:g}")
        before = time < down
        rise = settle_from(time[before], power[before], overheat[before], up, 1.0)
        fall = settle_from(time, power, overheat, down, 0.0)
        after = time >= up
        peak, hot = numpy.max(power[after]), numpy.max(overheat[after])
        print(f"R_0 {r0:g} ohm: zero to full flow settles in {1e3 * rise:.3f} ms, full to zero in {1e3 * fall:.3f} ms, "
              f"peak power {1e3 * peak:.4f} mW, peak overheat {hot:.3f} K", flush=True)
        return [rise, fall], peak, hot

    transient("ct_step", film_run)


def start():
    """Supply ramp into the cold film in constant-temperature mode, each film at zero flow."""
    stop = 3.5e-3

    def film_run(film, r0):
        film.set(r0, 0.0, r_set(r0), ramp=True)
        time, power, overheat, _ = film.waveform(stop, f"ct_start_{r0:g}")
        settle = settle_from(time, power, overheat, 0.0, 0.0)
        peak, hot = numpy.max(power), numpy.max(overheat)
        print(f"R_0 {r0:g} ohm: settles {1e3 * settle:.3f} ms from the start of the ramp, peak power {1e3 * peak:.4f} mW, "
              f"peak overheat {hot:.3f} K, final overheat {overheat[-1]:.3f} K", flush=True)
        return [settle], peak, hot

    transient("ct_start", film_run)


def mode():
    """Constant power at 0.5 mW, then constant temperature with the 1 mW ceiling, then back, zero flow."""
    on, off, stop = 0.3e-3, 2.3e-3, 4.3e-3

    def film_run(film, r0):
        # The control moves only in constant-temperature mode, where it is the ceiling, 5 us after
        # the change into it and 5 us before the change out of it
        levels = ((0, 0), (on, 0), (on + 1e-6, 1), (off + 5e-6, 1), (off + 6e-6, 0), (1, 0))
        ctrl = ((0, 0.5), (on + 5e-6, 0.5), (on + 6e-6, 1.0), (off, 1.0), (off + 1e-6, 0.5), (1, 0.5))
        film.set(r0, 0.0, r_set(r0), mode=levels, ctrl=ctrl, preset=(0.5e-3 / g_th(0), 0.5))
        time, power, overheat, _ = film.waveform(stop, f"ct_mode_{r0:g}")
        before = time < off
        into = settle_from(time[before], power[before], overheat[before], on, 0.0)
        back = measure.settling_time(time, power, off, 0.5e-3)
        peak, hot = numpy.max(power[time >= on]), numpy.max(overheat[time >= on])
        print(f"R_0 {r0:g} ohm: into constant temperature settles in {1e3 * into:.3f} ms, back to 0.5 mW in {1e3 * back:.3f} ms, "
              f"peak power {1e3 * peak:.4f} mW, peak overheat {hot:.3f} K", flush=True)
        return [into, back], peak, hot

    transient("ct_mode", film_run)


def loop_ac(name, values, injection):
    """Tian's transfer (tv for the voltage injection, ti for the current one) against frequency.

    Each analysis loads the circuit in a session of its own, under each start in turn: only the first
    analysis after a load runs the transient start, and after a reset the same starts stopped on a timestep
    too small where a fresh load did not.
    """
    bench = bench_text(LOOP_BENCH).replace(".param r0=100 flow=1 rval=10.7k vbalance=0.8",
                                           ".param " + " ".join(f"{key}={value:g}" for key, value in values.items()))
    # Both injections share one netlist, and alter sets the one that drives: the current injection's own
    # netlist (ac 1 on iprobe) crawled through the same start at tt on the 2 kohm film
    ratio = "-v(cctd)/v(cct)" if injection == "v" else "-i(vprobe)/(1 + i(vprobe))"
    source = "vprobe" if injection == "v" else "iprobe"
    for attempt, start in enumerate(LOOP_STARTS):
        with rig.open_session(f"{name}_{injection}{attempt}", bench) as session:
            try:
                session.command([f"alter {source} acmag = 1", start, "ac dec 20 10 10meg"])
            except spice.SimulationError as error:
                if attempt == len(LOOP_STARTS) - 1 or "Transient op failed" not in str(error):
                    raise
                print(f"operating point: {error.args[0].split(' after ')[0]}; trying {LOOP_STARTS[attempt + 1]}", flush=True)
                continue
            path = session.folder / f"{name}_{injection}.dat"
            session.command([f"let ratio = {ratio}", "let ratio_re = real(ratio)", "let ratio_im = imag(ratio)",
                             "let hz = real(frequency)", "set wr_singlescale", "set wr_vecnames",
                             f"wrdata {path.name} hz ratio_re ratio_im"])
            try:
                table = numpy.loadtxt(path, skiprows=1, ndmin=2)
            except ValueError as error:
                raise WaveformError(f"{path} is garbled: {error}") from None
            if table.shape[1] != 4 or table.shape[0] < 10:
                raise WaveformError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns, not an ac sweep")
            return table[:, 1], table[:, 2] + 1j * table[:, 3]


def crossing(frequency, loop):
    """Unity-gain frequency (the last fall through 0 dB) and the phase there, in degrees."""
    gain = 20 * numpy.log10(numpy.abs(loop))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    falls = numpy.nonzero((gain[:-1] > 0) & (gain[1:] <= 0))[0]
    if len(falls) == 0:
        raise WaveformError(f"the loop gain never falls through 0 dB between {frequency[0]:g} Hz and {frequency[-1]:g} Hz")
    at = falls[-1]
    share = gain[at] / (gain[at] - gain[at + 1])
    unity = frequency[at] * (frequency[at + 1] / frequency[at]) ** share
    return unity, phase[at] + share * (phase[at + 1] - phase[at]), gain[0]


def loop():
    """Return ratio at cct, Tian's voltage and current injections, at both ends of the loop's gain."""
    print(f"Constant-temperature loop at {rig.corner_name()}, {rig.describe(rig.views())}", flush=True)
    margins = []
    for end, r0, flow in (("low", 100.0, 1.0), ("high", 2000.0, 0.0)):
        values = {"r0": r0, "flow": flow, "rval": r_set(r0), "vbalance": balance(flow)[1]}
        frequency, tv = loop_ac(f"ct_loop_{end}", values, "v")
        other, ti = loop_ac(f"ct_loop_{end}", values, "i")
        if len(other) != len(frequency) or not numpy.allclose(other, frequency):
            raise WaveformError("the two injections were swept over different frequencies")
        unity, phase, low = crossing(frequency, (tv * ti - 1) / (tv + ti + 2))
        margin = 180 + phase - 360 * numpy.ceil(phase / 360)
        crossover = 2 * numpy.pi * unity / 1e3
        print(f"R_0 {r0:g} ohm, {'full' if flow else 'zero'} flow: loop gain {low:.1f} dB at 10 Hz, "
              f"crosses 0 dB at {crossover:.2f} krad/s, phase margin {margin:.2f} deg", flush=True)
        print(f"wc_{end}_krad = {crossover:.4f}")
        print(f"pm_{end}_deg = {margin:.3f}")
        margins.append(margin)
    print(f"pm_deg = {min(margins):.3f}")


BENCHES = {"hold": hold, "gain": gain, "limit": limit, "curve": curve, "step": step, "start": start, "mode": mode, "loop": loop}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m saaflow.ct {'|'.join(BENCHES)}")
    sys.exit(BENCHES[sys.argv[1]]())
