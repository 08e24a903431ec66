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
     - R_REF trims its conductance, G(c) = G(16) (1 + (c - 16) d), d = 1/120 (0.833%), so the power falls as the code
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

The base-current cancellation closes three servo loops in the quad, one on each input, and the Wilson mirror
closes one loop through its input node. tlmult_loops breaks each servo at its sense port (i1s, i2s, i3s) and
wilson_loop breaks the mirror between iin and the output gates (iins), each with a Tian probe at both ends of
its current range. Each has a row of its own at 50 deg in signoff/saaflowheater.toml (tlmult_pm_i1,
tlmult_pm_i2, tlmult_pm_i3, wilson_pm), so every ``signoff run`` shows them at the three corners. ``make loops``
on the schematic printed least margins of 68.3, 67.8 and 69.7 deg (i1), 73.5, 74.3 and 72.3 deg (i2), 78.8, 79.8
and 77.9 deg (i3) and 90.2, 90.2 and 91.2 deg (Wilson) at tt, ss_cold and ff_hot (doc/records). On the extracted
core (``make opcheck``, the figures as committed) they read 63.7, 62.9 and 64.6 deg (i1), 70.9, 72.3 and 70.0
deg (i2), 73.3, 75.0 and 71.6 deg (i3) and 89.2, 89.2 and 88.6 deg (Wilson), after the repair of F10. The Wilson's
current limiter has a fixed replica gate and closes no loop.

Repairs after the first whole run
---------------------------------

