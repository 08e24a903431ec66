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
* The 65 kohm drop sets the fold nodes near 0.3 V, 0.1 V above the sinks' saturation voltage,
* so that the cascodes still work with the pass gate at 0.45 V (10 mV at ff_hot).
xp_bias vcn vbp vdd vdd sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 13 units of rtrim's rppd unit, 65 kohm
xr_bias_1 vcn bias_1 vss rppd w=1u l=19.2u
xr_bias_2 bias_1 bias_2 vss rppd w=1u l=19.2u
xr_bias_3 bias_2 bias_3 vss rppd w=1u l=19.2u
xr_bias_4 bias_3 bias_4 vss rppd w=1u l=19.2u
xr_bias_5 bias_4 bias_5 vss rppd w=1u l=19.2u
xr_bias_6 bias_5 bias_6 vss rppd w=1u l=19.2u
xr_bias_7 bias_6 bias_7 vss rppd w=1u l=19.2u
xr_bias_8 bias_7 bias_8 vss rppd w=1u l=19.2u
xr_bias_9 bias_8 bias_9 vss rppd w=1u l=19.2u
xr_bias_10 bias_9 bias_10 vss rppd w=1u l=19.2u
xr_bias_11 bias_10 bias_11 vss rppd w=1u l=19.2u
xr_bias_12 bias_11 bias_12 vss rppd w=1u l=19.2u
xr_bias_13 bias_12 nb vss rppd w=1u l=19.2u
xn_cas_rep nb vcn nrep vss sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xn_sink_rep nrep nb vss vss sg13_hv_nmos w=80u l=20u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u

* NMOS cascodes, 5 uA each
xn_cas1 pb vcn fold1 vss sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xn_cas2 drv vcn fold2 vss sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* self-biased PMOS cascode load
* 75 kohm at 5 uA holds the load devices 0.1 V into saturation at ff_hot.
xp_load1 pm1 pa vdd vdd sg13_hv_pmos w=80u l=8u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
xp_loadc1 pa pb pm1 vdd sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* 15 units, 75 kohm
xr_load_1 pa load_1 vss rppd w=1u l=19.2u
xr_load_2 load_1 load_2 vss rppd w=1u l=19.2u
xr_load_3 load_2 load_3 vss rppd w=1u l=19.2u
xr_load_4 load_3 load_4 vss rppd w=1u l=19.2u
xr_load_5 load_4 load_5 vss rppd w=1u l=19.2u
xr_load_6 load_5 load_6 vss rppd w=1u l=19.2u
xr_load_7 load_6 load_7 vss rppd w=1u l=19.2u
xr_load_8 load_7 load_8 vss rppd w=1u l=19.2u
xr_load_9 load_8 load_9 vss rppd w=1u l=19.2u
xr_load_10 load_9 load_10 vss rppd w=1u l=19.2u
xr_load_11 load_10 load_11 vss rppd w=1u l=19.2u
xr_load_12 load_11 load_12 vss rppd w=1u l=19.2u
xr_load_13 load_12 load_13 vss rppd w=1u l=19.2u
xr_load_14 load_13 load_14 vss rppd w=1u l=19.2u
xr_load_15 load_14 pb vss rppd w=1u l=19.2u
xp_load2 pm2 pa vdd vdd sg13_hv_pmos w=80u l=8u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
xp_loadc2 drv pb pm2 vdd sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* compensation
* 6.3 pF holds the unity-gain frequency near 1 MHz, below the pole of the load mirror.
xc_comp drv vss cap_cmim w=65u l=65u

* pass follower and R1
* R1 is two units of R_REF's rppd unit (1 um x 19.2 um), 10 kohm at 27 C.
xn_pass kp gate f vss sg13_hv_nmos w=50u l=1u ng=2 as=17p ad=9.5p ps=101.4u pd=50.76u
xr_r1_1 f r1_1 vss rppd w=1u l=19.2u
xr_r1_2 r1_1 vss vss rppd w=1u l=19.2u

