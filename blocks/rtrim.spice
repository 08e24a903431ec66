* Trimmed reference resistor

.subckt rtrim x vss trim4 trim3 trim2 trim1 trim0

* main resistor, 11.55 kohm
* G(16) less the trim4 leg, so that code 16 gives exactly 10 kohm.
xr_main x vss vss rppd w=1u l=44.69u

* binary legs, 74.4 kohm (trim4) to 1.19 Mohm (trim0)
* Every leg is the same rppd width as R1 so that the ratio R_REF/R1 holds over temperature.
xr_leg4 x sw4 vss rppd w=1u l=289.3u
xr_leg3 x sw3 vss rppd w=1u l=578.9u
xr_leg2 x sw2 vss rppd w=1u l=1158u
xr_leg1 x sw1 vss rppd w=1u l=2317u
xr_leg0 x sw0 vss rppd w=1u l=4634u

* leg switches, width scaled with the leg conductance
* Each switch is 0.05% to 0.07% of its leg over the corners, the same share in every leg.
xn_sw4 sw4 trim4 vss vss sg13_hv_nmos w=32u l=0.45u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xn_sw3 sw3 trim3 vss vss sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xn_sw2 sw2 trim2 vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xn_sw1 sw1 trim1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_sw0 sw0 trim0 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire estimate
cw_x x vss 20f
cw_sw4 sw4 vss 5f
cw_sw3 sw3 vss 5f
cw_sw2 sw2 vss 5f
cw_sw1 sw1 vss 5f
cw_sw0 sw0 vss 5f
cw_trim4 trim4 vss 10f
cw_trim3 trim3 vss 10f
cw_trim2 trim2 vss 10f
cw_trim1 trim1 vss 10f
cw_trim0 trim0 vss 10f
.ends rtrim
