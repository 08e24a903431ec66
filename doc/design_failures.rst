Design failures
===============

Each entry names the failure as it was seen in simulation, its cause and the fix.

V-to-I converter
----------------

Five-transistor OTA could not drive the follower
   A PMOS-input five-transistor OTA tops out near V(f) + |V_tp|, while the NMOS pass gate needs
   V(f) + V_GS with body effect, 2.13 V at 1 V of control at ss_cold against about 1.75 V available.
   The OTA is now a folded cascode.

Pass-device leakage copied into I1
   The pass NMOS leaks to the substrate (GIDL) once its drain-to-gate voltage passes about 2 V, 13 nA at
   tt and up to 0.5 uA at ff_hot. The mirror copied it into I1, an error of 1.2% at 5 uA at ff_hot. An
   NMOS cascode now holds the pass drain at 1.2 V to 1.6 V.

Offset of -0.26 mV at ff_hot
   The fold sinks and the PMOS loads sat only 30 mV to 40 mV into saturation at 105 C, so the fold
   voltages unbalanced the sinks. The sinks' W/L was doubled and the bias resistors raised from 40 kohm
   to 64 kohm and from 60 kohm to 75 kohm. Shrinking the NMOS cascodes instead pushed the sinks into
   triode (-2.8 mV) and was reverted.

Phase margin of 38 degrees with 1 pF of compensation
   The pole of the load mirror, whose gates are large, sits at a few MHz. The compensation is now
   6.3 pF, which puts the unity-gain frequency near 1 MHz.

Wilson mirror
-------------

Current clamp too close to 4.7 mA
   At a 450:1 limiter ratio the clamp gave 4.55 mA at tt and 4.66 mA at ff_hot, because the bias
   copies run about 6% high and the limiter sees channel-length modulation. The ratio is now 400:1,
   which clamps at 3.93 mA to 4.14 mA.

Current conveyor
----------------

X loop unstable at high current
   The first cut (10 pF Miller, 2 uA tail, 10u/2u gain device) had a negative margin at 141 uA and
   180 uA. The gain stage's gm against the 5 pF gate of the X and Z devices put the second pole near
   3 MHz, while the loop gain through the pass device and R_REF reached about 9. The gain device is now
   wide and short (100u/1u, near weak inversion), the tail 1 uA and the Miller capacitor 40 pF.

Nulling resistor is sensitive
   Between 0.8 kohm and 2.5 kohm (below 1/gm of the gain device), or at 10 kohm and above, the margin
   of twice the loop gain fell to between -60 and +17 degrees. 5 kohm was chosen from a sweep, so the
   rppd spread near this value matters.

X loop below 50 degrees at the crossings
   With ss MOS and npn against bcs rppd and MIM at -40 C and 3.0 V, xloop read 42.1 deg at 2 kohm and 1 mW, and
   with everything ff at -40 C and 3.6 V 41.3 deg. The crossover follows the weak-inversion pair's gm, which
   rises as 1/T, up to 1.7 MHz, where the X follower and the Z path (quad, Wilson, 20 pF heater pad) lag. A
   sweep of the nulling resistor did not restore the margin. 3 pF from x into the pair load's input o1 adds a
   zero at gm1/C that tracks the pair, so the lead moves up with the crossover when cold: 58.1 deg at the worst
   crossing (ss_bcs, 2 kohm, make crossings, schematic core).

Heater at the rail after the load step
   After the step from 200 ohm to 2 kohm the heater current stays at 2.24 mA until the CCII gate moves, so the
   heater sits near the supply at up to 5.5 mW. In a weak-inversion pair the slew rate is the crossover times 2
   n U_T, so the 1 uA tail slews the 40 pF Miller capacitor at 25 mV/us, and the feed-forward capacitor above,
   which lowered the crossover, stretched the time above 2 mW from 3.05 us to 4.12 us at tt (schematic). A slew
   booster was tried: an offset pair of its own (1:8, 2 uA tail) compared hsense with x and, through a current
   comparator, switched a 10 uA sink onto the pair load's input o1 once hsense led by about 0.2 V. With the
   extracted core it cut the time above 2 mW from 4.06 us to 1.26 us at tt and 1.21 us at ff_hot and the
   settling from 6.57 us to 4.69 us at tt, left the power table at tt unchanged to the last digit, and carried
   at most 13 pA into o1 near balance (signoff sim, one bench at a time). But the trim bench then lost 7 of its
   33 operating points at ss_cold and 1 at ff_hot to a timestep too small in the quad's npn units, and xloop at
   ff_wcs, 100 ohm, 50 uW read -18.4 deg (with 1 Tohm shunts; 340.7 deg, wrapped, without) against 78.1 deg
   without the booster, although the booster's switch node sat at 0.2 uV there; a 70 us transient of the same
   netlist at that corner, with a 10% step of vctrl at 40 us, settled to 1.2 nV of ripple, so the reading may
   come from the probe, but that was not resolved. The booster was taken out again.

   A second attempt leaves the CCII alone and folds back the Wilson's current limit with the heater
   voltage, so that a film which steps to 2 kohm cannot draw the old current at the rail. An NMOS whose gate
   is heat and whose source sits on 102 kohm of rppd feeds its current, through a PMOS mirror, into the limit
   replica. The limit then falls from 3.96 mA below 0.45 V to 1.56 mA at 1.45 V (tt) and to zero near 2 V.
   Alone it cut the time above 2 mW to 0.39 us, 0.67 us and 0.32 us at tt, ss_cold and ff_hot, but the
   peak stayed at 3.9 mW to 5.4 mW, because the replica gate (400 limit devices) moved too slowly for the
   pad's rise. A capacitor from heat to the replica gate carries the rise straight onto it. With 4 pF the
   heater never passed 2 mW after the load step (peak 1.69, 1.86 and 1.89 mW), but xloop at the ff_wcs
   crossing, 2 kohm, 50 uW read -5.7 deg with its unity gain moved from 506 kHz to 365 kHz, while 0 pF and
   2 pF both read 75 deg there. With 2 pF every crossing held (at least 57.4 deg at 1 mW and 64.7 deg at
   50 uW, ss_bcs, 2 kohm, signoff sim of signoff/crossings.toml), and 2 pF is kept: the time above 2 mW is 0.066, 0.031 and 0.168 us at tt,
   ss_cold and ff_hot (peak 2.48, 2.14 and 2.82 mW), and settling at ff_hot rose from 7.6 us to 9.2 us. The
   power table, xloop at the three corners, the Wilson loop, the shorted heater and idd_extra moved by
   less than a tenth of their margins with 4 pF (signoff sim, schematic core and blocks). The foldback also
   holds an open film near 1.9 V instead of the supply. wilson_gain now judges its sweep only within 1.2 mW,
   because 3.3 mA at 1.45 V lies beyond the new limit and beyond every heater's operating point.

