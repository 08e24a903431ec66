* Control voltage to current converter

.subckt vtoi vdd vss vctrl i1 drv gate vbn vbp

* OTA tail, one PMOS unit
xp_tail tail vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* input pair
* Large and weakly inverted for 0.14 mV of offset sigma, bulk at vdd so that the folded drains
* keep saturation down to V(vctrl) = 0.
xp_inp fold1 vctrl tail vdd sg13_hv_pmos w=500u l=4u ng=20 as=102.5p ad=95p ps=558.2u pd=507.6u
xp_inn fold2 f tail vdd sg13_hv_pmos w=500u l=4u ng=20 as=102.5p ad=95p ps=558.2u pd=507.6u

* fold current sinks, 10 uA each
* Long and strongly inverted so that their mismatch weighs little against the pair.
xn_sink1 fold1 nb vss vss sg13_hv_nmos w=160u l=20u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xn_sink2 fold2 nb vss vss sg13_hv_nmos w=160u l=20u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u

* sink and cascode bias from half a PMOS unit
* The 64 kohm drop sets the fold nodes near 0.3 V, 0.1 V above the sinks' saturation voltage,
* so that the cascodes still work with the pass gate at 0.45 V (10 mV at ff_hot).
xp_bias vcn vbp vdd vdd sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr_bias vcn nb vss rppd w=1u l=248.8u
xn_cas_rep nb vcn nrep vss sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xn_sink_rep nrep nb vss vss sg13_hv_nmos w=80u l=20u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u

* NMOS cascodes, 5 uA each
xn_cas1 pb vcn fold1 vss sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xn_cas2 drv vcn fold2 vss sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* self-biased PMOS cascode load
* 75 kohm at 5 uA holds the load devices 0.1 V into saturation at ff_hot.
xp_load1 pm1 pa vdd vdd sg13_hv_pmos w=80u l=8u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
xp_loadc1 pa pb pm1 vdd sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xr_load pa pb vss rppd w=1u l=291.6u
xp_load2 pm2 pa vdd vdd sg13_hv_pmos w=80u l=8u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
xp_loadc2 drv pb pm2 vdd sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* compensation
* 6.3 pF holds the unity-gain frequency near 1 MHz, below the pole of the load mirror.
xc_comp drv vss cap_cmim w=65u l=65u

* pass follower and R1
* R1 is the rppd width of R_REF, 10 kohm at 27 C.
xn_pass kp gate f vss sg13_hv_nmos w=50u l=1u ng=2 as=17p ad=9.5p ps=101.4u pd=50.76u
xr_r1 f vss vss rppd w=1u l=38.65u

* pass cascode, drain of the pass held near 1.3 V
* Above about 2 V of drain-to-gate voltage the pass device leaks to the substrate (GIDL),
* 15 nA at 27 C and 0.5 uA at 105 C, which the mirror would copy as I1. The cascode splits
* the drop from k.
xn_pass_casc k vcg kp vss sg13_hv_nmos w=100u l=1u ng=4 as=26.5p ad=19p ps=152.1u pd=101.5u
xp_cg vcg vbp vdd vdd sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xn_cg vcg vcg ncg vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xr_cg ncg vss vss rppd w=1u l=1012u

* I1 mirror, cascoded from the load bias pb
* About 1000 um2 per device, sized for 0.3% of copy mismatch between 100 uA and 5 uA.
xp_diode km k vdd vdd sg13_hv_pmos w=500u l=2u ng=10 as=110p ad=95p ps=604.4u pd=503.8u
xp_diodec k pb km vdd sg13_hv_pmos w=200u l=1u ng=4 as=53p ad=38p ps=302.1u pd=201.5u
xp_copy cm k vdd vdd sg13_hv_pmos w=500u l=2u ng=10 as=110p ad=95p ps=604.4u pd=503.8u
xp_copyc i1 pb cm vdd sg13_hv_pmos w=200u l=1u ng=4 as=53p ad=38p ps=302.1u pd=201.5u

* wire estimate
cw_vctrl vctrl vss 10f
cw_i1 i1 vss 20f
cw_drv drv vss 10f
cw_gate gate vss 10f
cw_vbn vbn vss 10f
cw_vbp vbp vss 10f
cw_tail tail vss 15f
cw_fold1 fold1 vss 15f
cw_fold2 fold2 vss 15f
cw_nb nb vss 10f
cw_vcn vcn vss 10f
cw_nrep nrep vss 5f
cw_pa pa vss 10f
cw_pb pb vss 20f
cw_pm1 pm1 vss 5f
cw_pm2 pm2 vss 5f
cw_f f vss 10f
cw_k k vss 20f
cw_kp kp vss 5f
cw_vcg vcg vss 10f
cw_ncg ncg vss 10f
cw_km km vss 5f
cw_cm cm vss 5f
.ends vtoi
