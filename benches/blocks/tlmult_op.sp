tlmult operating point at 1 mW into 100 ohm and with a shorted heater
.include benches/lib/sources.spice
.option method=gear reltol=1e-4 rshunt=1e12

vsup vdd 0 {vdd}

* Bias stand-in
xrefb vdd vbn refsrc iset=10u
xbn vbn vbn 0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbp vbp vbp vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbpn vbp vbn 0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Operating point at ss_cold-like currents, iout held at 0.6 V
xref1 vdd i1 refsrc iset=100u
xref2 vdd i2 refsrc iset=100u
xref3 vdd i3 refsrc iset=31.6u
vout iout 0 0.6
xdut vdd 0 i1 i1 i2 i2 i3 i3 iout vbn vbp tlmult

* Shorted heater, I3 = 0 and 470 uA into iout
xsref1 vdd si1 refsrc iset=100u
xsref2 vdd si2 refsrc iset=100u
xsref3 vdd si3 refsrc iset=0
xsrefo vdd siout refsrc iset=470u
xshort vdd 0 si1 si1 si2 si2 si3 si3 siout vbn vbp tlmult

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

* Report pin voltages and currents
let i_out_ua = -i(vout)*1e6
echo v_i1 = $&v(i1)
echo v_i2 = $&v(i2)
echo v_i3 = $&v(i3)
echo i_out_ua = $&i_out_ua
let idd_ua = -i(vsup)*1e6
echo idd_ua = $&idd_ua

* Report the shorted-heater extremes
let vce1 = v(xshort.q1c)
let vce2 = v(xshort.q2c) - v(xshort.a)
let vce3 = v(xshort.q3c) - v(xshort.c)
let vce4 = v(xshort.q4c)
let vce_max_short = max(max(vce1, vce2), max(vce3, vce4))
let vbe1 = v(xshort.a)
let vbe2 = v(xshort.b) - v(xshort.a)
let vbe3 = v(xshort.b) - v(xshort.c)
let vbe4 = v(xshort.c)
let vbe_max_short = max(max(vbe1, vbe2), max(vbe3, vbe4))
echo vce_max_short = $&vce_max_short
echo vbe_max_short = $&vbe_max_short
echo v_iout_short = $&v(siout)
.endc
.end