The first whole run met every locked row but model_agree on the schematic. Running it at the crossings of the
specification's ranges and reading its netlists and waveforms found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering bench or run, figure
   * - F1
     - X loop at the crossings: 42.1 deg at 2 kohm with ss transistors against bcs passives, -40 C and 3.0 V, and
       41.3 deg with everything ff at -40 C and 3.6 V. The crossover follows the weak-inversion pair's gm and
       reaches 1.7 MHz, where the X follower and the Z path lag. A sweep of the nulling resistor showed that
       it was not the cause.
     - fails xloop_pm at a crossing
     - 3 pF from x into the pair's mirror input. Its zero at gm1/C tracks the pair, so the lead rises with
       the crossover when cold.
     - xloop (locked row) and crossing_xloop_pm in signoff/crossings.toml. ``make opcheck`` on the extracted
       core: 66.1, 72.2 and 61.0 deg at 2 kohm at tt, ss_cold and ff_hot. ``make crossings`` on the schematic
       core: 58.1 deg at the worst crossing (ss_bcs, 2 kohm), at least 64.6 deg at 50 uW. The time at the rail
       after the load step grew (see F7).
   * - F2
     - startup timed from the end of the 10 us ramp, which left up to 10 us of the 20 us uncounted.
     - hides a startup miss
     - Timed from the start of the ramp. peak_mw and above_2x_us (time above twice the set power) are printed
       for loadstep and startup.
     - startup: 12.89 us at tt, 12.95 us at ss_cold, 12.66 us at ff_hot (2 kohm), 16.64 us at ss, 105 C,
       3.0 V (``signoff sim``, schematic).
   * - F3
     - trim, mult, xloop, vtoi_loop and supply reach their operating point only by ngspice's transient
       fallback, so a node may be unsettled. Every op is a fresh 30 us transient from a 10 us supply ramp,
       because optran skips Newton.
     - may falsify any DC figure
     - ``make opcheck`` runs the five benches, and the loop benches tlmult_loops and wilson_loop (F10), at the
       three corners as committed and with the start transient doubled (60 us from a 20 us ramp; 120 us from
       40 us for tlmult_loops), and compares every figure against a tenth of its margin.
     - ``make opcheck`` (extracted core): 33 of 33 figures settled (doc/records/opcheck.txt). The largest
       shift against its allowance is tlmult_pm_i1's at ss_cold, 0.55 deg against 1.29 deg; mult_unity moved
       0.0106 points at ss_cold against 0.065; the trim, xloop, vtoi_loop and supply figures moved by less
       than 1e-6.
   * - F4
     - The quad's servo loops and the Wilson's input loop were shown at tt only, and the tlmult block benches did
       not converge alone at ff_hot.
     - risks every row at ff_hot
     - The block benches run on the core and bias cells from the corner start, with 1 Tohm shunts, and each
       loop has a row at 50 deg.
     - tlmult_pm_i1 to i3 and wilson_pm at every corner (above). tlmult_op at three corners (doc/records).
   * - F5
     - ``make table`` printed the power bench's figures, not the power-by-load table.
     - the main command misleads
     - The power bench prints the table with its corner, trim code and the view of each cell, and
       ``make table`` prints it.
     - ``make table`` (extracted core).
   * - F6
     - tlmult_op at ff_hot, 50 uW into 100 ohm (I3 = 7.1 uA): the Q3 collector cascode was 89 mV out of
       saturation, because V(i3) falls with I3 while vch3 held q3c up.
     - minor (power_50uw met)
     - The vch3 diode is 1.5u/6u instead of 1u/6u, which lowers Q3's V_CE by about 0.13 V.
     - tlmult_op: margin of mc3 at 50 uW +50 mV at ff_hot, V_CE of Q3 at least 0.52 V (doc/records/tlmult_op.txt).
       mult rose from 0.29% to 0.34% at ss_cold (schematic).
   * - F7
     - After the step from 200 ohm to 2 kohm the heater sits at the rail while the CCII slews 1 uA into 40 pF.
       The feed-forward of F1 lowers the crossover further, so the time above 2 mW grew from 3.05 us to
       4.12 us at tt and from 3.54 us to 4.81 us at ff_hot (schematic).
     - mended in part (loadstep met)
     - The Wilson's current limit folds back with the heater voltage. Above about 0.45 V an NMOS with
       102 kohm of rppd in its source feeds current into the limit replica, so the limit falls about
       2.8 mA/V, from 3.96 mA to 1.56 mA at 1.45 V (tt). 2 pF from heat to the replica gate makes it act
       within the heater pad's rise. A 2 kohm film is then held near 1.3 mW to 1.8 mW while the CCII slews.
       A brief peak is left, and signoff/pending lists it. The slew booster tried first upset the trim
       bench's operating points and the X loop at ff_wcs, 50 uW (doc/design_failures.rst).
     - loadstep (.ci/run, extracted core): time above 2 mW 0.066, 0.031 and 0.167 us at tt, ss_cold and
       ff_hot, peak 2.48, 2.14 and 2.82 mW, settling 6.61, 5.14 and 9.24 us.
   * - F8
     - The quad's pretrim spread over 200 samples: design review R2 asks for at most 3% sigma.
     - open (pretrim_mc met)
     - None yet. signoff/pending lists it.
     - ``make mc200`` (schematic, seeds 1 to 200): pretrim sigma 3.09%, worst 11.99%; the 50 uW, 100 ohm
       error after trim has 0.913% sigma with a 95% upper bound of 0.996%.
   * - F9
     - R7's check that the DC loop gain at the xloop probe is twice the X-path gain had not been run.
     - check missing
     - xloop prints dc_ratio_db from the split of the returned signal between x and hsense at 10 Hz.
     - xloop: 6.02 to 6.17 dB over the three corners (``make opcheck``, extracted core) and 5.84 to 6.16 dB at
       the crossings (``make crossings``, schematic core), against 6.02 dB within 1 dB.
   * - F10
     - The loop benches added 180 deg to the phase at unity gain as cph gave it, so a phase past +180 deg read as
       a large margin. tlmult_pm_i1 and tlmult_pm_i3 passed at ss_cold on the extracted core only through their
       high ends: the low ends (I1 = 1 uA, I3 = 3 uA) had read 237.8 and 213.6 deg.
     - false pass
     - Every loop bench takes the phase into (-360, 0] (benches/lib/loop_margin.spice). The two low ends then
       read -122.2 and -146.4 deg, from 14.8 dB and 6.3 dB of loop gain at 1 Hz, while a transient step settled
       in 0.25 us with 0.5% overshoot: the ac analysis had linearized a 30 us start that was not settled (a
       60 us start read 41.9 dB for i1). tlmult_loops starts from 60 us after a 20 us ramp.
     - tlmult_loops in ``make opcheck`` (extracted core): i1 62.9 deg and i3 75.0 deg at ss_cold, 63.5 and
       76.0 deg with the start doubled; doc/design_failures.rst.

Drawn core
----------

The core (quad, servos, cascodes, compensation capacitors, level shifters and CCII input pair) is drawn by
layout/core.tcl from the kit's PCells. signoff/core.toml holds it to zero drc errors, an lvs match and the mult
row on the extracted core at the three corners, and the planted layout fault (tests/faults/
quad_collector_swap.patch, the collector straps of one Q1 unit and one Q4 unit exchanged) must fail lvs. The first
fault (tests/faults/cancellation_open.patch) makes the same slip in the schematic and the layout script, so lvs
matches and mult_unity fails on the extracted core.