Follower sources as copies of the bias unit
   Their current mismatch, divided by the follower's gm/I, lands directly in the X error (0.3 mV to
   0.4 mV). They are now a local long-channel mirror (60u/8u) fed 2.5 uA from vbp.

Translinear quad
----------------

i1 servo unstable at 120 uA
   The i1 loop had -45 degrees of margin at 55 MHz, because the gm of Q1 reaches 4.6 mS while the two
   followers' poles sit at tens of MHz. A 1 pF capacitor from i1 to the common base b carries the signal
   past both followers and gives 84 degrees.

i3 servo at 3 uA
   With 1.35 pF at i3 the loop had 16.5 degrees, because the emitter pole of Q3 at low current lands near
   the crossover. 5.4 pF at i3 and 3 pF at i2 give 71 degrees or more.

i1 too high with one follower
   With an NMOS follower alone from i1 to b, i1 sat near 2.5 V at ss_cold, above vdd - 0.7 V. A PMOS
   source follower with its well at b follows the NMOS one and brings i1 near the voltage of b.

Q1 and Q4 close to saturation
   The first cascode bias left 0.25 V (Q1) and 0.32 V (Q4) of V_CE. The Q1 cascode now runs at the current
   density of the Q4 cascode, and their common bias diode is 2.5 um long.

Q3 cascode out of saturation at 50 uW when hot
   tlmult_op at ff_hot, 50 uW into 100 ohm (I3 = 7.1 uA) found the Q3 collector cascode 89 mV out of saturation,
   because V(i3) falls with I3 while the vch3 diode held the cascode gate up. The vch3 diode is now 1.5u/6u
   instead of 1u/6u, which lowers Q3's V_CE by about 0.13 V and leaves the cascode 50 mV of margin there (make
   loops, schematic).

Block operating point with 256 self-heating npn13G2
   The operating point of tlmult alone stopped with "temperature limiting function received NaN". A
   shunt of 1 Tohm on every node (rshunt) makes it converge at tt and ss_cold, and the whole-driver
   benches reach every corner from the operating point at 27 C and 3.3 V. The block benches of tlmult
   alone still fail to converge at some ff_hot points.

Core layout
-----------

Metal4 below its minimum area
   The first drawn core failed rule M4.d eight times, at the via3 and via4 stacks that bring the MIM plates
   down to the metal3 tracks, whose only Metal4 was the 0.3 um via itself. Each stack now carries a 0.4 um
   square of Metal4.

Bias block refused in the core's own configuration
   The mult row of the core alone failed with "bias has no layout yet" while the bias block was listed as a
   schematic-only cell, because a configuration of kind analog takes no undrawn cell in a row's bench. The
   core's row now runs benches/core_mult.sp, which biases vbn and vbp from a stand-in of kit devices.

Cancellation fault went stale
   The fault that leaves the Q3 servo sink off node c patched only the schematic, which the benches stop
   simulating once the core's layout is listed, so mult_unity would no longer move. The patch now makes the
   same slip in layout/core.tcl, so lvs still matches and the row fails on the extracted core (41014% at tt).

A whole-unit swap is invisible to lvs
   Q1 and Q4 units are identical cells, so moving one unit of each together with all three straps leaves the
   extracted netlist unchanged. The planted layout fault exchanges only their collector straps, which lvs
   reports as two npn13G2 that belong to no device.

Quad emitters on narrow tracks
   Each array row returned its emitters on a 0.4 um Metal3 track about 200 um long, and a 0.4 um Metal4 trunk
   joined the rows. A Q4 row's 40 uA at I_out = 316 uA lifted its emitters by 0.53 mV to 1.18 mV, about
   23.5 ohm, against 0.2 ohm of emitter and base wiring per device. Magic extracts no resistance in the wires
   to an npn13G2, so the extracted core put every quad terminal on its bare net and mult_unity passed. The mult
   bench with 20 ohm in series with each Q1 and Q4 row printed 2.906% against 0.201% without. Every row now
   has a strap of Metal3 to Metal5 for each emitter and base net, reached through wide stubs and via arrays,
   and each net's straps meet on a TopMetal1 spine of their own, fed once at the array's centre. The hand
   calculation is doc/quad_wiring.rst, and the mult_wired row simulates it.

TopMetal2 feed bars too close
   The first feed bars were placed about each spine's own middle, which left two of them 1.5 um apart against
   the 2.0 um of rule TM2.b. They now sit at fixed offsets about the array's centre, 2.5 um apart.

Two layout builds at once
   The clean-clone run of 4829dff ended SIGNOFF FAIL because the cancellation fault's copy stopped in
   ``layout/pcells.py``, while the ctamp fault's copy made its layout at the same time. The kit's PCell
   library writes each preprocessed module to the temporary folder under a fixed name
   (``/tmp/bondpad_code_pre.py``) and deletes it after the import, so one build deleted the other's file.
   Four runs of ``pcells.py`` at once failed twice in four. The script now gives the library a temporary
   folder of its own; six runs at once then all passed.