* pass cascode, drain of the pass held near 1.3 V
* Above about 2 V of drain-to-gate voltage the pass device leaks to the substrate (GIDL),
* 15 nA at 27 C and 0.5 uA at 105 C, which the mirror would copy as I1. The cascode splits
* the drop from k.
xn_pass_casc k vcg kp vss sg13_hv_nmos w=100u l=1u ng=4 as=26.5p ad=19p ps=152.1u pd=101.5u
xp_cg vcg vbp vdd vdd sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xn_cg vcg vcg ncg vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 52 units, 260 kohm
xr_cg_1 ncg cg_1 vss rppd w=1u l=19.2u
xr_cg_2 cg_1 cg_2 vss rppd w=1u l=19.2u
xr_cg_3 cg_2 cg_3 vss rppd w=1u l=19.2u
xr_cg_4 cg_3 cg_4 vss rppd w=1u l=19.2u
xr_cg_5 cg_4 cg_5 vss rppd w=1u l=19.2u
xr_cg_6 cg_5 cg_6 vss rppd w=1u l=19.2u
xr_cg_7 cg_6 cg_7 vss rppd w=1u l=19.2u
xr_cg_8 cg_7 cg_8 vss rppd w=1u l=19.2u
xr_cg_9 cg_8 cg_9 vss rppd w=1u l=19.2u
xr_cg_10 cg_9 cg_10 vss rppd w=1u l=19.2u
xr_cg_11 cg_10 cg_11 vss rppd w=1u l=19.2u
xr_cg_12 cg_11 cg_12 vss rppd w=1u l=19.2u
xr_cg_13 cg_12 cg_13 vss rppd w=1u l=19.2u
xr_cg_14 cg_13 cg_14 vss rppd w=1u l=19.2u
xr_cg_15 cg_14 cg_15 vss rppd w=1u l=19.2u
xr_cg_16 cg_15 cg_16 vss rppd w=1u l=19.2u
xr_cg_17 cg_16 cg_17 vss rppd w=1u l=19.2u
xr_cg_18 cg_17 cg_18 vss rppd w=1u l=19.2u
xr_cg_19 cg_18 cg_19 vss rppd w=1u l=19.2u
xr_cg_20 cg_19 cg_20 vss rppd w=1u l=19.2u
xr_cg_21 cg_20 cg_21 vss rppd w=1u l=19.2u
xr_cg_22 cg_21 cg_22 vss rppd w=1u l=19.2u
xr_cg_23 cg_22 cg_23 vss rppd w=1u l=19.2u
xr_cg_24 cg_23 cg_24 vss rppd w=1u l=19.2u
xr_cg_25 cg_24 cg_25 vss rppd w=1u l=19.2u
xr_cg_26 cg_25 cg_26 vss rppd w=1u l=19.2u
xr_cg_27 cg_26 cg_27 vss rppd w=1u l=19.2u
xr_cg_28 cg_27 cg_28 vss rppd w=1u l=19.2u
xr_cg_29 cg_28 cg_29 vss rppd w=1u l=19.2u
xr_cg_30 cg_29 cg_30 vss rppd w=1u l=19.2u
xr_cg_31 cg_30 cg_31 vss rppd w=1u l=19.2u
xr_cg_32 cg_31 cg_32 vss rppd w=1u l=19.2u
xr_cg_33 cg_32 cg_33 vss rppd w=1u l=19.2u
xr_cg_34 cg_33 cg_34 vss rppd w=1u l=19.2u
xr_cg_35 cg_34 cg_35 vss rppd w=1u l=19.2u
xr_cg_36 cg_35 cg_36 vss rppd w=1u l=19.2u
xr_cg_37 cg_36 cg_37 vss rppd w=1u l=19.2u
xr_cg_38 cg_37 cg_38 vss rppd w=1u l=19.2u
xr_cg_39 cg_38 cg_39 vss rppd w=1u l=19.2u
xr_cg_40 cg_39 cg_40 vss rppd w=1u l=19.2u
xr_cg_41 cg_40 cg_41 vss rppd w=1u l=19.2u
xr_cg_42 cg_41 cg_42 vss rppd w=1u l=19.2u
xr_cg_43 cg_42 cg_43 vss rppd w=1u l=19.2u
xr_cg_44 cg_43 cg_44 vss rppd w=1u l=19.2u
xr_cg_45 cg_44 cg_45 vss rppd w=1u l=19.2u
xr_cg_46 cg_45 cg_46 vss rppd w=1u l=19.2u
xr_cg_47 cg_46 cg_47 vss rppd w=1u l=19.2u
xr_cg_48 cg_47 cg_48 vss rppd w=1u l=19.2u
xr_cg_49 cg_48 cg_49 vss rppd w=1u l=19.2u
xr_cg_50 cg_49 cg_50 vss rppd w=1u l=19.2u
xr_cg_51 cg_50 cg_51 vss rppd w=1u l=19.2u
xr_cg_52 cg_51 vss vss rppd w=1u l=19.2u

* I1 mirror, cascoded from the load bias pb
* About 1000 um2 per device, sized for 0.3% of copy mismatch between 100 uA and 5 uA.
xp_diode km k vdd vdd sg13_hv_pmos w=500u l=2u ng=10 as=110p ad=95p ps=604.4u pd=503.8u
xp_diodec k pb km vdd sg13_hv_pmos w=200u l=1u ng=4 as=53p ad=38p ps=302.1u pd=201.5u
xp_copy cm k vdd vdd sg13_hv_pmos w=500u l=2u ng=10 as=110p ad=95p ps=604.4u pd=503.8u
xp_copyc i1 pb cm vdd sg13_hv_pmos w=200u l=1u ng=4 as=53p ad=38p ps=302.1u pd=201.5u

.ends vtoi
