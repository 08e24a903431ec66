* Supply current beyond the heater at 1 mW into 1 kohm

.include benches/lib/sources.spice
.include benches/lib/fixture.spice
.include benches/lib/heater.spice
.include benches/lib/film.spice
.include blocks/saaflowheater.spice
.param rh=1k
.include benches/lib/drive.spice
xdut vdd 0 heat hsense vctrl iref2 ibias t4 t3 t2 t1 t0 mode rset cct saaflowheater

* Second driver in constant-temperature mode, on its own supply, references and fixture
* Its film of 935 ohm runs at 1 kohm with 20 K of overheat at zero flow. Presets hold the film and the
* loop capacitor near that balance over the transient start, which is far shorter than the film.
vdd_ct vdd_ct 0 dc {vdd}
vctrl_ct ctrl_ct 0 dc 1
xfixture_ct vdd_ct ctrl_ct bit4 bit3 bit2 bit1 bit0 vctrl_ct iref2_ct ibias_ct u4 u3 u2 u1 u0 fixture
bmode_ct mode_ct 0 v=v(vdd_ct)
xdut_ct vdd_ct 0 heat_ct hsense_ct vctrl_ct iref2_ct ibias_ct u4 u3 u2 u1 u0 mode_ct rset_ct cct_ct saaflowheater
vheat_ct heat_ct film_ct 0
vr0_ct r0_ct 0 dc 935
vflow_ct flow_ct 0 dc 0
xfilm_ct film_ct hsense_ct 0 r0_ct flow_ct dt_ct film
rset_ct rset_ct 0 100k
cset_ct rset_ct 0 0.2p
rzero_ct cct_ct cctz_ct 1.47meg
cloop_ct cctz_ct 0 68p
bpreheat_ct 0 dt_ct i=40u*(max(19.5 - v(dt_ct), 0)**2 - max(v(dt_ct) - 20.5, 0)**2)
bprecct_ct 0 cctz_ct i=20u*(max(0.35 - v(cctz_ct), 0)**2 - max(v(cctz_ct) - 0.45, 0)**2)

* Take the idle current from a transient, so that nothing rests on the operating point alone
.include benches/lib/corner_start.spice

.control
tran 20n 30u
meas tran idd_a avg i(vdd) from=20u to=30u
meas tran iheat_a avg i(vheat) from=20u to=30u
let idd_extra_ma = 1e3*(-idd_a - iheat_a)
echo idd_extra_ma = $&idd_extra_ma

* constant-temperature mode, 1 kohm at zero flow
meas tran idd_ct_a avg i(vdd_ct) from=20u to=30u
meas tran iheat_ct_a avg i(vheat_ct) from=20u to=30u
meas tran vheat_ct_v avg v(hsense_ct) from=20u to=30u
let idd_extra_ct_ma = 1e3*(-idd_ct_a - iheat_ct_a)
let rh_ct = vheat_ct_v/iheat_ct_a
let pw_ct_mw = 1e3*vheat_ct_v*iheat_ct_a
echo "constant temperature: film at $&rh_ct ohm, $&pw_ct_mw mW"
echo idd_extra_ct_ma = $&idd_extra_ct_ma
.endc
.end