The quad's emitter and base wiring was reviewed against the 0.2 ohm per device that the plan allows. pex gives
the wires to an npn13G2 no resistance, so the extracted core cannot show it. The review is the hand calculation
of doc/quad_wiring.rst and the mult_wired row, which simulates the quad with those resistances.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering bench or run, figure
   * - L1
     - Each array row returned its emitters on a 0.4 um Metal3 track about 200 um long, joined to the other
       rows by a 0.4 um Metal4 trunk. A Q4 row's 40 uA at I_out = 316 uA lifted its emitters by 0.53 mV to
       1.18 mV (0.93 mV on average), about 23.5 ohm for the row, against 0.2 ohm per device. The mult bench
       (``signoff sim --schematic``, tt) with 20 ohm in series with each of the eight Q1 rows and the eight
       Q4 rows printed err_max_pct = 2.906% against 0.201% without, so mult_unity would fail threefold. The
       extracted core put every quad terminal on its bare net and passed.
     - blocks mult_unity, hidden from pex
     - Every row has a strap of Metal3 to Metal5 for each emitter and base net, reached through wide stubs
       and via arrays, and each net's straps meet on a TopMetal1 spine of their own, fed once at the array's
       centre from the net's trunk, so that no other block's current flows through the quad's wiring. At wcs
       each device sees at most 0.103 ohm of emitter and 0.140 ohm of base wiring (doc/quad_wiring.rst).
     - mult_wired (benches/mult_wired.sp, the quad of benches/lib/tlmult_wired.spice with the resistances of
       doc/quad_wiring.rst at typical at tt and at wcs at ss_cold and ff_hot, with the 1 mW point):
       err_max_pct = 0.219% (0.381% ss_cold, 0.121% ff_hot), err_1mw_pct = -0.153% (-0.266% ss_cold,
       -0.095% ff_hot). mult on the extracted core (``signoff run signoff/core.toml``): 0.207% (0.348%
       ss_cold, 0.106% ff_hot). The hand calculation puts the wiring's share of the product at 0.011% at most
       (wcs, I3 = 4.7 uA). ngspice on a copy of the mult_wired deck at tt printed err_max_pct = 0.201% with
       every wire at 1 mohm, so the deck's wiring adds 0.017% there (its rows lump the shared strap, which
       overstates), and 2.906% with 20 ohm in each Q1 and Q4 row instead, as the failing case above. Pending row quad-wire-resistance.

Constant-temperature mode
-------------------------

