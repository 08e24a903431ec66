* CCII output stage

.subckt ccii_out vdd vss o1 o2 x z drv gate vbn vbp

* pair load
xm3 o1 o1 vdd vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ strong inversion, low gm/I keeps its offset small
xm4 o2 o1 vdd vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to xm3

* gain stage
xm6 drv o2 vdd vdd sg13_hv_pmos w=100u l=1u ng=5 as=22p ad=22p ps=122.2u pd=122.2u $ near weak inversion at 20 uA, its gm over the gate load sets the second pole
xm7 drv vbn vss vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ two units, 20 uA

* Miller compensation with nulling resistor
* Compensate for twice the X loop gain, because the Z loop closes through the same gate
* with equal DC gain. 40 pF against a 1 uA tail keeps the 2T crossover below 2.5 MHz at 180 uA.
* Six plates of 6.65 pF make the 39.9 pF of four 10 pF ones, because the kit allows at most 5625 um2
* in one MIM device (MIM.g).
xcc1 cm o2 cap_cmim w=66.535u l=66.535u
xcc2 cm o2 cap_cmim w=66.535u l=66.535u
xcc3 cm o2 cap_cmim w=66.535u l=66.535u
xcc4 cm o2 cap_cmim w=66.535u l=66.535u
xcc5 cm o2 cap_cmim w=66.535u l=66.535u
xcc6 cm o2 cap_cmim w=66.535u l=66.535u
xrz drv cm vss rppd w=1u l=19u b=0 $ 5 kohm, about 1.4 times 1/gm of xm6 at 27 C

* feed-forward from x
* The crossover follows the pair's gm, which rises as 1/T in weak inversion, while the lag of the X
* follower and of the Z path (quad, Wilson, 20 pF heater pad) stays put. This capacitor carries x into
* the mirror input past the follower and the pair. Its zero at gm1/C tracks the pair's gm, so the
* lead moves up with the crossover at -40 C.
xcff x o1 cap_cmim w=44.72u l=44.72u $ 3 pF

* cascode bias
xmcn vcas vbn vss vss sg13_hv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ half unit, 5 uA
xmcb vcas vcas vdd vdd sg13_hv_pmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ about 0.6 V above threshold for pass device headroom

* X pass device and Z copy
xmpx px gate vdd vdd sg13_hv_pmos w=240u l=2.8u ng=12 as=48.6p ad=48.6p ps=264.9u pd=264.9u $ 670 um2 for the Z copy match
xmpz pz gate vdd vdd sg13_hv_pmos w=240u l=2.8u ng=12 as=48.6p ad=48.6p ps=264.9u pd=264.9u $ matched to xmpx
xmcx x vcas px px sg13_hv_pmos w=200u l=1u ng=10 as=41p ad=41p ps=224.1u pd=224.1u $ wide, so its V_GS leaves the pass device near 0.3 V at 180 uA
xmcz z vcas pz pz sg13_hv_pmos w=200u l=1u ng=10 as=41p ad=41p ps=224.1u pd=224.1u $ matched to xmcx

.ends ccii_out