Block layouts
-------------

Wilson copy short of its ratio
   The first drawn Wilson mirror's 1:100 copy ran 1.1% short of its ratio, because the copy's source chain
   and the units' taps shared via stacks that carried the heater current. Each unit and the copy chain now
   reach the s bus through a via1 array of their own, the bus is Metal2 to TopMetal1 fed on TopMetal2 over
   the input unit's and the copy's taps, and the chain starts at the feed. doc/wilson_wiring.py works out
   what is left, and the wilson_wired row simulates it.

Current limit lowered by its own source wiring
   With the limit's 400 fingers fed through about 10 ohm of source wiring, the shorted-heater limit fell
   from 3.997 mA to 3.636 mA, 9% down. The four limit devices now take their sources on TopMetal1 plates
   fed from a 6 um vdd trunk.

Latch-up ties too far apart
   The first drawn Wilson mirror, R_REF and V-to-I converter failed rule LU.a, which bounds the distance from
   any active area to its well or substrate tie. The Wilson mirror now has ntap strips along its PMOS bands,
   and the resistor and device rows of rtrim and vtoi have a tie every 8 um.

N+ active out of reach of its one substrate tap
   Rule LU.b bounds the space from any part of N+ active to a substrate tie at 20 um, but the kit's deck flags
   a shape only when all of it is out of reach, so drc passed while the far ends of wide nmos (the 400u/0.5u
   cascode, the 80u/40u and 160u/20u sinks) and the tops of 25 um fingers lay beyond 20 um of the one ptap at
   each device's left: 9 parts in core, 12 in ctamp, 1 in ctsel and 5 in vtoi. mos in layout/common.tcl now
   runs a row of substrate tie above the gates of every nmos wider than 14 um or with fingers over 16 um, and
   below one that is both, and layout/latchup.py checks each part in make signoff.

R1 on narrow wiring
   R1 is only two rppd units, so its first wiring on narrow metal added about 130 ohm, 1.3% of 10 kohm,
   which R_REF's wider nets did not share. Its heads now reach wide tracks, for 21.8 ohm.

Extracted blocks slow the whole driver
   R_REF drawn from 478 rppd units extracts to about 500 nets and 4,300 coupling capacitors, and ngspice's
   default sparse solver ran its own bench about 20 times slower than on the schematic. rtrim.toml and
   vtoi.toml therefore set the klu option. In the whole driver the same option did harm: with only the core
   extracted, the power bench at tt was still in its trim step after 8 minutes with klu, and took 154 CPU-s in
   all without it. Without klu, the bench took 358 CPU-s with the core, Wilson mirror, V-to-I converter, bias
   and CCII output stage extracted; with R_REF extracted as well it needed klu and took 271 CPU-s. With ctsel
   extracted it had not finished after its 20 minutes, and a 60 us transient of the whole driver had not left
   its transient operating point after 12 minutes, against 280 CPU-s with ctsel's schematic, while ctsel alone
   settles at once. The extracted ctamp runs its own bench 3.5 to 6.4 times slower than its schematic. These
   runs were single power benches at tt (signoff sim, run folders under the scratch area) on a machine shared
   with other runs, so their CPU times are high by a similar factor. signoff/saaflowheater.toml keeps the core
   alone extracted and no klu, because the other blocks would at least double the CPU time of make test, which
   already misses its bound. signoff/pending (system-extracted-blocks) keeps the item open.

Selector's Miller capacitor over MIM.g
   The first drawn selector failed rule MIM.g, which allows at most 5625 um2 for one MIM device, at its
   82 um by 82 um Miller capacitor (6724 um2). The schematic and the layout now carry two 58 um by 58 um
   halves in parallel (6728 um2).

Included bench title read as a device
   The selector's own configuration first ended in a spec error, "nothing but Control is on the node
   voltage, so it loads nothing". Its deck includes benches/blocks/ctsel.sp, whose title line was then read
   as a device line. That title is now a comment, as in vtoi_err.sp.

CCII Miller capacitors over MIM.g
   The first drawn CCII output stage failed rule MIM.g four times, because each 10 pF plate of 81.5 um by
   81.5 um is 6642 um2 against the kit's 5625 um2 for one MIM device. The Miller capacitance is now six
   plates of 66.535 um (6.65 pF each, 39.9 pF in all), and the schematic matches.

CCII pass wiring on narrow tracks
   The first cut ran px and pz on 0.4 um tracks out to trunks at the left and back up into the cascode
   band, about 80 ohm at wcs and 105 C in series with the pass devices' drains. Each 0.1 ohm of difference
   between the X and Z source paths moves the Z/X ratio by about 0.017% at 180 uA. The cascode sources now
   drop onto wide tracks directly below them, and the pass units' sources are stacked to TopMetal1 plates
   fed from the vdd trunk, so the ratio moves by 0.008% at wcs and 105 C (doc/ccii_wiring.py).

ctamp inputs on long tracks
   The first drawn ctamp put inp and inn on 156 fF of wiring and rset on 83 fF, because the input switches sat
   in another band and every track ran to its band's right end. The pair's own 0.16 pF at rset had already held
   the 2 kohm film in a limit cycle. The switches now sit beside the pair and each track ends at its net's last
   stub, which gives inp and inn 61 fF and rset 46 fF.

Extracted ctamp bench voided by device probes
   ctamp's own configuration first ended in a spec error, "no such device or model name n.xdut.xn_floor",
   because the block bench's leakage figures probe devices by their schematic names and Magic names them X0 to
   X93. The row's deck (benches/ctamp_gain_alone.sp) holds only the gain part of the block bench.

