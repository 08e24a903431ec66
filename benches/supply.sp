* Supply current beyond the heater at 1 mW into 1 kohm

.include benches/lib/sources.spice
.include benches/lib/fixture.spice
.include benches/lib/heater.spice
.include blocks/saaflowheater.spice
.param rh=1k
.include benches/lib/drive.spice
xdut vdd 0 heat hsense vctrl iref2 ibias t4 t3 t2 t1 t0 saaflowheater

* Take the idle current from a transient, so that nothing rests on the operating point alone
.include benches/lib/corner_start.spice

.control
tran 20n 30u
meas tran idd_a avg i(vdd) from=20u to=30u
meas tran iheat_a avg i(vheat) from=20u to=30u
let idd_extra_ma = 1e3*(-idd_a - iheat_a)
echo idd_extra_ma = $&idd_extra_ma
.endc
.end
