* Bias rails

.subckt bias vdd vss ibias vbn vbp

* reference diode, the NMOS unit
xn_ref ibias ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* vbp rail, PMOS unit as diode
xn_vbp vbp ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xp_vbp vbp vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* vbn rail, fed back from vbp
* The rail is a second diode and not the ibias pin itself, so that the bench source impedance
* and whatever the pin sees stay off the gates of every NMOS copy.
xp_vbn vbn vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn_vbn vbn vbn vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* rail decoupling
xc_vbp vbp vdd cap_cmim w=20u l=20u
xc_vbn vbn vss cap_cmim w=20u l=20u
.ends bias
