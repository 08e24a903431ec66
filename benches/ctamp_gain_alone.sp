* Gain of the drawn constant-temperature amplifier, with bench bias rails

.include benches/blocks/ctamp_gain.sp

* Bias rails for the amplifier alone
* A bench stand-in from the kit's devices, because a row of the amplifier alone takes no block without layout.
* It holds the bias block's diodes and mirrors at 10 uA, without its rail decoupling.
.subckt bias vdd vss ibias vbn vbp
xn_ref ibias ibias vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xn_vbp vbp ibias vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xp_vbp vbp vbp vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp_vbn vbn vbp vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn_vbn vbn vbn vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends bias

.control
* report the bench's own CPU and wall time
rusage time elapsed
.endc
