* Constant-temperature amplifier

.subckt ctamp vdd vss mode rset hsense vctrl cct ccts vbn vbp

* mode inverter
xn_inv cpmode mode vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_inv cpmode mode vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CT inputs, on with mode high
* small gates, pA of leakage into rset and hsense
xn_swrset rset mode inp vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_swrset rset cpmode inp vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_swhsense hsense mode inn vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_swhsense hsense cpmode inn vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CP inputs, on with mode low
xn_swvctrl vctrl cpmode inp vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_swvctrl vctrl mode inp vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_swccts ccts cpmode inn vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_swccts ccts mode inn vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tail, 4 uA from vbp
xp_tail tail vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair
* The pair runs in deep weak inversion, so its gm is set by the 2 uA alone. It is kept to 160 um2 a
* side because its 0.16 pF at rset, against the user's R_SET, delays V(rset) behind V(hsense); 2000 um2
* held the 2 kohm film in a 137 kHz limit cycle. Its threshold mismatch is about 0.35 mV.
xp_inp fold1 inp tail tail sg13_hv_pmos w=40u l=4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xp_inn fold2 inn tail tail sg13_hv_pmos w=40u l=4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u

* fold current sinks, twice the replica
* A sink's current mismatch reaches the input divided by the pair's gm of only 48 uA/V. Each
* sink is 40 um long and 12800 um2, which holds that term near 0.1 mV and gives the drain
* resistance under the cascodes that the DC gain needs.
xn_sink1 fold1 nb vss vss sg13_hv_nmos w=320u l=40u ng=16 as=66.8p ad=60.8p ps=366.68u pd=326.08u
xn_sink2 fold2 nb vss vss sg13_hv_nmos w=320u l=40u ng=16 as=66.8p ad=60.8p ps=366.68u pd=326.08u

* sink and cascode bias
* half-size replica of sink and cascode
xp_bias vcn vbp vdd vdd sg13_hv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* 270 um in six segments of 45 um
xr_bias_1 vcn bias_1 vss rppd w=1u l=45u
xr_bias_2 bias_1 bias_2 vss rppd w=1u l=45u
xr_bias_3 bias_2 bias_3 vss rppd w=1u l=45u
xr_bias_4 bias_3 bias_4 vss rppd w=1u l=45u
xr_bias_5 bias_4 bias_5 vss rppd w=1u l=45u
xr_bias_6 bias_5 nb vss rppd w=1u l=45u
xn_cas_rep nb vcn nrep vss sg13_hv_nmos w=40u l=4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xn_sink_rep nrep nb vss vss sg13_hv_nmos w=160u l=40u ng=8 as=36.4p ad=30.4p ps=203.64u pd=163.04u

* level of the diode-side cascode drain
* two diodes, mid1 near the level of cct
xp_lev vcn2 vbp vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_lev1 vcn2 vcn2 lev vss sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn_lev2 lev lev vss vss sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* NMOS cascodes
* xn_cas1b holds mid1 close to cct, so that both sides' sinks and cascodes see the same drain
* voltages and the fold adds little systematic offset.
xn_cas1 mid1 vcn fold1 vss sg13_hv_nmos w=80u l=4u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u
xn_cas1b pb vcn2 mid1 vss sg13_hv_nmos w=80u l=4u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u
xn_cas2 cct vcn fold2 vss sg13_hv_nmos w=80u l=4u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u

* self-biased PMOS cascode load
* long mirror devices for output resistance and matching
xp_load1 pm1 pa vdd vdd sg13_hv_pmos w=80u l=20u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u
xp_loadc1 pa pb pm1 vdd sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
* 450 um in ten segments of 45 um
xr_load_1 pa load_1 vss rppd w=1u l=45u
xr_load_2 load_1 load_2 vss rppd w=1u l=45u
xr_load_3 load_2 load_3 vss rppd w=1u l=45u
xr_load_4 load_3 load_4 vss rppd w=1u l=45u
xr_load_5 load_4 load_5 vss rppd w=1u l=45u
xr_load_6 load_5 load_6 vss rppd w=1u l=45u
xr_load_7 load_6 load_7 vss rppd w=1u l=45u
xr_load_8 load_7 load_8 vss rppd w=1u l=45u
xr_load_9 load_8 load_9 vss rppd w=1u l=45u
xr_load_10 load_9 pb vss rppd w=1u l=45u
xp_load2 pm2 pa vdd vdd sg13_hv_pmos w=80u l=20u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u
xp_loadc2 cct pb pm2 vdd sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u

