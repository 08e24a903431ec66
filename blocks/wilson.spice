* Heater current mirror, gain 10

.subckt wilson vdd vss iin iins out vbn vbp rset

* current limit replica, 10 uA
xn_lim_ref vl vbn vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xp_lim_rep vl vl vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* limit foldback
* Above about one threshold on out, xn_fold sources current into vl past the replica, so the limit
* falls as the heater voltage rises. It is off below 0.5 V, where the limit must pass 3.16 mA.
xn_fold fd out fs vss sg13_hv_nmos w=20u l=2u ng=2 as=5.1p ad=3.4p ps=30.2u pd=20.68u
xr_fold fs vss vss rppd w=0.5u l=200u b=0 $ 102 kohm, about 2.8 mA/V of limit
xp_fold_d fd fd vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp_fold_m vl fd vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc_fold out vl cap_cmim w=36.5u l=36.5u $ 2 pF

* current limit, 400 replicas
* Both mirror halves hang from s, so that the limit holds I(out) near 4.1 mA whatever the
* quad demands at iin, and its drop in normal operation leaves the ratio alone.
xp_lim s vl vdd vdd sg13_hv_pmos w=3200u l=1u ng=400 as=610.4p ad=608p ps=3369u pd=3352u

* input side, one unit each
* Wide 200/0.5 units keep iin near 1.0 V with 3.16 mA out at ss_cold. The diode xp_d gives xp_a the drain voltage of xp_b.
* Every unit is ten 20u fingers, the finger of the 1:100 copy below.
* Each unit has 620 ohm of rppd in its source, 0.2 V at 3.16 mA. It divides the copy's threshold mismatch
* by about three at the copy's 19 uA (1.93 mA into the film), from 2.33% to 0.74% of sigma over 30 samples.
xr_a s sa vss rppd w=4u l=9.5u
xp_a na g sa s sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
xp_d iin iin na na sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u

* output diode, ten units
xr_b0 s sb0 vss rppd w=4u l=9.5u
xp_b0 g g sb0 s sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
xr_b1 s sb1 vss rppd w=4u l=9.5u
xp_b1 g g sb1 s sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
xr_b2 s sb2 vss rppd w=4u l=9.5u
xp_b2 g g sb2 s sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
xr_b3 s sb3 vss rppd w=4u l=9.5u
xp_b3 g g sb3 s sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
xr_b4 s sb4 vss rppd w=4u l=9.5u
xp_b4 g g sb4 s sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
xr_b5 s sb5 vss rppd w=4u l=9.5u
xp_b5 g g sb5 s sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
xr_b6 s sb6 vss rppd w=4u l=9.5u
xp_b6 g g sb6 s sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
xr_b7 s sb7 vss rppd w=4u l=9.5u
xp_b7 g g sb7 s sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
xr_b8 s sb8 vss rppd w=4u l=9.5u
xp_b8 g g sb8 s sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
xr_b9 s sb9 vss rppd w=4u l=9.5u
xp_b9 g g sb9 s sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u

* output device, ten units
* Its gates are the port iins, which the top joins to iin. The loop bench breaks the mirror's own loop
* there with a Tian probe.
xp_c0 out iins g g sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
xp_c1 out iins g g sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
xp_c2 out iins g g sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
xp_c3 out iins g g sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
xp_c4 out iins g g sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
xp_c5 out iins g g sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
xp_c6 out iins g g sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
xp_c7 out iins g g sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
xp_c8 out iins g g sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
xp_c9 out iins g g sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u

* heater current copy, 1:100 into rset
* One finger of xp_b behind ten of its source resistors, so that the ratio is exact whatever the corner.
* Series stacks of 100 um2 matched better but ran 0.1% to 3.9% short of the ratio with current and
* corner, which no calibration of R_SET takes out.
* The copy adds I_H/100 to the supply current, 32 uA at most. It hangs from s, so the limit covers it.
xr_e0 s se1 vss rppd w=4u l=9.5u
xr_e1 se1 se2 vss rppd w=4u l=9.5u
xr_e2 se2 se3 vss rppd w=4u l=9.5u
xr_e3 se3 se4 vss rppd w=4u l=9.5u
xr_e4 se4 se5 vss rppd w=4u l=9.5u
xr_e5 se5 se6 vss rppd w=4u l=9.5u
xr_e6 se6 se7 vss rppd w=4u l=9.5u
xr_e7 se7 se8 vss rppd w=4u l=9.5u
xr_e8 se8 se9 vss rppd w=4u l=9.5u
xr_e9 se9 se vss rppd w=4u l=9.5u
xp_e gc g se s sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* copy cascode, one finger of xp_c
* With rset at the voltage of out, it holds gc at the voltage of g.
xp_f rset iins gc gc sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* input compensation
* 5.4 pF on iin. Without it the quad output and this mirror oscillated at about 1 MHz in the whole
* driver with 3.16 mA into 100 ohm, although the mirror alone driven from an ideal sink was stable.
xcin iin vss cap_cmim w=60u l=60u

.ends wilson
