* Bias rails of kit devices for a block's own configuration
* A configuration of one drawn block takes no other block, so its bench biases the block from this copy of the
* bias block's diodes, mirrors and rail decoupling at 10 uA.
.subckt bias vdd vss ibias vbn vbp
xn_ref ibias ibias vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xn_vbp vbp ibias vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xp_vbp vbp vbp vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp_vbn vbn vbp vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn_vbn vbn vbn vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xc_vbp vbp vdd cap_cmim w=20u l=20u
xc_vbn vbn vss cap_cmim w=20u l=20u
.ends bias