Selector start crawled on its tail's substrate capacitance
   With the drawn selector extracted, the whole driver's transient operating point at typical (30 us from a
   10 us supply ramp) had not finished after 200 s, against 108 s with the selector's schematic, and the power
   bench did not finish in its 20 minutes. Bisecting the extracted coupling capacitors left two, tail to vdd
   (22.3 fF) and tail to vss (14.9 fF). The same 37 fF placed from tail to vdd alone ran in 100 s, so the
   capacitance from the pair's common source to the substrate was the cause, only under ngspice's transient
   start (a plain transient up a supply ramp did not crawl). The pair band and its channel now lie in one
   n-well at vdd, and a net of one band keeps a short track without a trunk. tail then extracts 32.1 fF to vdd
   and 4.2 fF to vss, the start takes 113 s, and a 60 us transient of the driver with the selector extracted
   took 243 s against 195 s with its schematic. Only typical was tried, and how much substrate capacitance the
   start tolerates is not known (about 3 fF ran, 15 fF crawled).

Whole driver
------------

Quad servos oscillated rail to rail
   After a 10 us supply ramp into 1 kohm, i1 swung from 0 V to 3.3 V and node c from 0 V to 0.8 V, and the
   film power ran between 0 mW and 9 mW. The servo inputs carried 1.5 pF to 2.4 pF, which put the
   crossover of each servo, set by the sink's gm at 100 uA, near its follower's pole. About 10 pF on each
   of i1, i2 and i3 made the driver settle to 1.001 mW by 13.5 us. The servos now carry 2.4 pF at i1 with
   1 pF fed forward from i1 to the common base, 3 pF at i2 and 5.4 pF at i3, set from their own loop
   benches (tlmult_loops), and the whole driver settles at every corner with them (startup, loadstep).

Quad output and Wilson oscillated at 100 ohm
   With 3.16 mA into 100 ohm the heater current swung between 0.4 mA and 6 mA at about 1 MHz, although
   the Wilson alone, fed from an ideal sink, was stable and the CCII gate stayed still. 5.4 pF
   (cap_cmim 60 um x 60 um) on the Wilson input settled the driver at 1.0005 mW.

Closed loop had no operating point by Newton
   gmin stepping and source stepping failed on the whole driver, and ngspice's default transient
   operating point ran for over 15 minutes. Operating points now come from the last one by Newton, or
   else from a 30 us transient with a 10 us supply ramp (optran), with finer steps tried in turn.

Transient operating point failed at the extreme corners
   At ss_cold and ff_hot the transient operating point once stopped on a timestep too small in an npn13G2 of
   Q1, which starts from zero current. The decks then stepped through 27 C and half way to the corner, in the
   belief that Newton would continue from each point. It did not: optran with Newton skipped makes every op a
   fresh transient from the supply ramp, and each later op passed at the corners by itself. A single op at the
   corner gives the same mult figures to five digits at ss_cold and ff_hot, so benches/lib/corner_start.spice
   now runs one, and make opcheck shows that doubling its ramp and settling time moves no figure by a tenth
   of its margin.

Transient operating point did not finish on the extracted core at ff_cold
   The X loop bench at ff, -40 C and 3.6 V into 100 ohm sat in ngspice's transient operating point for over 25
   minutes with the extracted core and the 1 Tohm shunts, as it had without them, and for over 3 minutes with
   the step at 20 ns or 100 ns, the ramp at 20 us or gmin at 1e-15, where the runs that passed took under 2
   minutes. With Newton tried first or without the ramp, the supply current came out as nan. The same deck as a
   plain 40 us transient from a 10 us supply ramp settled in 27 s to 0.3178 V on the heater (1.01 mW), with less
   than 2 nV of ripple over its last 10 us, so the extracted driver settles there. Taking the extracted coupling
   capacitors out group by group left the stall with the six between the quad's collectors (148 fF from Q1's to
   Q2's and 145 fF from Q3's to Q4's), and every other group passed. At ss_bcs, 2 kohm, the extracted core had
   also stopped on a singular matrix at the nodes of the dummy units, which the 1 Tohm shunts cured (56.6 deg).
   signoff/crossings.toml simulates the core from its schematic, and signoff/pending lists the extracted core at
   the crossings.

Transient operating point stopped at ss_bcs, 2 kohm
   After the lower Q3 cascode bias, the X loop bench at ss_bcs into 2 kohm failed on the schematic with a
   timestep too small in a Q1 unit, which starts from zero current, in two to four of the seven transient
   operating points of one run; 1 Tohm shunts and gmin at 1e-10 did not help. With trtol=1 in place of ngspice's
   7, which holds the transient to smaller steps, every operating point passed and the loop read 58.1 deg at 1
   mW and 64.6 deg at 50 uW. signoff/crossings.toml sets it.

Verilog-A model
---------------

The model's grid found a second heater current
   The first model_grid run at tt printed power errors of 1e9% at 20 uW and 50 uW into 100 ohm to 500 ohm.
   Each error term of the model is linear in the block currents, and at a start from zero heater voltage
   I3 is near zero, so the quad's ideal output ran to amperes and the term q_iout I_out turned the heater
   current negative. The solver then settled on that second solution. The quad's output is now bounded
   by the Wilson's clamp current over its gain, as the transistors bound it, and the heater current is
   kept between zero and the clamp. The same run then printed 0.41% at 50 uW at worst.

A shorter start for the block benches
   A 15 us transient start (5 us ramp) in place of the 30 us start cut the quad bench by a quarter, but its
   readings moved by up to 20% of a small current at ff_hot and 1.2% at ss_cold. The block benches keep the
   start of the whole-driver benches.