* floor, 0.1 uA into 200 kohm
* Without it, the output stack in triode sets the floor at 14 mV to 22 mV, wherever its current
* meets the residual load current. A flipped follower holds cct at the replica's level instead:
* xn_floor carries the replica's own 0.1 uA and xp_floor supplies whatever the amplifier sinks.
* Above the floor it is off, and leaks about 1.4 nA into cct at 0.2 V and 105 C.
xp_floor_bias fgate vbp vdd vdd sg13_hv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_floor_rep fgate fgate fsrc vss sg13_hv_nmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 770 um in fourteen segments of 55 um
xr_floor_1 fsrc floor_1 vss rppd w=1u l=55u
xr_floor_2 floor_1 floor_2 vss rppd w=1u l=55u
xr_floor_3 floor_2 floor_3 vss rppd w=1u l=55u
xr_floor_4 floor_3 floor_4 vss rppd w=1u l=55u
xr_floor_5 floor_4 floor_5 vss rppd w=1u l=55u
xr_floor_6 floor_5 floor_6 vss rppd w=1u l=55u
xr_floor_7 floor_6 floor_7 vss rppd w=1u l=55u
xr_floor_8 floor_7 floor_8 vss rppd w=1u l=55u
xr_floor_9 floor_8 floor_9 vss rppd w=1u l=55u
xr_floor_10 floor_9 floor_10 vss rppd w=1u l=55u
xr_floor_11 floor_10 floor_11 vss rppd w=1u l=55u
xr_floor_12 floor_11 floor_12 vss rppd w=1u l=55u
xr_floor_13 floor_12 floor_13 vss rppd w=1u l=55u
xr_floor_14 floor_13 vss vss rppd w=1u l=55u
xp_floor_src fdrv vbp vdd vdd sg13_hv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_floor fdrv fgate cct vss sg13_hv_nmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp_floor cct fdrv vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* dominant pole of the follower loop
xc_floor fdrv vdd cap_cmim w=20u l=20u

* anti-windup clamp
* The clamp's gate sits an NMOS gate voltage below vctrl and 0.1 V back up, so the clamp stops cct
* about 0.25 V above vctrl, where ctsel has selected vctrl. From one PMOS gate voltage above, the 2 kohm
* film heated at the ceiling for several us after reaching its set point at ss_cold and overshot by 1 K.
xn_wfol vdd vctrl wsrc vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_wsink wsrc vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_wsrc wgate vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 450 um in ten segments of 45 um
xr_wshift_1 wgate wshift_1 vss rppd w=0.5u l=45u
xr_wshift_2 wshift_1 wshift_2 vss rppd w=0.5u l=45u
xr_wshift_3 wshift_2 wshift_3 vss rppd w=0.5u l=45u
xr_wshift_4 wshift_3 wshift_4 vss rppd w=0.5u l=45u
xr_wshift_5 wshift_4 wshift_5 vss rppd w=0.5u l=45u
xr_wshift_6 wshift_5 wshift_6 vss rppd w=0.5u l=45u
xr_wshift_7 wshift_6 wshift_7 vss rppd w=0.5u l=45u
xr_wshift_8 wshift_7 wshift_8 vss rppd w=0.5u l=45u
xr_wshift_9 wshift_8 wshift_9 vss rppd w=0.5u l=45u
xr_wshift_10 wshift_9 wsrc vss rppd w=0.5u l=45u
xp_clamp vss wgate cct cct sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.ends ctamp
