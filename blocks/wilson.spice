* Heater current mirror, gain 10

.subckt wilson vdd vss iin iins out vbn vbp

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
xp_a na g s s sg13_hv_pmos w=200u l=0.5u ng=4 as=53p ad=38p ps=302.1u pd=201.5u
xp_d iin iin na na sg13_hv_pmos w=200u l=0.5u ng=4 as=53p ad=38p ps=302.1u pd=201.5u

* output diode, ten units
xp_b0 g g s s sg13_hv_pmos w=200u l=0.5u ng=4 as=53p ad=38p ps=302.1u pd=201.5u
xp_b1 g g s s sg13_hv_pmos w=200u l=0.5u ng=4 as=53p ad=38p ps=302.1u pd=201.5u
xp_b2 g g s s sg13_hv_pmos w=200u l=0.5u ng=4 as=53p ad=38p ps=302.1u pd=201.5u
xp_b3 g g s s sg13_hv_pmos w=200u l=0.5u ng=4 as=53p ad=38p ps=302.1u pd=201.5u
xp_b4 g g s s sg13_hv_pmos w=200u l=0.5u ng=4 as=53p ad=38p ps=302.1u pd=201.5u
xp_b5 g g s s sg13_hv_pmos w=200u l=0.5u ng=4 as=53p ad=38p ps=302.1u pd=201.5u
xp_b6 g g s s sg13_hv_pmos w=200u l=0.5u ng=4 as=53p ad=38p ps=302.1u pd=201.5u
xp_b7 g g s s sg13_hv_pmos w=200u l=0.5u ng=4 as=53p ad=38p ps=302.1u pd=201.5u
xp_b8 g g s s sg13_hv_pmos w=200u l=0.5u ng=4 as=53p ad=38p ps=302.1u pd=201.5u
xp_b9 g g s s sg13_hv_pmos w=200u l=0.5u ng=4 as=53p ad=38p ps=302.1u pd=201.5u

* output device, ten units
* Its gates are the port iins, which the top joins to iin. The loop bench breaks the mirror's own loop
* there with a Tian probe.
xp_c0 out iins g g sg13_hv_pmos w=200u l=0.5u ng=4 as=53p ad=38p ps=302.1u pd=201.5u
xp_c1 out iins g g sg13_hv_pmos w=200u l=0.5u ng=4 as=53p ad=38p ps=302.1u pd=201.5u
xp_c2 out iins g g sg13_hv_pmos w=200u l=0.5u ng=4 as=53p ad=38p ps=302.1u pd=201.5u
xp_c3 out iins g g sg13_hv_pmos w=200u l=0.5u ng=4 as=53p ad=38p ps=302.1u pd=201.5u
xp_c4 out iins g g sg13_hv_pmos w=200u l=0.5u ng=4 as=53p ad=38p ps=302.1u pd=201.5u
xp_c5 out iins g g sg13_hv_pmos w=200u l=0.5u ng=4 as=53p ad=38p ps=302.1u pd=201.5u
xp_c6 out iins g g sg13_hv_pmos w=200u l=0.5u ng=4 as=53p ad=38p ps=302.1u pd=201.5u
xp_c7 out iins g g sg13_hv_pmos w=200u l=0.5u ng=4 as=53p ad=38p ps=302.1u pd=201.5u
xp_c8 out iins g g sg13_hv_pmos w=200u l=0.5u ng=4 as=53p ad=38p ps=302.1u pd=201.5u
xp_c9 out iins g g sg13_hv_pmos w=200u l=0.5u ng=4 as=53p ad=38p ps=302.1u pd=201.5u

* input compensation
* 5.4 pF on iin. Without it the quad output and this mirror oscillated at about 1 MHz in the whole
* driver with 3.16 mA into 100 ohm, although the mirror alone driven from an ideal sink was stable.
xcin iin vss cap_cmim w=60u l=60u

* wire estimate
cw_iin iin vss 20f
cw_out out vss 30f
cw_g g vss 30f
cw_na na vss 10f
cw_s s vss 30f
cw_vl vl vss 20f
cw_fd fd vss 10f
cw_fs fs vss 10f
cw_vbn vbn vss 10f
cw_vbp vbp vss 5f
.ends wilson