The model drifted from the transistors at low power when hot
   At ff_hot model_grid read 0.275% at 50 uW into 100 ohm and 0.858% at 10 uW, where the transistors read
   0.616% and 1.879%. A deck of the whole driver with ammeters between the blocks showed two causes. The quad
   bench's 30 us start had left the servos moving at I1 = 1 uA and 105 C: it read V(x) - V(hsense) = +0.29 mV
   where 60 us and 120 us starts read -0.194 mV and -0.198 mV and the closed loop -0.190 mV. That point bent
   the X follower's straight line, which then put V(x) 0.17 mV high at low heater voltage (0.53% at 10 uW,
   0.23% at 50 uW). Also, the V-to-I offset grows at low control (V(f) - V(vctrl) is 0.094 mV at 10 mV against
   0.028 mV at 1 V, at 105 C), and a straight line fitted in amperes left I1 0.28% low at 10 mV. The 1 uA
   point of the quad bench now starts from 60 us, and the V-to-I has a log term of the control, fitted to
   the relative error of I1. The model bench at ff_hot then read 0.049 pp from the transistors at 50 uW
   and 0.009 pp at 10 uW into 100 ohm. Note that a 40 us start read I_out 7% to 30% off at the same
   points, so a start is trusted only where a longer one agrees.

A title line read as an error
   The first model bench with the 50 uW and 10 uW rows printed its table under a line that began with
   "Error at", which signoff took as the command's error message, so every row of the bench read as not
   measured. The line now begins with "Power error at".

Bench infrastructure
--------------------

ngspice answered nothing through a pipe
   ngspice buffers its output into a pipe, so the first command of a session waited for ever. The
   session runs ngspice under stdbuf -oL.

reset took back the settings
   reset reloads the circuit, which takes back every alter and the optran setting, so a trim code set
   before it was lost. The heater is now a bench source on a control node, so no bench resets the
   circuit.

Block benches probed schematic nets on the extracted core
   Once the core's layout was listed, make blocks ran the shorted-heater bench on the extracted core, where the
   quad's inner nets that it probes (v(xdut.xopen.xcore.xmult.q1c) and the like) do not exist under those names,
   and every figure failed. make blocks now passes --schematic, as its records always said.

The transient operating point read the supply ramp
   With the supply written as a ramp from 0 V, the transient operating point read the ramp's value at
   time zero and the trim measurement failed. The supply PWL is held flat for operating points and
   ramped only for the start-up transient.

Benches
-------

A wrapped phase read as a margin
   With the slew booster in, xloop printed a 50 uW margin of 340.7 deg at ff_wcs, 100 ohm, which the 50 deg row
   would have passed: the phase from cph had run past +180 deg at unity gain, and the margin was -19.3 deg.
   Every loop bench (xloop, vtoi_loop, tlmult_loops, wilson_loop, ccii_loop and vtoi_block_loop) now takes the
   phase at unity gain into (-360, 0] before adding 180 deg, through margin_deg of benches/lib/loop_margin.spice.
   That showed that the first whole run on the extracted core had passed tlmult_pm_i1 and tlmult_pm_i3 at
   ss_cold only because each
   row takes the lesser of the two ends: at I1 = 1 uA and I3 = 3 uA the i1 and i3 loops had read 237.8 deg and
   213.6 deg, from a loop gain of 14 dB and 6 dB at 10 kHz with unity gain near 100 kHz, where the schematic
   reads 67.8 deg and 79.9 deg with unity gain above 1 MHz (make loops). A 100 us transient of the same
   extracted netlist at ss_cold, with I1 stepped from 1 uA by 5% at 40 us and I3 from 3 uA by 5% at 60 us,
   settled within 1% in 0.25 us with 0.5% overshoot and no ringing, so the ac reading is not the loop's. The
   next note gives its cause.

The loop bench linearized an unsettled start
   Swept from 1 Hz, the i1 loop gain of the extracted core at ss_cold, I1 = 1 uA, stayed flat at 14.8 dB down to
   0.1 mHz, where the schematic read 42.6 dB, although both printed the same node voltages to six digits. A dc
   sweep of the probe source over +-100 uV moved the sense node by a few uV at most in both, so the dc loop
   gain of the extracted core was far above 14.8 dB. In a copy of the netlist without the self-heating of Q4 the
   ac analysis read 44 dB, which the few mK of self-heating at these currents cannot explain. An ac analysis
   from a Newton operating point, started with the transient's node voltages as nodesets, read 58.6 dB, and one
   from a start of 60 us after a 20 us ramp read 41.9 dB: the 30 us start of corner_start had not settled the
   state that the ac analysis linearizes. tlmult_loops now starts each operating point from 60 us after a
   20 us ramp, and make opcheck runs it, and wilson_loop, again with that start doubled.

Closed-form Tian formula
   A closed-form return-ratio formula did not reproduce a test loop of known gain 50. The loop benches
   combine the voltage-injection and current-injection ratios (Middlebrook), which return 50 on that
   loop and 83.3 on a second test loop of known gain.

Vectors across analyses in ngspice
   Vectors made with let belong to the plot of the last analysis and are not found after a new one,
   and meas prints its intermediate results as name = value lines. The loop decks name the first
   plot explicitly ({$first}.vret) and print their figures with echo.

A shorter start landed on another operating point
   With the start transient cut from 30 us after a 10 us ramp to 10 us after a 3 us ramp, the trim bench's
   operating point at code 16, tt, read 1.0975 mW against 1.0010 mW, and ngspice reported no error. A
   15 us start after a 5 us ramp read within 1e-7 of the 30 us start but took as much CPU time, and a
   30 us start with a 100 ns step in place of 50 ns failed to finish. The time goes into the supply ramp,
   not into the settled part, so the starts were left as they were.

A dc sweep through the trim codes moved trim_step
   Each code of a dc sweep converges from the one before, and the 32 codes took 32 s against 920 s of
   transient operating points. The powers sat 1e-5 to 7e-5 away from the transient operating points, and
   solving the same code twice in a row moved it by 1.4e-5 each time, so the dc solution at 1 mW is flat
   to that depth. trim_step read 0.9654% against 0.9601%, more than a tenth of its 0.04% margin, and
   tightening reltol to 1e-6 still read 0.9632%. The trim bench now takes only the codes that set its
   figures (both ends, code 16 and every pair within 0.03% of the largest step) from their own transient
   operating points, and the sweep only picks them.

