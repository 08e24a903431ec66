* Control voltage selector

.subckt ctsel vdd vss mode vctrl cct vin vbn vbp

* mode inverter
xn_inv cpmode mode vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_inv cpmode mode vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CP path, vctrl straight to vin
* short gates, vin is a gate load only
xn_swcp vctrl cpmode vin vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp_swcp vctrl mode vin vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* CT path, buffer output to vin
xn_swct out mode vin vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp_swct out cpmode vin vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* tail, 2 uA from vbp
xp_tail tail vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair, the lower of cct and vctrl against the output
* The inputs run in deep weak inversion, because an input 0.2 V above the other then still
* moves vin by only n UT exp(-0.2 V / n UT), under 1 mV at 105 C. Any stronger inversion
* selects less sharply. With equal inputs vin sits about n UT ln 2 below them.
xp_incct first cct tail vdd sg13_hv_pmos w=100u l=4u ng=4 as=26.5p ad=19p ps=152.12u pd=101.52u
xp_invctrl first vctrl tail vdd sg13_hv_pmos w=100u l=4u ng=4 as=26.5p ad=19p ps=152.12u pd=101.52u
xp_inout diode out tail vdd sg13_hv_pmos w=100u l=4u ng=4 as=26.5p ad=19p ps=152.12u pd=101.52u

* mirror load
* long NMOS for matching
xn_mir1 diode diode vss vss sg13_hv_nmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xn_mir2 first diode vss vss sg13_hv_nmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* output stage, 4 uA
xp_load2 out vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_cs out first vss vss sg13_hv_nmos w=20u l=5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* Miller compensation with nulling resistor
* 10 pF against the 5 pF of the V-to-I gate at vin
xr_zero first zero vss rppd w=1u l=80u
* The kit takes at most 5625 um2 in one MIM device (MIM.g), so the capacitor is two halves.
xc_comp_a zero out cap_cmim w=58u l=58u
xc_comp_b zero out cap_cmim w=58u l=58u

.ends ctsel
