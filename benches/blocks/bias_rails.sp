Bias rails under load and supply ramp
.include benches/lib/sources.spice
.option method=gear reltol=1e-4

* supply ramp from 0 V, then flat
vsup vdd 0 pwl(0 0 10u {vdd})
xref vdd ibias refsrc iset=10u
xdut vdd 0 ibias vbn vbp bias

* rail loads, one unit on each
vmn dn 0 1.0
xn_load dn vbn 0 0 sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
vmp dp 0 1.5
xp_load dp vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.tran 50n 40u
.meas tran in_ua find par('-i(vmn)*1e6') at=40u
.meas tran ip_ua find par('i(vmp)*1e6') at=40u
.meas tran idd_ua find par('-i(vsup)*1e6') at=40u
.meas tran vbn_v find v(vbn) at=40u
.meas tran vbp_v find v(vbp) at=40u
.meas tran t_up_us when par('-i(vmn)') = 9.9u rise=1
.end