The transient start failed inside a dc sweep
   The power bench took its ten grid points from one dc sweep of the load (100 ohm to 2 kohm in 100 ohm steps)
   at both control levels, so that only the first point would need a transient start. That first point,
   1 mW into 100 ohm, stopped on a timestep too small in a Q1 unit at tt and at ss_cold under all three
   starts of rig.OPTRANS, although the same point outside a dc sweep starts with the first. The power bench
   takes each grid point from its own operating point again. A point that it asks for twice (code 16 at
   1 mW and 1 kohm, both the first trim reading and the pretrim figure at tt) is now simulated once.

Quad servo margin read from an unsettled start
   After the quad's emitter and base wiring was widened, tlmult_loops on the extracted core read 48.1 deg on
   the i1 servo at ff_hot, I1 = 120 uA, with the unity gain of all three servos halved against tt. The same
   bench with its start doubled to 120 us after a 40 us ramp read 70.8 deg there (63.6 deg at I1 = 1 uA),
   so the ac analysis had again linearized a start that had not settled. tlmult_loops now starts from
   120 us.

The plain start stopped 7.7 us up its supply ramp
   With the substrate-tie rows drawn, ss_cold mismatch sample 1 of the match bench failed all three optran
   starts and then the plain transient up a 10 us supply ramp, on a timestep too small in a quad unit, so
   pretrim_mc lost a run. The plain start now climbs a 30 us ramp: it starts that sample, and the six other
   samples that reach it read the same pretrim errors to four digits as from the 10 us ramp.

The i1 servo margin follows the transient start
   With the substrate-tie rows drawn, tlmult_loops read tlmult_pm_i1 at ss_cold, I1 = 1 uA, as 47.9 deg
   against 59.3 deg before, with the operating points of both layouts equal to a microvolt. Newton, gmin and
   source stepping all fail at that point, so ngspice linearizes the transient's last state: from a 240 us
   start the new layout read 59.1 deg and the old one no margin at all, and a 600 us transient of the point
   is settled to seven digits from 150 us on. So a longer start, as in the note on the unsettled start
   above, does not settle this reading. Not fixed: the row is open (signoff/pending).

Every ac analysis ran its own transient start
   ngspice finds the operating point again before each ac analysis, and with optran set that is a whole
   30 us transient. The X loop bench ran seven such starts for four ac analyses, because corner_start and the
   loop each ran an op that no analysis used. corner_start now only sets the start, the decks that read an
   operating point run op themselves, and xloop runs four starts. Its figures at the ss_hot and ff_wcs
   crossings, 2 kohm, were the same to the last digit (69.2626 and 73.4206 deg; 73.454 and 75.285 deg).

Constant-temperature mode
-------------------------

Series copy ran short of the ratio
   A 1:100 copy built as series strings of 20u/0.5 units reached 100 um2 and 0.62% to 0.88% of sigma, but only
   the last unit of a string sees the diode's drain voltage. The strings ran 0.1% (ff_hot) to 3.9% (ss_cold,
   0.2 mA) short of the ratio, varying with current and corner, against 0.3%. Wider upper units, other bulk
   ties, other cascodes and a long single device (63u/1.58u, +45% to +123%) did no better. The copy is now one
   20 um finger of the heater device, whose units were redrawn as ten 20 um fingers, so that the ratio is
   exact on the schematic (below 1e-5 % at tt, ss_cold and ff_hot, wilson_copy). That finger alone read 2.33%
   of sigma over 30 samples at tt, so every unit of the mirror and the copy now has 620 ohm of rppd in its
   source, ten of them in series for the copy. The copy's sigma at 1.93 mA fell to 0.74%, and its ratio stayed
   within 0.0013% over the sweep at tt. The drop of 0.2 V at 3.16 mA lowers V(iin) at ss_cold from 1.01 V to
   0.70 V and the Q4 cascode margin from 0.45 V to 0.14 V (tlmult_op).

Limit cycle at 150 kHz on the 2 kohm film
   At 2 kohm and zero flow the film power swung from 0.08 mW to 1.06 mW with a period of 6.5 us to 7.3 us,
   whatever the loop capacitor's size. After a 5% power step in constant-power mode V(rset) - V(hsense)
   jumped by +9.7 mV within 0.2 us: the heater node carries the 20 pF pad and V(rset) ran ahead of V(hsense),
   and the loop's proportional gain gm R_z (about 40) turned that difference into a loop of its own. A
   balance capacitor across R_SET of C_heat / 100 (0.2 pF) takes the jump to a fraction of a millivolt, as
   in the bridge of a constant-temperature anemometer. It could only be added because ctamp's input pair was
   cut from 2000 um2 to 160 um2 a side, which took the capacitance at rset from 2.05 pF to 0.25 pF. The loop
   with the zero at the film's 100 us (68 pF, 1.47 Mohm) then settles at both films.

A second analysis landed on the dead state
   In one ngspice session or deck only the first analysis after a load ran the transient start. A second op
   ran Newton, which converged at once to the circuit's dead state (every node at 0 V), and its ac analysis
   read a loop gain of -52 dB at 10 Hz. ct_loop now runs alterparam, reset and optran before each ac
   analysis, and the other constant-temperature benches reload the circuit before each point.

