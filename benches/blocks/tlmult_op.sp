* Quad operating point at 1 mW into 100 ohm and with a shorted heater

.include benches/lib/sources.spice
.include benches/lib/heater.spice
* Shunt every node with 1 Tohm, because the self-heating npn13G2 otherwise stall the operating point
.option rshunt=1e12
vdd vdd 0 dc {vdd}
xibias vdd ibias refsrc iset=10u
xbias vdd 0 ibias vbn vbp bias

* Quad inputs for 1 mW into 100 ohm, with 20 Mohm of source impedance
i1src vdd i1 dc 100u
r1src vdd i1 20meg
xi2 vdd i2 refsrc iset=100u
i3src vdd i3 dc 31.6u
r3src vdd i3 20meg

* Follower inputs at the heater voltage, pair loads at a mid-range level
vy y 0 dc 0.316
vx x 0 dc 0.316
vo1 o1 0 dc 2.0
vo2 o2 0 dc 2.0
vmdd vdd vddcore 0
xcore vddcore 0 i1 i1 i2 i2 i3 i3 iout y x o1 o2 vbn vbp core

* Wilson mirror into the bench heater, whose resistance is the level of rset, and its copy into 100 times that
vload rset 0 dc 100
xwilson vdd 0 iout iout heat vbn vbp rcopy wilson
bset rcopy 0 i=v(rcopy)/(100*v(rset))
xheater heat hsense 0 rset heater_ctl

.include benches/lib/corner_start.spice

.control
op
* Report npn collector-emitter voltages
let vce_q1 = v(xcore.xmult.q1c)
let vce_q2 = v(xcore.xmult.q2c) - v(xcore.xmult.a)
let vce_q3 = v(xcore.xmult.q3c) - v(xcore.xmult.c)
let vce_q4 = v(xcore.xmult.q4c)
let vce_min = min(min(vce_q1, vce_q2), min(vce_q3, vce_q4))
let vce_max = max(max(vce_q1, vce_q2), max(vce_q3, vce_q4))
print vce_q1 vce_q2 vce_q3 vce_q4 vce_min vce_max

* Report cascode saturation margins
let margin_mc1 = v(i1) - v(xcore.xmult.q1c) - @n.xcore.xmult.xmc1.nsg13_hv_nmos[vdss]
let margin_mc2 = v(i2) - v(xcore.xmult.q2c) - @n.xcore.xmult.xmc2.nsg13_hv_nmos[vdss]
let margin_mc3 = v(i3) - v(xcore.xmult.q3c) - @n.xcore.xmult.xmc3.nsg13_hv_nmos[vdss]
let margin_mc4 = v(iout) - v(xcore.xmult.q4c) - @n.xcore.xmult.xmc4.nsg13_hv_nmos[vdss]
let margin_min = min(min(margin_mc1, margin_mc2), min(margin_mc3, margin_mc4))
print margin_mc1 margin_mc2 margin_mc3 margin_mc4 margin_min

* Report self-heating of one unit per device
let dt_q1 = v(xcore.xmult.xq1_0.xq0.t)
let dt_q2 = v(xcore.xmult.xq2_0.xq0.t)
let dt_q3 = v(xcore.xmult.xq3_0.xq0.t)
let dt_q4 = v(xcore.xmult.xq4_0.xq0.t)
let dt_spread_k = max(max(dt_q1, dt_q2), max(dt_q3, dt_q4)) - min(min(dt_q1, dt_q2), min(dt_q3, dt_q4))
print dt_spread_k

* Report pins, the Wilson input level and the heater current
let v_i1 = v(i1)
let v_i2 = v(i2)
let v_i3 = v(i3)
let v_iout = v(iout)
let i_heat_ma = 1e3*v(hsense)/100
let idd_core_ua = 1e6*i(vmdd)
print v_i1 v_i2 v_i3 v_iout i_heat_ma idd_core_ua

* Repeat at 50 uW into 100 ohm, the least I3 of the range
alter i1src dc = 5u
alter i3src dc = 7.07u
op
let vce1 = v(xcore.xmult.q1c)
let vce2 = v(xcore.xmult.q2c) - v(xcore.xmult.a)
let vce3 = v(xcore.xmult.q3c) - v(xcore.xmult.c)
let vce4 = v(xcore.xmult.q4c)
let vce_min_50uw = min(min(vce1, vce2), min(vce3, vce4))
let vce_max_50uw = max(max(vce1, vce2), max(vce3, vce4))
let margin1 = v(i1) - v(xcore.xmult.q1c) - @n.xcore.xmult.xmc1.nsg13_hv_nmos[vdss]
let margin2 = v(i2) - v(xcore.xmult.q2c) - @n.xcore.xmult.xmc2.nsg13_hv_nmos[vdss]
let margin3 = v(i3) - v(xcore.xmult.q3c) - @n.xcore.xmult.xmc3.nsg13_hv_nmos[vdss]
let margin4 = v(iout) - v(xcore.xmult.q4c) - @n.xcore.xmult.xmc4.nsg13_hv_nmos[vdss]
let margin_mc3_50uw = margin3
let margin_min_50uw = min(min(margin1, margin2), min(margin3, margin4))
let v_iout_50uw = v(iout)
print vce_min_50uw vce_max_50uw margin_mc3_50uw margin_min_50uw v_iout_50uw

* Short the heater at the film, so I3 = 0 and the Wilson clamps
alter i3src dc = 0
alter vload dc = 1
op
let vce1 = v(xcore.xmult.q1c)
let vce2 = v(xcore.xmult.q2c) - v(xcore.xmult.a)
let vce3 = v(xcore.xmult.q3c) - v(xcore.xmult.c)
let vce4 = v(xcore.xmult.q4c)
let vbe1 = v(xcore.xmult.a)
let vbe2 = v(xcore.xmult.b) - v(xcore.xmult.a)
let vbe3 = v(xcore.xmult.b) - v(xcore.xmult.c)
let vbe4 = v(xcore.xmult.c)
let vce_max_short = max(max(vce1, vce2), max(vce3, vce4))
let vbe_max_short = max(max(vbe1, vbe2), max(vbe3, vbe4))
let v_iout_short = v(iout)
let i_heat_short_ma = 1e3*v(hsense)
print vce_max_short vbe_max_short v_iout_short i_heat_short_ma
.endc
.end
