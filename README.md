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

Figures from the schematic of every block (no block is drawn yet), from one whole `signoff run
signoff/saaflowheater.toml` (the second command above) on the benches named. It ended SIGNOFF OPEN: every row is met
on the schematic but model_agree, whose model is not built yet. The trim code is chosen at 27 C and 3.3 V for each process corner and
then held. A row whose bench has not yet run at a corner shows a dash.

| Row (bench) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| power error at 1 mW, 100 ohm to 2 kohm (power) | 3% | 0.17% | 0.12% | 0.24% |
| power error at 50 uW, 100 ohm to 2 kohm (power) | 5% | 0.40% | 0.36% | 0.68% |
| error before trim, 1 mW into 1 kohm (power) | 12% | 0.17% | 0.12% | 0.23% |
| trim span over 32 codes (trim) | at least 25% | 26.70% | | |
| largest trim step (trim) | 1% | 0.960% | | |
| multiplier error, I3 over 30:1 (mult) | 1% | 0.14% | 0.29% | 0.08% |
| X loop phase margin, 100 ohm and 2 kohm (xloop) | at least 50 deg | 78.1 and 56.8 deg | 82.9 and 54.1 deg | 76.5 and 53.6 deg |
| V-to-I phase margin (vtoi_loop) | at least 50 deg | 56.3 deg | 56.0 deg | 57.1 deg |
| settling after 200 ohm to 2 kohm (loadstep) | 20 us | 4.5 us | 3.4 us | 5.5 us |
| settling after the supply ramp, 100 ohm and 2 kohm (startup) | 20 us | 0.0 and 4.1 us | 0.0 and 3.2 us | 0.1 and 4.8 us |
| sigma of the error at 50 uW, 100 ohm, after trim, 30 samples (match) | 1.5% | 1.01% | 1.05% | 1.01% |
| worst error before trim, 30 samples (match) | 12% | 5.74% | 5.76% | 5.67% |
| supply current beyond the heater (supply) | 1.0 mA | 0.78 mA | | |
| 10 uW into 100 ohm, stretch (power) | 5% | 0.89% | 0.77% | 1.95% |
| 0.2 mW into 5 kohm, stretch (power) | 3% | 0.17% | 0.13% | 0.26% |

Settling is timed from the step, or from the end of the 10 us supply ramp, to the last exit from a band of 1%
around the final power, and the final power must lie within 3% of the set power. The Verilog-A model and its agreement with the transistors are not built yet and stand in signoff/pending.

Power-by-load table at tt after trim (power, schematic):

| R_H (ohm) | error at 1 mW (%) | error at 50 uW (%) |
|---|---|---|
| 100 | +0.048 | +0.404 |
| 200 | +0.118 | +0.376 |
| 500 | +0.163 | +0.348 |
| 1000 | +0.166 | +0.330 |
| 2000 | +0.143 | +0.313 |

## Trim

Trim each part once, at 27 C and 3.3 V, at 1 mW into 1 kohm. The conductance of R_REF follows
G(c) = G(16) (1 + (c - 16) d) with d = 0.84%, so the power falls as the code rises, from 1.155 P(16) at code 0 to
0.888 P(16) at code 31. `saaflow.trim.trim` is the procedure: it measures the power error at code 16, sets
c = 16 + e / d, measures again, and steps once more if the error is still above half a step. It takes the
measurement as a callable, so the same function serves the benches and a tester.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; only its last line SIGNOFF PASS is signed off (SIGNOFF OPEN means that all that failed is listed in signoff/pending) |
| ngspice 45 | every bench, on the kit's models under $PDK_ROOT/ihp-sg13g2 |
| Python 3 with numpy and pytest | trim procedure, measurements and their tests |

The open items are in signoff/pending, which CI prints. Design failures met on the way are in
doc/design_failures.rst, and the review of the architecture with its covering benches in doc/design_review.rst.
