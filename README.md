# saaflowheater

saaflowheater is a constant-power driver for the hot-film heater of an industrial thermal mass-flow meter, in IHP
SG13G2 at 3.0 V to 3.6 V and -40 C to 105 C. It holds the film power at P = 1 mW/V x V(vctrl), from 50 uW to 1 mW
into 100 ohm to 2 kohm, after one production trim of R_REF. The heater voltage at hsense is the flow reading.
With mode at vdd it holds the film at a set resistance instead (constant temperature), and V(cct) reads the
power that this takes.

```
make table    # set-up, then the power-by-load table at 1 mW and 50 uW, typical corner
make test     # set-up, unit tests, then signoff run on every configuration in signoff/
```

## Design

A translinear npn13G2 quad computes I_out = I1 I2 / I3. A second-generation current conveyor (CCII) copies the
heater voltage V_H onto R_REF, so I3 = V_H / R_REF, and a Wilson mirror returns 10 I_out to the heater. The heater
current is then 10 I1 I2 R_REF / V_H and the power 10 I1 I2 R_REF. I1 = V(vctrl) / R1 comes from a V-to-I
converter whose R1 is the same rppd unit as R_REF, so the power does not depend on the sheet resistance.

```
 vctrl --> [vtoi] --I1--> +-----------+ --iout--> [wilson x10] --heat--> heater --> vss
 iref2 (I2) ------------> |  tlmult   |                                   |
                 +--I3--> | quad with |                  hsense <---------+
                 |        | servos    |                    |
                 |        +-----------+              [lshift, Y]
          z      |                                         |
 [ccii_out: gain, X pass, Z copy] <--o1,o2-- [ccii_pair] <-+
                 | x                                       |
                 +--> [rtrim: R_REF, trim4..trim0]         |
                 +--> [lshift, X] -------------------------+
 ibias --> [bias] --> vbn, vbp
```

