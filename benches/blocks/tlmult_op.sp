tlmult operating point at 1 mW into 100 ohm and with a shorted heater

* Sub-block of the core cell, so it comes from its own file
.include blocks/tlmult.spice
.include benches/lib/sources.spice
* Shunt every node with 1 Tohm, because the self-heating npn13G2 otherwise stall the operating point
.option method=gear reltol=1e-4 rshunt=1e12
.param i3set=31.6u ioset=0 rhold=1

vsup vdd 0 {vdd}

* Bias stand-in
xrefb vdd vbn refsrc iset=10u
xbn vbn vbn 0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbp vbp vbp vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbpn vbp vbn 0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Inputs at ss_cold-like currents
xref1 vdd i1 refsrc iset=100u
xref2 vdd i2 refsrc iset=100u
xref3 vdd i3 refsrc iset={i3set}

* Output held at 0.6 V, or fed by the clamped Wilson in the shorted case
vhold hold 0 0.6
rhold hold iout {rhold}
xrefo vdd iout refsrc iset={ioset}

vmdd vdd vdddut 0
xdut vdddut 0 i1 i1 i2 i2 i3 i3 iout vbn vbp tlmult

.control
op


* Report npn collector-emitter voltages
let vce_q1 = v(xdut.q1c)
let vce_q2 = v(xdut.q2c) - v(xdut.a)
let vce_q3 = v(xdut.q3c) - v(xdut.c)
let vce_q4 = v(xdut.q4c)
echo vce_q1 = $&vce_q1
echo vce_q2 = $&vce_q2
echo vce_q3 = $&vce_q3
echo vce_q4 = $&vce_q4

* Report cascode saturation margins
let margin_mc1 = v(i1) - v(xdut.q1c) - @n.xdut.xmc1.nsg13_hv_nmos[vdss]
let margin_mc2 = v(i2) - v(xdut.q2c) - @n.xdut.xmc2.nsg13_hv_nmos[vdss]
let margin_mc3 = v(i3) - v(xdut.q3c) - @n.xdut.xmc3.nsg13_hv_nmos[vdss]
let margin_mc4 = v(iout) - v(xdut.q4c) - @n.xdut.xmc4.nsg13_hv_nmos[vdss]
echo margin_mc1 = $&margin_mc1
echo margin_mc2 = $&margin_mc2
echo margin_mc3 = $&margin_mc3
echo margin_mc4 = $&margin_mc4

* Report self-heating of one unit per device
let dt_q1 = v(xdut.xq1_0.xq0.t)
let dt_q2 = v(xdut.xq2_0.xq0.t)
let dt_q3 = v(xdut.xq3_0.xq0.t)
let dt_q4 = v(xdut.xq4_0.xq0.t)
let dt_spread_k = max(max(dt_q1, dt_q2), max(dt_q3, dt_q4)) - min(min(dt_q1, dt_q2), min(dt_q3, dt_q4))
echo dt_spread_k = $&dt_spread_k

* Report pins and supply current
let i_out_ua = i(vhold)*(-1e6)
let idd_ua = i(vmdd)*1e6
echo v_i1 = $&v(i1)
echo v_i2 = $&v(i2)
echo v_i3 = $&v(i3)
echo i_out_ua = $&i_out_ua
echo idd_ua = $&idd_ua

* Short the heater, I3 = 0 and 470 uA into iout
alterparam i3set = 0
alterparam ioset = 470u
alterparam rhold = 1e12
reset
op

let vce1 = v(xdut.q1c)
let vce2 = v(xdut.q2c) - v(xdut.a)
let vce3 = v(xdut.q3c) - v(xdut.c)
let vce4 = v(xdut.q4c)
let vbe1 = v(xdut.a)
let vbe2 = v(xdut.b) - v(xdut.a)
let vbe3 = v(xdut.b) - v(xdut.c)
let vbe4 = v(xdut.c)
let vce_max_short = max(max(vce1, vce2), max(vce3, vce4))
let vbe_max_short = max(max(vbe1, vbe2), max(vbe3, vbe4))
echo vce_max_short = $&vce_max_short
echo vbe_max_short = $&vbe_max_short
echo v_iout_short = $&v(iout)
.endc
.end
