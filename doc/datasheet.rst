saaflowheater datasheet
=======================

saaflowheater drives the hot film of a thermal mass-flow meter at a constant power set by a control voltage,
P = 1 mW/V x V(vctrl), from 50 uW to 1 mW into 100 ohm to 2 kohm. It runs from one supply of 3.0 V to 3.6 V
from -40 C to 105 C in IHP SG13G2. The heater voltage, read at hsense, is the flow signal.

Every figure on this page comes from the schematic of every block with estimated wire loads, in ngspice on the
kit's models, from the benches named. No block is drawn yet.

Operation
---------

You set the power with V(vctrl) between 50 mV and 1.0 V. You feed 100 uA into iref2 and 10 uA into ibias
from references that hang from vdd. You trim each part once, at 27 C and 3.3 V, at 1 mW into 1 kohm, with
the procedure in ``saaflow.trim``: it reads the power error at code 16, computes the code from the trim law,
reads again and steps once more where the error is still above half a step. The code is then held at every
temperature and supply.

The conductance of R_REF is G(c) = G(16) (1 + (c - 16) d) with d = 0.84%, so the power falls as the code rises.

.. list-table:: Trim law (trim and rtrim_law benches, tt)
   :header-rows: 1

   * - Code
     - P(code) / P(16)
   * - 0
     - 1.155
   * - 16
     - 1.000
   * - 31
     - 0.888

The span is 26.7% of P(16) and the largest step 0.96%.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - vdd, vss
     - supply
     - 3.0 V to 3.6 V
     - one supply
   * - heat
     - output
     - 0 V to 1.6 V, up to 3.2 mA
     - heater force; limited near 4 mA (3.93 mA at ss_cold, 4.14 mA at ff_hot into a shorted film, short bench)
   * - hsense
     - input
     - 0 V to 1.6 V
     - heater sense at the film, carries no current
   * - vctrl
     - input
     - 0 V to 1.0 V
     - power set point, 1 mW/V
   * - iref2
     - input
     - 100 uA into the pin
     - reference current I2
   * - ibias
     - input
     - 10 uA into the pin
     - bias reference
   * - trim4 .. trim0
     - input
     - 0 or vdd, static
     - trim code, trim4 is the MSB, default 16

Power error
-----------

.. list-table:: Power error after trim, tt, 3.3 V, 27 C (power bench)
   :header-rows: 1

   * - R_H (ohm)
     - at 1 mW (%)
     - at 50 uW (%)
   * - 100
     - +0.048
     - +0.404
   * - 200
     - +0.118
     - +0.376
   * - 500
     - +0.163
     - +0.348
   * - 1000
     - +0.166
     - +0.330
   * - 2000
     - +0.143
     - +0.313

.. list-table:: Worst power error after trim over 100 ohm to 2 kohm (power bench)
   :header-rows: 1

   * - Corner
     - at 1 mW (%)
     - at 50 uW (%)
     - before trim, 1 mW, 1 kohm (%)
   * - tt, 3.3 V, 27 C
     - 0.17
     - 0.40
     - 0.17
   * - ss, 3.0 V, -40 C
     - 0.12
     - 0.36
     - 0.12
   * - ff, 3.6 V, 105 C
     - 0.24
     - 0.68
     - 0.23

Dynamics and supply
-------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value at tt
     - Bench
   * - X loop phase margin, 1 mW, 100 ohm and 2 kohm
     - 76.8 deg and 55.7 deg
     - xloop
   * - V-to-I loop phase margin, 50 mV and 1 V
     - 59.1 deg and 56.3 deg
     - vtoi_loop
   * - settling to 1% after a step from 200 ohm to 2 kohm
     - 4.5 us
     - loadstep
   * - settling to 1% after a 10 us supply ramp, 100 ohm and 2 kohm
     - 0.0 us and 4.4 us after the ramp
     - startup
   * - supply current beyond the heater, 1 mW into 1 kohm, references included
     - 0.78 mA
     - supply

Limitations
-----------

The core is not drawn, so no figure here includes extracted parasitics. The mismatch figures, the Verilog-A model
and the model's agreement with the transistors are not on this page; signoff/pending lists them.