The constant-temperature mode was reviewed by hand calculation against its own rows before it was designed.
The figures below come from the whole run that the README's results name (extracted core, the other blocks
from their schematics), except where a block bench is named.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering bench or run, figure
   * - T1
     - The gain from power to error runs from 23.9 V/W (100 ohm, full flow) to 151 V/W (2 kohm, zero flow), 6.3
       to 1. An integrator alone set for 60 deg at the top settles the 100 ohm film in 3.6 ms to 4.3 ms.
     - breaks ct_settle, ct_mode, ct_start
     - A series resistor at cct puts the zero at the film's slowest tau: 68 pF and 1.47 Mohm, for at least
       7 krad/s at the lowest gain at ff_hot. The loop's proportional gain then needs the bridge balanced
       with C_set = C_heat / 100 across R_SET (design_failures.rst, limit cycle at 150 kHz).
     - ct_loop: 12.3 krad/s and 108.1 deg at the lowest gain, 59.3 krad/s and 84.1 deg at the highest (tt);
       9.4 krad/s and 107.6 deg, 49.8 krad/s and 85.2 deg (ff_hot); 15.4 and 69.0 krad/s (ss_cold). ct_step:
       0.59 ms, 0.53 ms, 0.67 ms. ct_start: 0.27 ms, 0.26 ms, 0.26 ms. ct_mode: 0.16 ms, 0.17 ms, 0.10 ms.
   * - T2
     - Right after a supply ramp the CP driver peaks at several mW for a few us, so a row of "power never above
       1.05 mW" at CT start-up would fail however the CT loop is built.
     - breaks ct_start as first written
     - ct_start bounds the film's overheat (at most 21 K against 20 K set) and prints the peak power.
     - ct_start: peak overheat 20.25 K (tt), 20.65 K (ss_cold, after the anti-windup clamp was lowered from
       21.03 K), 20.13 K (ff_hot); peak power 1.79 mW, 1.61 mW, 1.68 mW.
   * - T3
     - A copy cut from the 200/0.5 Wilson units is 10 um2 (1.3% to 2.3% sigma), and an integrator of 60 dB
       needs 0.8 mV at its input at V(cct) = 0.8 V.
     - risks ct_rh_err; no row caught the part-to-part error
     - Systematic lines sum to 0.5%: ctamp offset at most 0.3 mV (0.26 mV worst, ff_hot, at V(cct) = 1 V),
       copy exact (one finger of the heater device), DC gain at least 72 dB. The copy's sigma has the row
       ct_rh_sigma. A 100 um2 series copy met it but broke the systematic line by up to 3.9%, so the copy is
       one finger behind source resistors of 620 ohm per heater unit, which divide its mismatch by three.
     - ct_hold: rh_err_pct 0.0056%, 0.0031%, 0.0248% (tt, ss_cold, ff_hot); gain_db 93.1 dB, 99.3 dB,
       74.1 dB, where the anti-windup clamp's leakage at 105 C sets the output conductance; ct_rh_sigma 0.80%
       over 30 samples at tt (wilson_copy on the schematic: 0.742%, and 2.33% without the source resistors).
   * - T4
     - A 1.0 V clamp made from ibias and an rppd spreads by about 9% over the corners, beyond the 3% of
       ct_limit.
     - breaks ct_limit
     - The ceiling is V(vctrl) on the trimmed 1 mW/V scale: ctsel takes the lower of V(cct) and V(vctrl).
     - ct_hold with R_SET open: limit_err_pct 0.06%, 0.14%, 0.11% (tt, ss_cold, ff_hot).
   * - T5
     - The CT transients run for milliseconds, 100,000 points or more at the CP benches' 20 ns.
     - a check that cannot finish fails
     - 0.5 us steps once the CP loop is quiet, with 40 ns breakpoints over 40 us after a ramp or a change of
       mode.
     - The CPU time of each CT bench in the whole run, README.

Sign-off cost
-------------

The stepped benches were reviewed against the findings on the sign-off's cost. Each stepped transient starts
from the transient operating point that the separate starts used, moves its sources by 1 us ramps and reads
each point 40 us after its change, and again at half the step.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering bench or run, figure
   * - C1
     - A stepped transient or a sweep reads an unsettled or wrong point with no error. The trim deck's dc
       sweep read 1.417% on a mismatch sample against 0.967% from each code's own start, while a tenth of
       trim_step's margin is 2e-5 to 4e-5 of power.
     - false figures on rows near their limit
     - The trim deck holds each code for a step of a stepped transient and reads its end. The power, match
       and model benches step their points the same way, and every stepped figure was compared with separate
       starts. make opcheck doubles every start and every step.
     - ``make trim_mc`` (9 samples at tt): every code within 1.3e-5% of its own operating point, step_max_pct
       0.955% to 0.962% (doc/records/trim_mc.txt). doc/records/match_stepped.txt: nominal and two samples at
       each corner, every trim code equal and every figure within 0.0001 pp. The model benches' figures
       moved by at most 0.0004 with their steps doubled. ``make opcheck`` at 1471770
       (doc/records/opcheck.txt): every stepped figure settled, and six loop margins of tlmult_loops and
       wilson_loop did not (signoff/pending, loop-start-settling).
   * - C4
     - Merging model and model_grid into one bench makes the V-to-I fault rerun the grid's work, and a card
       fitted once over temperature and supply no longer takes its parameters at the corner judged.
     - raises the cost it should cut; changes model_agree's meaning
     - model stays the short bench that the fault reruns, fitted at its own corner. Both benches take their
       block points by stepped transients, one per temperature.
     - model: 1687 to 446 CPU-s over the three corners, model_grid: 3737 to 650 CPU-s (signoff sim on this
       machine, extracted core). model_agree at the three corners: README, Results. The V-to-I fault still
       fails model_50uw (9.67%, 8.02%, 11.5% against 5%).
   * - C5
     - The ratio to core.toml does not carry between machines, so an absolute budget cannot hold on a slower
       2-core machine.
     - a CI that cannot land on a slow 2-core machine
     - make test's CPU time is held to at most 12 times that of signoff/core.toml in the same run.
     - .ci/run prints the ratio; the README quotes it with its run, and signoff/pending says by how much it
       misses.

