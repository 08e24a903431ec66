* Translinear quad with base-current cancellation

* Eight npn13G2 units of one quad device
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

* Stacked loop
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

* Base drive from i1
xmf1 vdd i1s f1 vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; shifts i1 down before the PMOS follower
xmn1 f1 vbn vss vss sg13_hv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 5 uA, half a vbn unit
xmp1 vss f1 b b sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; own well at b, so i1 sits near b
xmpb1 b vbp vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 10 uA, one vbp unit, carries Ib2 and Ib3

* Servo sink at a
xmf2 vdd i2s g2 vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmn2 g2 vbn vss vss sg13_hv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 5 uA
xms2 a g2 vss vss sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; carries I2 plus the vch2 current

* Servo sink at c
xmf3 vdd i3s g3 vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmn3 g3 vbn vss vss sg13_hv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 5 uA
xms3 c g3 vss vss sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; carries I3 plus the vch3 current

* Collector cascodes
xmc1 i1 vcl q1c vss sg13_hv_nmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xmc2 i2 vch2 q2c vss sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmc3 i3 vch3 q3c vss sg13_hv_nmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xmc4 iout vcl q4c vss sg13_hv_nmos w=400u l=0.5u ng=40 as=79p ad=76p ps=435.8u pd=415.2u

* Cascode gate bias
xmpb2 vcl vbp vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 10 uA
xmd1 vcl vcl vss vss sg13_hv_nmos w=1u l=2.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpb3 vch2 vbp vdd vdd sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 5 uA
xmd2 vch2 vch2 a vss sg13_hv_nmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpb4 vch3 vbp vdd vdd sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 5 uA
xmd3 vch3 vch3 c vss sg13_hv_nmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Loop compensation
* About 10 pF on each servo input. With 1.5 pF to 2.4 pF the servos of the whole driver oscillated
* rail to rail after a supply ramp, because the sink gm at 100 uA put their crossover near the follower poles.
xci1 i1 vss cap_cmim w=80u l=80u
xci2 i2 vss cap_cmim w=80u l=80u
xci3 i3 vss cap_cmim w=80u l=80u

* Wire estimate
cw_i1 i1 vss 20f
cw_i2 i2 vss 20f
cw_i3 i3 vss 20f
cw_iout iout vss 30f
cw_i1s i1s vss 10f
cw_i2s i2s vss 10f
cw_i3s i3s vss 10f
cw_vbn vbn vss 20f
cw_vbp vbp vss 20f
cw_a a vss 20f
cw_b b vss 20f
cw_c c vss 20f
cw_q1c q1c vss 15f
cw_q2c q2c vss 15f
cw_q3c q3c vss 15f
cw_q4c q4c vss 15f
cw_f1 f1 vss 10f
cw_g2 g2 vss 10f
cw_g3 g3 vss 10f
cw_vcl vcl vss 15f
cw_vch2 vch2 vss 10f
cw_vch3 vch3 vss 10f
.ends tlmult
