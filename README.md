# saaflowheater

saaflowheater is a constant-power driver for the hot-film heater of an industrial thermal mass-flow meter, in IHP
SG13G2 at 3.0 V to 3.6 V and -40 C to 105 C. It holds the film power at P = 1 mW/V x V(vctrl), from 50 uW to 1 mW
into 100 ohm to 2 kohm, after one production trim of R_REF. The heater voltage at hsense is the flow reading.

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

## Drawn core

The core (the quad with its servos, followers, cascodes and compensation capacitors, the two level shifters and
the CCII input pair) is drawn: layout/pcells.py makes each kit PCell once with KLayout, and layout/core.tcl places
them in Magic and writes build/layout/core.gds (`make layout`). The quad is a common-centroid array of its 256
npn13G2 units (Nx = 2) ringed by dummy units. Every system bench in signoff/saaflowheater.toml simulates the
extracted core with the other blocks from their schematics; signoff/core.toml holds the core to zero drc errors,
an lvs match and the multiplier row on its own. doc/core_layout.png (made by layout/core_png.py) shows it.

![drawn core](doc/core_layout.png)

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

## Results

Figures from one whole run of `.ci/run` on a clean clone (`make test`, the second command above). It took
30 min 51 s on 8 cores with the model benches listed last. A second run, with them listed first, shared the
machine with `make grid` for its first 9 minutes and took longer, so its time says nothing of the order. Every system bench simulated the extracted core (quad, servos, level shifters and CCII input pair, from
build/layout/core.gds) with the other blocks from their schematics; signoff reports such a row as "met on the
schematic", because those blocks have no layout yet. signoff/saaflowheater.toml, signoff/core.toml and
signoff/crossings.toml ended SIGNOFF PASS. The trim code is chosen at 27 C and 3.3 V for each process corner and
then held. A row that the specification states at typical only has one figure. Both planted faults of the
saaflowheater configuration were caught: the quad's cancellation branch left open (in the schematic and the
layout script alike) failed mult_unity, and the V-to-I input pair drawn 450 um against 500 um failed the model's
50 uW grid row (12.0% at tt).

The Verilog-A model (model/saaflowheater.va, `make model`) takes its parameters from block simulations at the
corner being judged: the core with the CCII output stage, R_REF and the Wilson mirror at seven operating points,
and the V-to-I converter, the Wilson mirror and R_REF alone. The model bench compares it with the transistors on
the 1 mW error curve at the transistors' trim code, and model_grid runs it over the power-by-load grid and from
-40 C to 105 C at 3.0 V and 3.6 V. doc/datasheet.rst describes it.

| Row (bench) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| power error at 1 mW, 100 ohm to 2 kohm (power) | 3% | 0.10% | 0.16% | 0.17% |
| power error at 50 uW, 100 ohm to 2 kohm (power) | 5% | 0.34% | 0.31% | 0.62% |
| error before trim, 1 mW into 1 kohm (power) | 12% | 0.10% | 0.06% | 0.16% |
| trim span over 32 codes (trim) | at least 25% | 26.70% | | |
| largest trim step (trim) | 1% | 0.960% | | |
| multiplier error, I3 over 30:1 (mult) | 1% | 0.21% | 0.35% | 0.10% |
| X loop phase margin, 100 ohm and 2 kohm (xloop) | at least 50 deg | 72.4 and 66.1 deg | 78.1 and 72.2 deg | 70.0 and 61.0 deg |
| V-to-I phase margin (vtoi_loop) | at least 50 deg | 56.4 deg | 56.0 deg | 57.1 deg |
| settling after 200 ohm to 2 kohm (loadstep) | 20 us | 6.6 us | 5.1 us | 7.6 us |
| settling from the start of the 10 us supply ramp, 100 ohm and 2 kohm (startup) | 20 us | 11.8 and 12.8 us | 11.3 and 12.9 us | 12.4 and 12.6 us |
| sigma of the error at 50 uW, 100 ohm, after trim, 30 samples (match) | 1.5% | 0.89% | | |
| worst error before trim, 30 samples (match) | 12% | 7.05% | 6.83% | 7.23% |
| supply current beyond the heater (supply) | 1.0 mA | 0.78 mA | | |
| 10 uW into 100 ohm, stretch (power) | 5% | 0.81% | 0.71% | 1.88% |
| 0.2 mW into 5 kohm, stretch (power) | 3% | 0.10% | 0.07% | 0.18% |
| quad servo phase margins i1, i2, i3 (tlmult_loops) | at least 50 deg | 63.7, 70.9, 73.3 deg | 62.9, 72.3, 75.0 deg | 64.6, 70.0, 71.6 deg |
| Wilson input loop phase margin (wilson_loop) | at least 50 deg | 89.2 deg | 89.2 deg | 88.6 deg |
| model against transistors on the 1 mW curve (model) | 0.5 pp | 0.001 pp | 0.004 pp | 0.035 pp |
| model, 1 mW, -40 C to 105 C at 3.0 V and 3.6 V (model_grid) | 3% | 0.15% | 0.16% | 0.14% |
| model, 50 uW, -40 C to 105 C at 3.0 V and 3.6 V (model_grid) | 5% | 0.41% | 0.41% | 0.41% |