The quad forces each input current into its own collector. Q1 and Q2 are stacked against Q3 and Q4, the i1 node
drives the common base through two followers, and servo sinks at the emitters of Q2 and Q3 follow the i2 and i3
nodes. The base currents of Q1 and Q4 then come from the emitters of Q2 and Q3 and never reach a pin, which is the
base-current cancellation (see the thesis "A controllable constant-power generator optimised for
thermal-anemometry applications", section 3.3, for the principle). Every quad device is 64 repeated npn13G2 units
with Nx = 2, and every npn collector has an sg13_hv cascode.

The Wilson mirror's current limit, about 4 mA into a shorted film, folds back as the heater voltage rises above
about 0.45 V, to 1.56 mA at 1.45 V (tt) and to zero near 2 V. A film that steps from 200 ohm to 2 kohm is then
held near 1.3 mW to 1.8 mW while the CCII slews, where it used to sit at the rail at up to 5.5 mW for 4 us,
and an open film rests near 1.9 V.

## Constant-temperature mode

With mode at vdd the film is held at a fixed resistance, so at a fixed overheat above the fluid, and the power
that this takes is the flow signal. The constant-power path stays the actuator.

```
 vctrl --+--[ctsel]-- vin --> constant-power driver, P = 1 mW/V x V(vin) --heat--> film R_H --> vss
         |    ^  ^                                                          |
 mode ---+----+  | cct --[R_z]--[C]-- vss (power reading, 1 mW/V)          hsense
                 |                                                          |
            [ctamp: integrates V(rset) - V(hsense), floor 20 mV] <----------+
                 ^
                rset <-- I_H / 100 from a one-finger, degenerated copy in the Wilson mirror
                 |
            R_SET || C_set --> vss
```

A copy of the heater current, I_H / 100, leaves rset into the user's R_SET, so V(rset) = I_H R_SET / 100 while
V(hsense) = I_H R_H. ctamp (blocks/ctamp.spice, a folded cascode with about 90 dB of gain) integrates their difference
onto the network at cct, and ctsel (blocks/ctsel.spice) feeds the lower of V(cct) and V(vctrl) to the V-to-I
converter. At balance R_H = R_SET / 100 whatever the current, and V(cct) reads the power at 1 mW/V. An open R_SET
holds the power at the ceiling 1 mW/V x V(vctrl), a shorted one at the floor. In constant-power mode cct follows
V(vctrl) and ctsel passes vctrl through a transmission gate, so a change of mode starts from the running power.

Choose R_SET = 100 R_0 (1 + alpha dT), and C_set = C_heat / 100 across it, where C_heat is the capacitance at
heat (the benches' 20 pF pad, so 0.2 pF). The loop's zero sits at the film's slowest tau, R_z = tau / C, and
C = 1e-3 gm K_min / w_c with gm = 22.7 uA/V (ff_hot) and K = I_H alpha R_0 / G_th. For the bench's films
(100 ohm and 2 kohm, 20 uW/K to 40 uW/K, 2 nJ/K, 20 K) that is 68 pF and 1.47 Mohm. doc/datasheet.rst gives the
procedure. The bench film is benches/lib/film.spice, and the benches (ct_hold, ct_gain,
ct_limit, ct_curve, ct_loop, ct_step, ct_start, ct_mode) are in saaflow/ct.py.

Figures from the whole run of commit 19e6045 (extracted core and the other blocks from their schematics),
before the benches were stepped; Results names the run that compares them with the stepped benches. In that run
ct_hold also carried ctamp's gain, the limits and the datasheet curve, which now have benches of their own:

| Row (bench) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| R_H against R_SET / 100, both films, zero and full flow (ct_hold) | 0.5% | 0.0056% | 0.0031% | 0.0248% |
| sigma of R_H against R_SET / 100, 100 ohm, zero flow, 30 samples (ct_hold) | 1% | 0.80% | | |
| ctamp's DC gain at V(cct) = 0.8 V (ct_gain) | at least 72 dB | 93.1 dB | 99.3 dB | 74.1 dB |
| power at the ceiling with R_SET open (ct_limit) | 3% | 0.06% | 0.14% | 0.11% |
| loop phase margin, lowest and highest gain (ct_loop) | at least 50 deg | 108.1 and 84.1 deg | 107.7 and 83.2 deg | 107.6 and 85.2 deg |
| loop crossover, lowest and highest gain (ct_loop) | at least 7 krad/s | 12.3 and 59.3 krad/s | 15.4 and 69.0 krad/s | 9.4 and 49.8 krad/s |
| settling after flow steps (ct_step) | 2 ms | 0.59 ms | 0.53 ms | 0.67 ms |
| settling after a supply ramp (ct_start) | 3 ms | 0.27 ms | 0.26 ms | 0.26 ms |
| peak overheat after a supply ramp (ct_start) | 21 K | 20.25 K | 20.65 K | 20.13 K |
| settling over the mode changes (ct_mode) | 2 ms | 0.16 ms | 0.17 ms | 0.10 ms |
| peak power over the mode changes (ct_mode) | 1.05 mW | 0.638 mW | 0.624 mW | 0.648 mW |

ct_limit also prints the floor with R_SET shorted (57.8 uW at tt, 49.0 uW at ss_cold, 70.5 uW at ff_hot) and the
film shorted at 1 ohm, where the Wilson limit holds I(heat) at 4.00 mA (tt, 3.88 mA at ss_cold, 4.10 mA at
ff_hot) and rset carries 40.0 uA. The supply bench prints 0.58 mA of supply current beyond the heater in
constant-temperature mode at 1 kohm and zero flow, at tt. The peak power after a supply ramp (up to 1.79 mW for a
few us) and the peak overheat after a flow step from full to zero (up to 26.3 K, 100 ohm, ff_hot) carry no row.
signoff/pending lists what is open, among it the low end of cct (below about 0.25 V). CPU times are under Results.

![flow steps in constant-temperature mode](doc/ct_step.png)

## Layout

Every block is drawn from the kit's PCells: layout/pcells.py makes each PCell once with KLayout, and a short Magic
script per block (layout/BLOCK.tcl) places them and writes build/layout/BLOCK.gds (`make layout`). The procedures
that the block scripts share, such as mos, cmim, band and channel, are in layout/common.tcl, which every block
script sources. A block keeps its own variant of a procedure where its drawing differs. Matched devices
are placed as the design needs. The quad is a common-centroid array of its 256 npn13G2 units ringed by dummies,
the CCII's X pass device and Z copy with their cascodes form one common-centroid group, the Wilson mirror's input
unit and 1:100 copy sit at the centroid of its ten output units, the V-to-I and ctamp input pairs are in common
centroid, and R_REF's legs and R1 are strings of one rppd unit (1 um x 19.2 um), so that code 16 is exactly R1.
Each block has a configuration of its own in signoff/, which holds it to zero drc errors, an lvs match and one row
from its block bench, simulated on the extracted block at the three corners.

Rule LU.b allows no part of N+ active more than 20 um from a substrate tie. The kit's KLayout deck
(rule_decks/feol/7_2_latchup.drc) flags a shape only when all of it lies that far, and signoff's drc does not show
the rest, so layout/latchup.py checks each part, on every drawn block and the macro, before make signoff runs the
configurations. It exits non-zero on any part. An nmos of layout/common.tcl
that is too wide or too tall for its one tap at the left has a row of substrate tie above its gates, and one below
too where it is both wide and tall; each row is joined to that tap on Metal1. On the layout as now drawn
(`make layout`, then `$PYTHON_EXE layout/latchup.py build/layout core wilson rtrim vtoi bias ctsel ccii_out ctamp
saaflowheater`), it finds no part in any of them.

| Block | Size (um) | Configuration | Row on the extracted block |
|---|---|---|---|
| core (quad, servos, followers, CCII pair) | 355.5 x 553.9 | signoff/core.toml | mult, at most 1% |
| ccii_out | 231.8 x 296.6 | signoff/ccii_out.toml | ccii_xerr, at most 0.5 mV |
| rtrim | 128.5 x 233.5 | signoff/rtrim.toml | rtrim_step, at most 1% a code |
| wilson | 325.2 x 377.3 | signoff/wilson.toml | wilson_gain, at most 0.4% |
| vtoi | 374.7 x 312.8 | signoff/vtoi.toml | vtoi_err50, within 0.25 mV |
| bias | 54.6 x 62.3 | signoff/bias.toml | bias_start, at most 7 us |
| ctamp | 888.5 x 221.3 | signoff/ctamp.toml | ct_gain, at least 72 dB |
| ctsel | 145.6 x 161.4 | signoff/ctsel.toml | ctsel_pm, at least 50 deg |

Each configuration also runs a planted layout fault where one is listed: the core's collector straps of one Q1 and
one Q4 unit exchanged, and the Wilson copy's drain drawn on the heater output, must both fail lvs.

Magic extracts capacitance only, so wherever a ratio or a loop runs through metal its resistance is worked out by
hand from the geometry that the scripts write, with wcs sheet resistances at 105 C (the metals' temperature
coefficients of the kit's process specification, section 2.13). doc/quad_wiring.rst (`make quad_wiring`) gives
at most 0.166 ohm of emitter or base wiring per quad device against 0.2 ohm, and the mult_wired row simulates the
quad with it. doc/wilson_wiring.py (`make wilson_wiring`) works out the Wilson mirror's Kelvin taps, s bus and copy
chain and writes the wired mirror that the wilson_wired rows simulate at 1 mW into 100 ohm. doc/ccii_wiring.py
(`make ccii_wiring`) puts the Z/X ratio's wiring error at 0.008%, and layout/rtrim.tcl notes that R_REF's and
R1's wiring moves their ratio by 0.03% from 27 C to 105 C at wcs.

### Macro

layout/top.tcl places the eight blocks in one row and joins their port trunks by straight Metal4 drops onto a
channel of Metal3 tracks below them, one track a net. The macro, build/layout/saaflowheater.gds, is 2656 um x 644
um. vdd, vss and heat run on 6 um tracks (12 mA at the kit's 2 mA/um for Metal3, against 4.1 mA at the Wilson's
limit), which also strap every block's supply trunks. Every pin of blocks/saaflowheater.spice is labelled on
Metal3 at the macro's left edge, from the top of the channel down in this order:

| Order | Pins | Track width |
|---|---|---|
| 1 to 3 | vdd, vss, heat | 6 um |
| 4 to 7 | hsense, vctrl, iref2, ibias | 1 um |
| 8 to 15 | trim4, trim3, trim2, trim1, trim0, mode, rset, cct | 1 um |

The tracks are 1.5 um apart. signoff/top.toml holds the macro to zero drc errors, an lvs match against the
whole schematic and the pretrim row (at most 12% at 1 mW into 1 kohm with code 16), read from one operating
point of the whole extracted macro. doc/macro_layout.png (`make layout_png`, layout/layout_png.py) shows it.

![macro](doc/macro_layout.png)

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 V to 3.6 V | one supply |
| heat | output | 0 V to 1.6 V, up to 3.2 mA (clamped near 4 mA) | heater force |
| hsense | input | 0 V to 1.6 V | heater sense at the film, carries no current |
| vctrl | input | 0 V to 1.0 V | power set point, 1 mW/V |
| iref2 | input | 100 uA into the pin | reference current I2 |
| ibias | input | 10 uA into the pin | bias reference |
| trim4 .. trim0 | input | 0 or vdd, static | R_REF trim code, trim4 is the MSB, default 16 |
| mode | input | 0 or vdd, may change while running | 0: constant power from vctrl; vdd: constant temperature, with V(vctrl) as the power ceiling |
| rset | output | 0 V to 1.6 V, up to 40 uA | I_H / 100 into the user's R_SET to vss |
| cct | analog | 0 V to 1.0 V | loop capacitor and its series resistor to vss; V(cct) reads the film power at 1 mW/V in constant-temperature mode and follows V(vctrl) in constant-power mode |

## Results

The substrate-tie rows that rule LU.b needs (see Layout) moved the extracted core's wiring capacitances by under 2%.
In the whole run of `.ci/run` on a clean clone of commit f0e7a56, tlmult_loops then read tlmult_pm_i1 at ss_cold,
I1 = 1 uA, as 47.9 deg against at least 50 deg, where the layout before read 59.3 deg: that reading follows the
transient start that ngspice linearizes rather than the circuit, and signoff/pending
(saaflowheater:spec:tlmult_pm_i1) gives it with the readings from other starts. With that row open,
signoff/saaflowheater.toml ends SIGNOFF OPEN and the other ten configurations SIGNOFF PASS, as in the whole run
of 2e31390. That run's make test took 32 min 45 s of wall time and 3 h 44 min of CPU, and it printed "make test
took 56.6 times the CPU of signoff/core.toml (13439 s against 237 s; at most 12)", so the CPU bound is still
missed (signoff/pending, ci-cpu-time). The rest of this section is from the earlier run named below.

Figures from one whole run of `.ci/run` on a clean clone of commit 4d83faa (`make test`, the second command
above), beside ../shared with an empty HOME, on 8 cores and otherwise quiet. All 11 configurations ended SIGNOFF PASS. make test runs
signoff/core.toml alone first, then signoff/saaflowheater.toml on every core while the other configurations run
one after another on two more cores beside it, so their wall times overlap. The run printed these times.

| Step | Wall | CPU |
|---|---|---|
| pytest (185 tests) | 3 s | 3 s |
| signoff run signoff/core.toml | 2 min 27 s | 5 min 30 s |
| signoff run signoff/bias.toml | 11 s | 16 s |
| signoff run signoff/ccii_out.toml | 19 s | 31 s |
| signoff run signoff/crossings.toml | 15 min 10 s | 23 min 17 s |
| signoff run signoff/ctamp.toml | 35 s | 48 s |
| signoff run signoff/ctsel.toml | 19 s | 23 s |
| signoff run signoff/rtrim.toml | 44 s | 1 min 02 s |
| signoff run signoff/top.toml | 4 min 11 s | 6 min 07 s |
| signoff run signoff/vtoi.toml | 26 s | 38 s |
| signoff run signoff/wilson.toml | 1 min 51 s | 2 min 14 s |
| signoff run signoff/saaflowheater.toml | 37 min 02 s | 3 h 45 min |
| make test | 40 min 04 s | 4 h 26 min |

make test's CPU time must stay at most 12 times that of signoff/core.toml in the same run, because the ratio
carries from one machine to the next where minutes do not. The run printed "make test took 48.5 times the CPU of signoff/core.toml (15997 s against 330 s; at most 12)". That misses the limit by a factor of 4.04: make test would have to take 66 CPU-minutes against the 267 it took. signoff/pending (ci-cpu-time) says why.

Most of the time goes into transient starts and the mismatch samples. Each bench that reads operating points
starts the driver once per temperature from the transient operating point (a 30 us transient up a 10 us supply
ramp) and then walks it through its points in one stepped transient: the load, the control level, the supply
and the trim bits move by 1 us ramps, and each point is read 40 us after its change, and again at half the step
as a settling figure (rig.SteppedDriver). The trim deck holds each of the 32 codes for 40 us in Gray order, and
the model's block benches step their points the same way. A stepped point that stops on a timestep too small
starts afresh, and a sample whose every transient start fails starts from 0 V up a plain 30 us supply ramp. The
benches of signoff/saaflowheater.toml took these times in the run above, each summed over its corners and
samples from the file times of its run folders, with eight runs at a time on 8 cores (each ngspice runs on one
thread, so a run's wall time is close to its CPU time):

| Bench | Time |
|---|---|
| match | 1 h 0 min |
| ct_hold | 29 min 45 s |
| ct_step | 15 min 47 s |
| ct_mode | 15 min 43 s |
| ct_start | 15 min 10 s |
| tlmult_loops | 15 min 02 s |
| xloop | 13 min 02 s |
| model_grid | 11 min 14 s |
| startup | 9 min 49 s |
| ct_loop | 8 min 38 s |
| ct_limit | 7 min 50 s |
| model | 6 min 47 s |
| vtoi_loop | 6 min 38 s |
| ct_hold, inside the fault ctamp_inputs_swapped | 6 min 10 s |
| model, inside the fault vtoi_pair_missized | 5 min 49 s |
| loadstep | 5 min 48 s |
| power | 5 min 23 s |
| mult | 4 min 37 s |
| wilson_loop | 3 min 31 s |
| mult, inside the fault cancellation_open | 3 min 22 s |
| mult_wired | 3 min 05 s |
| supply | 2 min 39 s |
| trim | 1 min 26 s |
| ct_gain | 42 s |
| wilson_wired | 2 s |

Every system bench simulated the extracted core (quad, servos, level shifters and CCII input pair, from
build/layout/core.gds) with the other blocks from their schematics, and signoff reports such a row as "met on the
schematic". The other blocks are drawn, and each is held extracted to one row in its own configuration, but their
extraction in the whole driver's benches is still open (signoff/pending, system-extracted-blocks), so the CPU
ratio above is the one before that extraction; with it, the power bench alone took at least twice the CPU
(signoff/pending). The configurations of the drawn blocks and the macro gave these figures in the run above, each
on its extracted layout:

| Configuration | Row | Worst, at its corner | Over the corners |
|---|---|---|---|
| signoff/core.toml | mult, at most 1 | 0.3482847 %, ss_cold | 0.1062 to 0.3483 |
| signoff/ccii_out.toml | ccii_xerr, at most 0.5 | 0.2370122 mV, ss_cold | 0.1543 to 0.237 |
| signoff/rtrim.toml | rtrim_step, at most 1 | 0.95193 %, ss_cold | 0.9516 to 0.9519 |
| signoff/wilson.toml | wilson_gain, at most 0.4 | 0.0726256 %, ff_hot | 0.03447 to 0.07262 |
| signoff/vtoi.toml | vtoi_err50, at least -0.25, at most 0.25 | -0.0877342 mV, ff_hot | -0.08773 to -0.01168 |
| signoff/bias.toml | bias_start, at most 7e-06 | 5.87928e-06 s, ss_cold | 4.152e-06 to 5.879e-06 |
| signoff/ctamp.toml | ct_gain, at least 72 | 74.6048 dB, ff_hot | 74.61 to 99.36 |
| signoff/ctsel.toml | ctsel_pm, at least 50 | 65.1379 deg, ff_hot | 65.14 to 73.13 |
| signoff/top.toml | macro_pretrim, at most 12 | 0.147486 %, ff_hot | 0.05916 to 0.1475 |

The trim code is chosen at 27 C and 3.3 V for each process corner and then held. A row that the specification
states at typical only has one figure. The faults check of signoff/saaflowheater.toml caught all three of its planted faults: the quad's cancellation
branch left open (in the schematic and the layout script alike) failed mult_unity, the V-to-I input pair drawn
450 um against 500 um failed the model's own 50 uW row (model_50uw), and ctamp's inputs crossed failed
ct_rh_err. In signoff/wilson.toml lvs refused the copy's drain drawn on out, and in signoff/core.toml lvs refused
the swapped quad units.

The Verilog-A model (model/saaflowheater.va, `make model`) takes its parameters from block simulations at the
corner being judged: the core with the CCII output stage, R_REF and the Wilson mirror at seven operating points,
and the V-to-I converter, the Wilson mirror and R_REF alone. Its V-to-I offset has a term in the logarithm of the
control voltage, which carries the converter's offset at 10 mV to 50 mV when hot. The model bench compares it
with the transistors on the 1 mW error curve, at 50 uW into 100 ohm, 500 ohm and 2 kohm, and at 10 uW into
100 ohm, at the transistors' trim code. model_grid runs it over the power-by-load grid and from -40 C to 105 C at
3.0 V and 3.6 V. It models constant-power mode only. doc/datasheet.rst describes it.

The table below holds the figures of the whole run of commit 19e6045, made before the benches were stepped.
`make beforeafter` compared each of them, and each constant-temperature figure in the Design section, with the
spec check of the whole run of 376d5be (doc/records/beforeafter.txt): 97 of 97 figures moved by at most a tenth
of their margin. It was not run again on the run above.

| Row (bench) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| power error at 1 mW, 100 ohm to 2 kohm (power) | 3% | 0.09% | 0.18% | 0.14% |
| power error at 50 uW, 100 ohm to 2 kohm (power) | 5% | 0.32% | 0.29% | 0.59% |
| error before trim, 1 mW into 1 kohm (power) | 12% | 0.09% | 0.06% | 0.14% |
| trim span over 32 codes (trim) | at least 25% | 26.70% | | |
| largest trim step (trim) | 1% | 0.960% | | |
| multiplier error, I3 over 30:1 (mult) | 1% | 0.21% | 0.35% | 0.11% |
| X loop phase margin, 100 ohm and 2 kohm (xloop) | at least 50 deg | 71.8 and 64.9 deg | 77.4 and 70.7 deg | 69.8 and 60.1 deg |
| V-to-I phase margin (vtoi_loop) | at least 50 deg | 56.1 deg | 55.8 deg | 56.9 deg |
| settling after 200 ohm to 2 kohm (loadstep) | 20 us | 6.6 us | 5.1 us | 9.3 us |
| settling from the start of the 10 us supply ramp, 1 mW, 100 ohm and 2 kohm (startup) | 20 us | 11.8 and 12.8 us | 11.3 and 12.9 us | 12.4 and 14.2 us |
| sigma of the error at 50 uW, 100 ohm, after trim, 30 samples (match) | 1.5% | 0.96% | | |
| worst error before trim, 30 samples at each corner (match) | 12% | 5.28%, worst of the three corners | | |
| supply current beyond the heater (supply) | 1.0 mA | 0.82 mA | | |
| 10 uW into 100 ohm, stretch (power) | 5% | 0.80% | 0.70% | 1.86% |
| 0.2 mW into 5 kohm, stretch (power) | 3% | 0.09% | 0.07% | 0.17% |
| multiplier error with the quad's drawn wiring (mult_wired) | 1% | 0.22% | 0.38% | 0.12% |
| quad servo phase margins i1, i2, i3 (tlmult_loops) | at least 50 deg | 62.8, 69.5, 73.3 deg | 59.0, 70.3, 69.6 deg | 63.6, 68.8, 74.2 deg |
| Wilson input loop phase margin (wilson_loop) | at least 50 deg | 88.1 deg | 88.5 deg | 87.6 deg |
| model against transistors on the 1 mW curve (model) | 0.5 pp | 0.004 pp | 0.006 pp | 0.023 pp |
| model against transistors at 50 uW, 100 ohm to 2 kohm (model) | 0.5 pp | 0.020 pp | 0.015 pp | 0.047 pp |
| model against transistors at 10 uW into 100 ohm (model) | 0.5 pp | 0.031 pp | 0.032 pp | 0.012 pp |
| model's own error at 50 uW, 100 ohm to 2 kohm (model) | 5% | 0.31% | 0.28% | 0.54% |
| model, 1 mW, -40 C to 105 C at 3.0 V and 3.6 V (model_grid) | 3% | 0.13% | 0.18% | 0.12% |
| model, 50 uW, -40 C to 105 C at 3.0 V and 3.6 V (model_grid) | 5% | 0.41% | 0.36% | 0.48% |

These start-up figures hold with only the core extracted. With every block extracted, as drawn, the start-up
into 100 ohm fails the 20 us limit at ss_cold, because the extracted ctamp disturbs vbp and vbn as it wakes up.

Settling is timed from the step, or from the start of the 10 us supply ramp, to the last exit from a band of 1%
around the final power, and the final power must lie within 3% of the set power. After the load step the
folded-back Wilson limit holds the film near 1.3 mW to 1.8 mW while the CCII slews; signoff/pending lists its
first peak. Every row from mult_wired down is the project's own, not the specification's. The supply current
beyond the heater includes ctamp, ctsel and the copy, which run in constant-power mode too.

Power-by-load table at tt after trim, as `make table` prints it (power bench, extracted core), from `make table` in
a fresh clone of commit 253edb7 with an empty HOME; the power bench of the .ci/run of 4d83faa printed the same:

| R_H (ohm) | error at 1 mW (%) | error at 50 uW (%) |
|---|---|---|
| 100 | -0.028 | +0.330 |
| 200 | +0.043 | +0.302 |
| 500 | +0.089 | +0.277 |
| 1000 | +0.094 | +0.261 |
| 2000 | +0.072 | +0.245 |

The core alone (signoff/core.toml, same run): zero drc errors, an lvs match, the multiplier row on the extracted
core at the three corners, and the planted layout fault caught by lvs.

At the crossings of the specification's ranges (signoff/crossings.toml, same run, core from its schematic: see
signoff/pending) the X loop held at least 57.4 deg (ss MOS and npn against bcs passives, -40 C, 3.0 V, 2 kohm) at 1 mW and 64.1 deg at 50 uW, and the CCII copied V_H
onto R_REF within 0.24 mV. `make crossings` ran every block bench there before the Wilson foldback;
doc/records/crossings_*.txt hold what each printed.

### Runs outside CI

The records of loops, crossings, mc200 and grid come from earlier commits and were not made again after the
benches were stepped. Each of opcheck and mc100 names the commit that it ran.

| Target | What it ran | Result (record) |
|---|---|---|
| `make loops` | quad and Wilson loop benches and the quad's operating point at three corners, schematic | least margins 67.8 deg (i1), 72.3 deg (i2), 77.9 deg (i3), 90.2 deg (Wilson); Q3 cascode margin 50 mV at ff_hot, 50 uW (doc/records/tlmult_*.txt, wilson_loop.txt) |
| `make crossings` | every block bench and xloop at five crossings, schematic | every bench gave its figures; X loop at least 58.1 deg (doc/records/crossings_*.txt) |
| `make mc200` | 200 mismatch samples at tt, seeds 1 to 200, schematic | pretrim sigma 3.09%, worst 11.99%; 50 uW, 100 ohm after trim: sigma 0.913%, 95% upper bound 0.996% (doc/records/mc200.txt) |
| `make grid` | model_grid at three corners: the model's power-by-load grid and its temperature sweeps, with doc/model_grid.png and doc/model_temperature.png | see the results table (doc/records/model_grid.txt and model_grid_*.csv) |
| `make opcheck` | at commit 1471770: trim, mult, xloop, vtoi_loop, supply, tlmult_loops, wilson_loop, power, match, model, ct_hold and ct_loop at three corners, nominal, again with every start and step doubled, extracted core | 74 of 80 figures moved by less than a tenth of their margin; six quad and Wilson loop margins moved by up to 4.9 deg and still meet 50 deg (doc/records/opcheck.txt; signoff/pending, loop-start-settling) |
| `make trim_mc` | the stepped trim deck and every code from its own operating point, 9 samples at tt, extracted core | step_max_pct 0.955% to 0.962%, span 26.56% to 26.76%; every code within 1.3e-5% of its own operating point (doc/records/trim_mc.txt) |
| `make mc100` | match at ss_cold and ff_hot over 100 samples each, at commit 2401df4, extracted core | 100 of 100 samples read at each corner, sample 69 at ss_cold at +1.94%; pretrim sigma 2.74% and 2.76%, worst 6.17% and 6.35% (sample 85) (doc/records/mc100.txt) |
| compare_match (tests/cases/compare_match.toml) | stepped match against separate starts, nominal and samples 1 and 2 at three corners, extracted core | 9 of 9 runs agree: same trim codes, figures within 0.0001 pp (doc/records/match_stepped.txt) |
| `make beforeafter` | every row's figure of the whole run of 19e6045 against the run under Results | doc/records/beforeafter.txt |

## Trim

Trim each part once, at 27 C and 3.3 V, at 1 mW into 1 kohm. The conductance of R_REF follows
G(c) = G(16) (1 + (c - 16) d) with d = 1/120 (0.833%), so the power falls as the code rises, from 1.154 P(16) at code 0 to
0.889 P(16) at code 31. `saaflow.trim.trim` is the procedure: it measures the power error at code 16, sets
c = 16 + e / d, measures again, and steps once more if the error is still above half a step. It takes the
measurement as a callable, so the same function serves the benches and a tester.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off, which the project needs; only its last line SIGNOFF PASS is signed off (SIGNOFF OPEN means that all that failed is listed in signoff/pending) |
| ngspice 45 | every bench, on the kit's models under $PDK_ROOT/ihp-sg13g2 |
| Magic | places the core's PCells and writes its GDS (layout/core.tcl) |
| KLayout | its Python module in $PYTHON_EXE (default /opt/eda/bin/python3) makes the kit's PCells (layout/pcells.py); the klayout program draws doc/core_layout.png and doc/macro_layout.png (layout/layout_png.py) |
| OpenVAF | compiles model/saaflowheater.va into build/model/saaflowheater.osdi (`make model`) |
| Python 3 with numpy and pytest | trim procedure, measurements, the model's parameters and their tests; matplotlib for `make plots` and `make grid` |

The specification asks for no logic, so the project has no logic bench, no Icarus reset test and no OpenROAD
flow, and no logic fault is planted.

The open items are in signoff/pending, which CI prints. Design failures met on the way are in
doc/design_failures.rst, and the review of the architecture with its covering benches in doc/design_review.rst.