Coarse transient starts stopped in a quad unit
   Starts with 0.5 us or 1 us steps, from a 10 us, 100 us or 300 us ramp, stopped on a timestep too small in
   a Q1 unit at 100 ohm. So did a plain transient from a dead supply at 2 kohm at 0.5 us, and at ff_hot even
   with a breakpoint every 40 ns. The loop bench starts from the constant-power benches' 50 ns steps over
   50 us, with presets that pull the film and the loop capacitor to the balance while the supply rises
   and fade with 3 us after it, so that they add about 20 nS to the thermal node by the end of the start,
   which ends within 0.6 K and 2% of the balance. Presets with a dead band of 0.5 K and 50 mV and a
   square law beyond it, or with a cubic law, or with a 20 us fade over a 300 us start, stopped that start
   or crawled on the 2 kohm film at ff_hot or at tt once the Wilson carried its source resistors, under
   every ramp tried. A film given its full resistance from the first step (by a behavioural source, which
   the start does not ramp) stopped it on the 100 ohm film at tt, so the start ramps R_0 with the supply.
   The transient benches put a breakpoint every 20 ns over the 40 us after a supply ramp or a change of mode,
   with trtol=1, and 0.5 us steps elsewhere.

The mode change with the control stopped ngspice
   Changing mode and stepping V(vctrl) from 1.0 V to 0.5 V in the same microsecond, back to constant power,
   stopped on a timestep too small in a Q1 unit at 0.43 us after the change at 100 ohm. ct_mode now moves the
   control only inside constant-temperature mode, where it is the ceiling, 5 us from each change of mode.
   The simultaneous change is not simulated (signoff/pending).

Selector loop gain read at no drive
   ctsel.sp set ``alter vcct dc = 0.05 ac = 1``, which sets no ac magnitude, so each case drove nothing and the
   margin defaulted to 180 deg. Separate ``alter ... acmag`` lines now drive each case, and pm_deg is printed
   only when every case crosses 0 dB (70.3, 74.0 and 66.1 deg at tt, ss_cold and ff_hot).

Floor set by the crushed output stack
   The first floor follower carried 10 nA, so the floor was only where the output cascodes, crushed near
   0 V, balanced the leftover load current (14 mV to 22 mV). A follower that mirrors 0.1 uA into a 200 kohm
   rppd now sets it at 21 mV to 32 mV over the corners.

ctamp's gain read 9 dB low from a dc sweep
   ct_hold first took ctamp's gain from dc sweeps of the input and of the output about the offset, and read
   84.5 dB at tt where the ctamp_gain bench read 93.3 dB. The output current moves by only 60 pA over the
   0.1 V of the output sweep, and each point of a sweep continues from the one before, which left the output
   conductance 2.7 times too high and the offset at a tenth of its value. ct_hold now takes each reading
   from an operating point of its own and reads 93.1 dB.

Overheat of 21.03 K at start-up at ss_cold
   On the 2 kohm film at ss_cold the film reached 21.027 K against at most 21 K after a supply ramp. While the
   film heated at the ceiling, ctamp ran cct up to the anti-windup clamp, one PMOS gate voltage above
   V(vctrl) (0.60 V to 0.88 V over the corners), and the film went on heating at the ceiling while cct came
   back down. The clamp's gate now sits an NMOS gate voltage below V(vctrl) and about 0.45 V back up, which
   holds cct 0.32 V to 0.57 V above V(vctrl) (clamp deck), and the peak fell to 20.64 K (ct_start, ss_cold)
   and 20.24 K at tt.

The swapped-input fault was not caught at ff_hot
   In the whole run, ct_hold on the copy with ctamp's inputs crossed stopped on a timestep too small 5.8 us
   into its last point (the film shorted at 1 ohm) at ff_hot, and a run that gives no value does not count as
   a row going from pass to fail, so signoff did not count the fault as caught although tt and ss_cold read
   errors of 7.6% to 9.7%. A hold point that stops so now runs again from its start at 20 ns steps with
   trtol=1.

The swapped-input fault was again not caught at ff_hot
   In the whole run of ce2c3c3, ct_hold on the copy with ctamp's inputs crossed read 8.6% to 9.8% off R_SET / N
   at ff_hot, but the bench then ended on ctamp's gain, whose operating point failed on the crossed inputs
   (signoff sim ct_hold at ff_hot on a patched copy, which repeated it). One bench carried the hold points,
   the limits, the gain and the datasheet curve, so a failure in any of them took every figure with it. The
   bench is now four: ct_hold (the hold points), ct_gain, ct_limit (the trim and the limits) and ct_curve
   (the datasheet curve, which no row reads and make ct_curve runs). The fault reruns ct_hold alone.

Sign-off cost
-------------

A transient held at its stop read as an error
   The first stepped transients stopped after their first point. ngspice reports a transient held by
   ``stop when`` through doAnalyses, as "pause requested" or with the stale message of a step that it had
   already retried ("Too many iterations without convergence"), and the session took either as an error. A
   second run stopped at the tenth stop, whose confirmation reads "10: condition met" without the space
   that a one-digit count has. The session now accepts a pause only where ngspice confirms the stop, with
   any count, and still fails on every other error, a timestep too small among them.

A stepped transient from the supply ramp stopped at 7 us
   A stepped power bench that started with a plain transient up a 10 us supply ramp, with steps of up to
   0.5 us, stopped on a timestep too small in a quad unit 7 us into the ramp. The supply ramp needs the
   50 ns steps of the transient operating point. Each stepped transient now starts from that operating
   point and then takes steps of up to 0.5 us, and only the fallback for a sample whose transient operating
   point fails runs the plain ramp, at 50 ns steps all along.

A step of load and control together stopped ngspice
   In the same trial the last step, from 0.2 mW into 5 kohm back to 1 mW into 1 kohm, moved the load and
   the control level within 100 ns and stopped on a timestep too small in a Q1 unit at 442 us. Every change
   is now a 1 us ramp, with which the same step ran through at tt and read +0.0858%, as the point's own
   start does. A step that stops all the same starts that point afresh from its own transient operating
   point, which the bench prints.