Settling is timed from the step, or from the start of the 10 us supply ramp, to the last exit from a band of 1%
around the final power, and the final power must lie within 3% of the set power. After the load step the heater
peaks at 4.67 mW (tt), 3.89 mW (ss_cold) and 5.49 mW (ff_hot) and stays above 2 mW for 4.06 us, 3.89 us and 4.74
us, while the CCII slews; signoff/pending lists it. The quad servo, Wilson and model grid rows are the
project's own, not the specification's.

Power-by-load table at tt after trim, as `make table` prints it (power bench, same run, extracted core):

| R_H (ohm) | error at 1 mW (%) | error at 50 uW (%) |
|---|---|---|
| 100 | -0.015 | +0.343 |
| 200 | +0.054 | +0.314 |
| 500 | +0.097 | +0.286 |
| 1000 | +0.098 | +0.268 |
| 2000 | +0.072 | +0.249 |

The core alone (signoff/core.toml, same run): zero drc errors, an lvs match, the multiplier row on the extracted
core at the three corners, and the planted layout fault caught by lvs.

At the crossings of the specification's ranges (signoff/crossings.toml, same run, core from its schematic: see
signoff/pending) the X loop held at least 58.1 deg at 1 mW (ss MOS and npn against bcs passives, -40 C, 3.0 V, 2
kohm) and 64.6 deg at 50 uW, and the CCII copied V_H onto R_REF within 0.25 mV. `make crossings` ran every block
bench there; doc/records/crossings_*.txt hold what each printed.

### Runs outside CI

| Target | What it ran | Result (record) |
|---|---|---|
| `make loops` | quad and Wilson loop benches and the quad's operating point at three corners, schematic | least margins 67.8 deg (i1), 72.3 deg (i2), 77.9 deg (i3), 90.2 deg (Wilson); Q3 cascode margin 50 mV at ff_hot, 50 uW (doc/records/tlmult_*.txt, wilson_loop.txt) |
| `make crossings` | every block bench and xloop at five crossings, schematic | every bench gave its figures; X loop at least 58.1 deg (doc/records/crossings_*.txt) |
| `make mc200` | 200 mismatch samples at tt, seeds 1 to 200, schematic | pretrim sigma 3.09%, worst 11.99%; 50 uW, 100 ohm after trim: sigma 0.913%, 95% upper bound 0.996% (doc/records/mc200.txt) |
| `make grid` | model_grid at three corners: the model's power-by-load grid and its temperature sweeps, with doc/model_grid.png and doc/model_temperature.png | see the results table (doc/records/model_grid.txt and model_grid_*.csv) |
| `make opcheck` | trim, mult, xloop, vtoi_loop, supply, tlmult_loops and wilson_loop at three corners, again with the start transient doubled, extracted core | 33 of 33 figures moved by less than a tenth of their margin (doc/records/opcheck.txt) |

## Trim

Trim each part once, at 27 C and 3.3 V, at 1 mW into 1 kohm. The conductance of R_REF follows
G(c) = G(16) (1 + (c - 16) d) with d = 0.84%, so the power falls as the code rises, from 1.155 P(16) at code 0 to
0.888 P(16) at code 31. `saaflow.trim.trim` is the procedure: it measures the power error at code 16, sets
c = 16 + e / d, measures again, and steps once more if the error is still above half a step. It takes the
measurement as a callable, so the same function serves the benches and a tester.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off, which the project needs; only its last line SIGNOFF PASS is signed off (SIGNOFF OPEN means that all that failed is listed in signoff/pending) |
| ngspice 45 | every bench, on the kit's models under $PDK_ROOT/ihp-sg13g2 |
| Magic | places the core's PCells and writes its GDS (layout/core.tcl) |
| KLayout | its Python module in $PYTHON_EXE (default /opt/eda/bin/python3) makes the kit's PCells (layout/pcells.py); the klayout program draws doc/core_layout.png (layout/core_png.py) |
| OpenVAF | compiles model/saaflowheater.va into build/model/saaflowheater.osdi (`make model`) |
| Python 3 with numpy and pytest | trim procedure, measurements, the model's parameters and their tests; matplotlib for `make plots` and `make grid` |

The specification asks for no logic, so the project has no logic bench, no Icarus reset test and no OpenROAD
flow, and no logic fault is planted.

The open items are in signoff/pending, which CI prints. Design failures met on the way are in
doc/design_failures.rst, and the review of the architecture with its covering benches in doc/design_review.rst.
