* Translinear quad with base-current cancellation

* Repeat eight npn13G2 units of one quad device
.subckt tlmult_row c b e vss
xq0 c b e vss npn13G2 Nx=2
xq1 c b e vss npn13G2 Nx=2
xq2 c b e vss npn13G2 Nx=2
xq3 c b e vss npn13G2 Nx=2
xq4 c b e vss npn13G2 Nx=2
xq5 c b e vss npn13G2 Nx=2
xq6 c b e vss npn13G2 Nx=2
xq7 c b e vss npn13G2 Nx=2
.ends tlmult_row

.subckt tlmult vdd vss i1 i1s i2 i2s i3 i3s iout vbn vbp

* Stack the translinear loop
* Q1 and Q2 are stacked against Q3 and Q4, so I_C1 I_C2 = I_C3 I_C4. Each input is forced into its own
* collector by a servo: the i1 node drives the common base b through two followers, and the i2 and i3
* nodes set the sinks at a and c. The base currents of Q1 and Q4 then come from the emitters of Q2 and Q3
* and never reach a pin. The servos sense the pins through i1s, i2s and i3s, where the loops can be broken.
* Device Q1
xq1_0 q1c a vss vss tlmult_row
xq1_1 q1c a vss vss tlmult_row
xq1_2 q1c a vss vss tlmult_row
xq1_3 q1c a vss vss tlmult_row
xq1_4 q1c a vss vss tlmult_row
xq1_5 q1c a vss vss tlmult_row
xq1_6 q1c a vss vss tlmult_row
xq1_7 q1c a vss vss tlmult_row
* Device Q2
xq2_0 q2c b a vss tlmult_row
xq2_1 q2c b a vss tlmult_row
xq2_2 q2c b a vss tlmult_row
xq2_3 q2c b a vss tlmult_row
xq2_4 q2c b a vss tlmult_row
xq2_5 q2c b a vss tlmult_row
xq2_6 q2c b a vss tlmult_row
xq2_7 q2c b a vss tlmult_row
* Device Q3
xq3_0 q3c b c vss tlmult_row
xq3_1 q3c b c vss tlmult_row
xq3_2 q3c b c vss tlmult_row
xq3_3 q3c b c vss tlmult_row
xq3_4 q3c b c vss tlmult_row
xq3_5 q3c b c vss tlmult_row
xq3_6 q3c b c vss tlmult_row
xq3_7 q3c b c vss tlmult_row
* Device Q4
xq4_0 q4c c vss vss tlmult_row
xq4_1 q4c c vss vss tlmult_row
xq4_2 q4c c vss vss tlmult_row
xq4_3 q4c c vss vss tlmult_row
xq4_4 q4c c vss vss tlmult_row
xq4_5 q4c c vss vss tlmult_row
xq4_6 q4c c vss vss tlmult_row
xq4_7 q4c c vss vss tlmult_row

* Drive the common base from i1
xmf1 vdd i1s f1 vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 5 uA near weak inversion keeps the shift small
xmn1 f1 vbn vss vss sg13_hv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 5 uA, half a vbn unit
xmp1 vss f1 b b sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; own well at b, so i1 sits near b
xmpb1 b vbp vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 10 uA, one vbp unit, also carries Ib2 and Ib3

* Servo the sink at a from i2
xmf2 vdd i2s g2 vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 5 uA near weak inversion
xmn2 g2 vbn vss vss sg13_hv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 5 uA
xms2 a g2 vss vss sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; V_GS near 0.8 V at 105 uA keeps i2 above 1.2 V

* Servo the sink at c from i3
xmf3 vdd i3s g3 vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; matches mf2
xmn3 g3 vbn vss vss sg13_hv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 5 uA
xms3 c g3 vss vss sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; matches ms2, so i3 stays above 1.0 V down to 3 uA

* Cascode every collector
xmc1 i1 vcl q1c vss sg13_hv_nmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u ; same density as mc4, so Q1 shares its V_CE
xmc2 i2 vch2 q2c vss sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; V_DSsat near 0.1 V at 100 uA
xmc3 i3 vch3 q3c vss sg13_hv_nmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u ; V_DSsat near 0.1 V up to 180 uA
xmc4 iout vcl q4c vss sg13_hv_nmos w=400u l=0.5u ng=40 as=79p ad=76p ps=435.8u pd=415.2u ; weak inversion, V_DSsat 0.14 V at 316 uA with iout at 0.6 V

* Bias the cascode gates
xmpb2 vcl vbp vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 10 uA
xmd1 vcl vcl vss vss sg13_hv_nmos w=1u l=2.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long, V_GS about 0.45 V above mc4 and lower when cold
xmpb3 vch2 vbp vdd vdd sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 5 uA
xmd2 vch2 vch2 a vss sg13_hv_nmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long, Q2 sits about 0.55 V above a
xmpb4 vch3 vbp vdd vdd sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 5 uA
xmd3 vch3 vch3 c vss sg13_hv_nmos w=1.5u l=6u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; Q3 sits about 0.5 V above c, so mc3 stays saturated down to 3 uA when hot

* Compensate the servo loops
xci1 i1 vss cap_cmim w=40u l=40u ; 2.4 pF, sets the i1 loop pole with cff1
xci2 i2 vss cap_cmim w=45u l=45u ; 3 pF dominant pole
xci3 i3 vss cap_cmim w=60u l=60u ; 5.4 pF, slow enough for the emitter pole of Q3 at 3 uA
xcff1 i1 b cap_cmim w=26u l=26u ; 1 pF, carries i1 to b past both followers at high frequency

.ends tlmult
