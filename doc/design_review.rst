Design review
=============

The architecture was reviewed before design by hand calculation, against the specification and its locked
limits. Each finding below gives the failing case, its severity, the fix that the design carries and the bench
that covers it, with what that bench printed on the schematic at tt, and at the other corners where the row names
them. The system figures come from ``signoff run`` and ``signoff sim`` on signoff/saaflowheater.toml. The block
figures (ccii_xerr, ccii_loop, vtoi_err, wilson_gain, rtrim_law) come from the same decks run by ngspice on the
kit's models while the blocks were designed; ``make blocks`` runs them again through signoff and writes what they
print into doc/records. loadstep and startup are command benches rather than plain decks, because the trimmed code
that case C1 asks for comes from the production trim procedure.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering bench, figure at tt
   * - R1
     - 50 uW into 100 ohm (V_H = 70.7 mV, V(vctrl) = 50 mV): the shares add to 5.4% against 5%, and a 1.2 mV X
       error alone is 1.7%.
     - risks power_50uw
     - A budget of its own for 50 uW: CCII X error at most 0.5 mV from 70.7 mV to 1.41 V, V-to-I error at most
       0.25 mV at 50 mV.
     - ccii_xerr: xerr_max_mv = 0.157 mV. vtoi_err: verr50_mv = -0.022 mV. power: err_50uw_pct = 0.40% (0.36% ss_cold, 0.68% ff_hot).
   * - R2
     - pretrim_mc with 25 units per quad device: 10% area sigma per instance gives 4% sigma on the product.
     - risks pretrim_mc, match_50uw
     - 64 unit instances per quad device (Nx = 2), systematic error at code 16 below 2%.
     - power: pretrim_err_pct = 0.17% (0.12% ss_cold, 0.23% ff_hot). match: pretrim_err_pct over 30 samples, worst 5.74% at tt, 5.76% at ss_cold, 5.67% at ff_hot.
   * - R3
     - A part at -12% cannot be reached by a series trim of R_REF in steps of 1% or less.
     - risks power_1mw, match_50uw
     - R_REF trims its conductance, G(c) = G(16) (1 + (c - 16) d), d = 0.84%, so the power falls as the code
       rises (case C2 below).
     - trim: span_pct = 26.70%, step_max_pct = 0.960%. tests/test_trim.py: parts at +8% and -12% end within half
       a step.
   * - R4
     - 1 mW into 100 ohm at ss_cold with Nx = 1: emitter resistance and the 148 uA imbalance give 1.2%, and a
       30:1 sweep centred on 100 uA 2.3%.
     - risks power_1mw, blocks mult_unity
     - Nx = 2 per unit, and the mult sweep at I2 = 100 uA, I1 = 15 uA, I3 from 4.7 uA to 141 uA.
     - mult: err_max_pct = 0.14% (0.29% ss_cold, 0.08% ff_hot).
   * - R5
     - The Z copy and the I1 copy, trimmed at 100 uA and used at 7.1 uA and 5 uA, bring back their V_th mismatch.
     - risks match_50uw
     - About 650 um2 per copy device (670 um2 Z copy, about 1000 um2 I1 copy), 0.55 mV for followers and pair.
     - match: err_50uw_100_pct sigma 1.01% at tt, 1.05% at ss_cold, 1.01% at ff_hot, against 1.5%. An own 30-sample run of the CCII alone gave 0.547 mV sigma of
       V(x) - V(y) at 70.7 mV and 0.24% for the Z copy between 100 uA and 7.1 uA.
   * - R6
     - 1 mW into 100 ohm at ss_cold: the Wilson input sits near vdd - 2 V_GS and the quad's output npn saturates.
     - blocks power_1mw at ss_cold
     - Wide Wilson units (200u/0.5u) and the output emitter at vss.
     - wilson_gain: vin_min_v = 1.53 V (1.01 V at ss_cold) at 3.16 mA. tlmult_op, at tt with the currents of 1 mW
       into 100 ohm and iout held at 0.6 V, printed V_CE from 0.49 V to 0.68 V, and a margin of -45 mV on the Q4
       cascode, which leaves saturation below about 0.65 V at iout. It has not been run at ss_cold.
   * - R7
     - The X pass device and the Z copy share a gate, so a probe at x alone misses the Z loop.
     - risks xloop_pm, loadstep, startup
     - The Tian probe sits at the shared gate (ports xdrv and xgate of the open top), and the amplifier is
       compensated for twice the X-path gain.
     - xloop: pm_deg = 78.1 deg (100 ohm), 56.8 deg (54.1 deg at ss_cold, 53.6 deg at ff_hot) (2 kohm), pm_50uw_deg = 84.7 deg (100 ohm) and 73.7 deg (2 kohm). The check that the DC loop gain at the probe is twice the X-path gain has not been run. ccii_loop: pm2_deg = 66.3 deg.
   * - R8
     - Trimmed at 1 kohm and run at 100 ohm, a plain Z copy sees a fixed drain while the X device follows V_H.
     - risks power_1mw, power_50uw
     - Matched hv PMOS cascodes on the X pass device and the Z copy.
     - ccii_xerr: zx_dev_max_pct = 0.0007%.
   * - R9
     - Heater shorted at the film: I3 = 0 and the Wilson would carry 15 mA to 28 mA.
     - minor, breaks the heat pin rating
     - A limiter PMOS that feeds both halves of the Wilson, a 400:1 copy of a 10 uA replica.
     - wilson_gain: iclamp_ma = 4.05 mA; short: I(heat) 3.93 mA at ss_cold and 4.14 mA at ff_hot, largest V_CE 0.66 V.
   * - C1
     - A start-up or load step that ends at the wrong power (hung at the clamp, or never started) can pass as
       settled if the 1% band is centred on the waveform's own end.
     - risks loadstep, startup
     - loadstep and startup are command benches: they trim the part with the production procedure, hold the
       code, and measure. The band is centred on the final power, which must lie within 3% of the set power,
       or the measurement fails.
     - loadstep: settle_us = 4.52 us (3.40 us ss_cold, 5.53 us ff_hot). startup: settle_us = 0.02 us and 4.11 us (worst 4.83 us, ff_hot, 2 kohm). tests/test_measure.py holds a part at
       2.2 mW and one at 0 W, which both fail.
   * - C2
     - rtrim switches legs in with a high bit, so the power falls as the code rises, opposite to the first trim
       formula.
     - breaks the trim of every part
     - The law is written G(c) = G(16) (1 + (c - 16) d), and saaflow.trim and the README use that direction.
     - rtrim_law: p0_rel = 1.155, p31_rel = 0.888. trim: span_pct = 26.70%. tests/test_trim.py checks the
       direction.

Loops added in the design
-------------------------

The base-current cancellation closes three servo loops in the quad, one on each input. Their loop-gain bench,
tlmult_loops, breaks each loop at its sense port (i1s, i2s, i3s) with a Tian probe, at the low and high ends of
each input current. At tt it printed phase margins of 67.0 deg (i1), 71.3 deg (i2) and 74.0 deg (i3), with
unity-gain frequencies from 1.5 MHz to 20 MHz (doc/records/tlmult_loops.txt). It has not been run at ss_cold and
ff_hot through signoff. The Wilson's current limit is a plain limiter device and closes no loop.