Drawn blocks and macro
----------------------

Every block is drawn and signed off extracted in a configuration of its own, and layout/top.tcl assembles them
into the macro that signoff/top.toml holds to drc and lvs. The findings on the drawn blocks were reviewed
against those configurations and the wired Wilson deck. The whole driver's benches still simulate only the core
extracted (signoff/pending, system-extracted-blocks).

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering bench or run, figure
   * - C1
     - Starts and steps that settled on one netlist may not settle on the next, and the extracted blocks are
       the next netlist.
     - false figures on rows near their limit
     - make opcheck runs again once the system benches simulate the extracted blocks.
     - Open: make opcheck was not run on the extracted blocks (signoff/pending, opcheck-extracted). Its last
       record is on the extracted core at 1471770 (doc/records/opcheck.txt).
   * - C2
     - The Wilson mirror sets its 1:10 gain and the 1:100 copy through nets s and g, which carry up to 4 mA,
       and extraction takes capacitance only.
     - risks power_1mw at 100 ohm and ct_rh_err
     - Kelvin taps of s for the input unit, every output unit and the copy chain, an s bus of Metal2 to
       TopMetal1 fed on TopMetal2, and the limit's sources on TopMetal1 plates. doc/wilson_wiring.py works out
       the taps, bus and chain with wcs sheets at 105 C and writes the wired mirror.
     - wilson_wired_gain 0.029%, 0.048% and 0.042% and wilson_wired_copy 0.020%, 0.042% and 0.045% at tt,
       ss_cold and ff_hot, against 0.4% and 0.3% (.ci/run of 376d5be, schematic mirror with its drawn wiring);
       the wiring's own share is at most -0.053% of gain and +0.045% of the copy. wilson_gain on the extracted mirror alone: 0.047%, 0.035% and 0.073% (signoff/wilson.toml).
       ct_hold with the drawn Wilson mirror extracted is not run (system-extracted-blocks).
   * - C3
     - Once vtoi and ctamp are drawn, faults that edit only their schematics no longer change what the
       extracted benches read.
     - a fault that can no longer be caught
     - tests/faults/vtoi_pair_missized.patch and tests/faults/ctamp_inputs_swapped.patch make the same slip in
       layout/vtoi.tcl and layout/ctamp.tcl, and both build with make layout. lvs of each block still
       matches with its patch applied (signoff run --only lvs on a patched copy).
     - The faults check of signoff/saaflowheater.toml in .ci/run: model_50uw and ct_rh_err must fail. The
       Wilson layout fault (tests/faults/wilson_copy_drain_on_out.patch) must fail lvs in signoff/wilson.toml.
       In the run of ce2c3c3 the crossed ctamp inputs were not counted as caught, because ct_hold at ff_hot
       ended on ctamp's gain and gave no value (doc/design_failures.rst); with ct_hold split, the .ci/run of
       dfb7939 caught all three faults of the whole driver and the Wilson layout fault.
   * - C6
     - Start-up into 100 ohm at ss_cold with every block extracted.
     - fails startup
     - None yet; the extracted ctamp couples cct to vbp and vbn.
     - Open: 20.9 us against 20 us, whole extracted macro (signoff/pending, startup-extracted-ctamp).
   * - C7
     - N+ active of the wide and tall nmos in core, ctamp, ctsel and vtoi lies partly more than 20 um from a
       substrate tie (rule LU.b), which the kit's deck does not flag because each shape also reaches a tie.
     - latch-up
     - A row of substrate tie above the gates of every such nmos, and below a wide and tall one, joined to its
       left tap on Metal1 (layout/common.tcl, layout/pcells.py).
     - layout/latchup.py, run by make signoff on every drawn block and the macro: no part of N+ active out of
       20 um of a tie (make layout, then layout/latchup.py, on the tree that added the rows; the same step runs in
       every make signoff). tests/test_latchup.py checks it on a shape that reaches a tie at one end only.
       With the rows drawn, tlmult_loops reads tlmult_pm_i1 at ss_cold, I1 = 1 uA, as 47.9 deg against 59.3
       deg before; that reading follows the transient start rather than the layout, and stays open
       (signoff/pending, saaflowheater:spec:tlmult_pm_i1).
