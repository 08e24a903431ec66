* Heater shorted at the film

.include benches/lib/sources.spice
.include benches/lib/fixture.spice
.include benches/lib/heater.spice
.include blocks/saaflowheater.spice
.param rh=1
.include benches/lib/drive.spice
xdut vdd 0 heat hsense vctrl iref2 ibias t4 t3 t2 t1 t0 mode rset cct saaflowheater

.include benches/lib/corner_start.spice

.control
op
* Heater current, and the largest V_CE and V_BE of the quad
let iheat_ma = 1e3*i(vheat)
let vce_q1 = v(xdut.xopen.xcore.xmult.q1c)
let vce_q2 = v(xdut.xopen.xcore.xmult.q2c) - v(xdut.xopen.xcore.xmult.a)
let vce_q3 = v(xdut.xopen.xcore.xmult.q3c) - v(xdut.xopen.xcore.xmult.c)
let vce_q4 = v(xdut.xopen.xcore.xmult.q4c)
let vbe_q1 = v(xdut.xopen.xcore.xmult.a)
let vbe_q2 = v(xdut.xopen.xcore.xmult.b) - v(xdut.xopen.xcore.xmult.a)
let vbe_q3 = v(xdut.xopen.xcore.xmult.b) - v(xdut.xopen.xcore.xmult.c)
let vbe_q4 = v(xdut.xopen.xcore.xmult.c)
print iheat_ma vce_q1 vce_q2 vce_q3 vce_q4 vbe_q1 vbe_q2 vbe_q3 vbe_q4
.endc
.end