The Wilson's block readings sat below its dc solution
   The model's light bench read the Wilson's heater current 15 ppm to 830 ppm below the dc solution that
   gmin stepping finds at tt, and the quad bench's copy 19 ppm to 155 ppm low. A 150 us start read the same,
   so the offset repeated and went unseen. The input sink iw, a plain dc source, came out of the transient
   start low, while as a PWL source the same start lands on the dc solution. The stepped block benches drive
   every stepped source as a PWL and agree with the gmin solution within 0.1 ppm at all 15 light points and
   6 of the 7 quad points. This moved the model's w_iout and w_vout, and its figures by up to 0.05 pp.

meas kept seven digits
   The first stepped block benches read V(hsense), which a source forces, 0.44 uV off its set value,
   because meas prints seven digits. The block benches now print the last time point of each step.

A stepped quad point had not settled at 105 C
   At ff_hot the step to 50 uW into 100 ohm (I1 from 100 uA to 5 uA, V_H from 1.41 V to 71 mV) was still
   48 ppm off on I3 and 3.3 uV off on V(x) 40 us after the change, and settled by 60 us. The quad points now
   fall in order (100 uA, 20 uA, 5 uA, 1 uA), and a point below 10 uA of I1 takes two steps.

A shorter start lost the V-to-I loop
   vtoi_loop with a 20 us start after a 10 us ramp found no unity-gain crossing in its first ac analysis at
   tt, and a 15 us start after a 5 us ramp saved 4% of its CPU time. ngspice computes the operating point again
   before every ac analysis of a nonlinear circuit, so the loop decks keep their starts.

Loop margins that move with the start
   make opcheck at 1471770 doubled every start and step. Every figure of the stepped benches (power, match,
   model, trim, ct_hold) and of ct_loop, xloop and vtoi_loop moved by less than a tenth of its margin, but
   six quad and Wilson loop margins did not: tlmult_pm_i3 at tt read 73.3 deg from the 120 us start and
   68.4 deg from the 240 us one, and wilson_pm at ss_cold 88.5 and 84.5 deg. In the record of an earlier
   commit the same doubling moved them by at most 1 deg. Every margin still meets 50 deg with either start.
   tlmult_loops with the start quadrupled read within a tenth of the margin of the committed start at tt and
   ss_cold (for example i3 at tt, 73.8 deg), so the margins scatter with the start length instead of
   converging on it. signoff/pending (loop-start-settling) keeps the case open.

The stepped fallback start was never reached
   In the first 100-sample run of match on stepped transients, samples 33, 41 and 49 at ss_cold were not
   read. Every optran start failed with a timestep too small and NaN, as sample 69 once did, and the paused
   transient's failure was first reported as "did not reach the stop", which the driver did not take as a
   failed start. With ngspice's own error reported first, the plain start up the supply ramp was tried, and
   its transient operating point at 0 V failed in the same way. A plain Newton solution at 0 V and a start
   with optran off failed too (first time point, and 7.8 us into the ramp). The plain start now runs with
   uic, which skips the operating point, and read the three samples at -3.387%, -3.476% and +0.894% in a
   scratch copy. Sample 69 at ss_cold now starts on the first optran start and reads +1.938%, with
   separate starts +1.938%. make mc100 at 2401df4 then read 100 of 100 samples at each corner, the three
   again at -3.387%, -3.476% and +0.894%.

The trim sweep read wrong with mismatch
   The trim deck took most codes from a dc sweep in Gray order, and only both ends, code 16 and the pair of
   the largest step from their own transient operating points. Over 9 mismatch samples at tt, step_max_pct
   read 0.955% to 0.977%, but one sample read 1.417% against at most 1%. With every code from its own
   operating point the same sample read 0.967%, with smooth steps from 0.98% to 0.76%. Its swept powers sat
   up to 0.58% away from the transient ones, in both directions, so the sweep made false steps of 0.27% to
   1.44%. The deck now holds each code for 40 us of one stepped transient in Gray order and reads its end,
   and make trim_mc compares it with every code's own operating point (benches/trim_points.sp): over 9
   samples no code differs by more than 1.3e-5% of the power.

Two ngspice forms that do nothing
   The first stepped trim deck read code 16 back as exactly its start and its settling figure as one rounding
   step. meas keeps seven digits of what it prints, so the deck now measures each code's power against the
   start's and rebuilds it from that, to about 1e-7 of P(16). The same trial found that
   ``alter @v$n[pwl] = ...`` changes nothing and prints no error, while ``alter vbit$bit pwl = wave`` works,
   and that ``$&wave[4]`` is refused, so the read times go into scalars first.

Node voltages as Newton's start did not hold at every corner
   Most of the whole run's CPU goes into transient starts. On a mismatch sample at ss_cold the start took
   about 5,700 Newton iterations, 83 s with 47 s of device loads (ngspice rusage, single run on a loaded
   machine), and the transient with coarser steps (optran at 200 ns or 1 us) stopped on a timestep too small.
   Newton from a full set of node voltages of another sample at the same corner converged in 15 iterations
   (6 s) to the same power, to seven digits. Node voltages written at each corner by a nodeset bench and
   included in every command bench then failed at tt, at the very conditions that wrote them: Newton did not
   converge, the transient from those voltages took 5,357 iterations (294 s), and the power bench's next
   stepped point stopped on a timestep too small in a Q1 unit. The benches keep the transient start, so
   the split of ct_hold, with the limits' trim on the stepped transient, is all that landed of the second
   attempt at the CPU bound.

The Wilson block bench came within minutes of its run limit
   signoff/wilson.toml's gain deck carried four drawn mirrors, three of them only for operating points that no
   row reads, and its 462-point sweep solved all four at every point. Beside the whole driver in the .ci/run of
   5ab6220 the ss_cold run took 1,663 s against the 30 minutes that signoff allows a run. The deck now holds the
   swept mirror alone: signoff run signoff/wilson.toml took 69 s of wall time on a quiet machine, with the same
   wilson_gain figures to five digits (0.0474%, 0.0345% and 0.0726% at tt, ss_cold and ff_hot).
