Heater mirror gain of the drawn Wilson mirror, with bench bias rails
.include benches/lib/sources.spice
.include benches/lib/heater.spice
.option method=gear reltol=1e-5

* Bias rails of kit devices
.include benches/lib/bias_standin.spice

* supply and bias
vsup vdd 0 {vdd}
xref vdd ibias refsrc iset=10u
xbias vdd 0 ibias vbn vbp bias

* mirror, iin sunk by the quad stand-in, out and the copy at one forced voltage
xdut vdd 0 iin iin out vbn vbp rset wilson
vmi iin iin_m 0
isink iin_m 0 dc 100u
rsink iin_m 0 20meg
vmo out out_m 0
vout out_m 0 dc 1.0
vmr rset out_m 0

* 1 mW into 100 ohm (3.16 mA) and into 2 kohm (707 uA) on the bench heater, copy into 100 times the film
xdut_100 vdd 0 iin_100 iin_100 heat_100 vbn vbp rset_100 wilson
rcopy_100 rset_100 0 10k
vmi_100 iin_100 iin_100m 0
isink_100 iin_100m 0 dc 316u
rsink_100 iin_100m 0 20meg
vmo_100 heat_100 heat_100m 0
xheat_100 heat_100m sense_100 0 heater rh=100
xdut_2k vdd 0 iin_2k iin_2k heat_2k vbn vbp rset_2k wilson
rcopy_2k rset_2k 0 200k
vmi_2k iin_2k iin_2km 0
isink_2k iin_2km 0 dc 70.7u
rsink_2k iin_2km 0 20meg
vmo_2k heat_2k heat_2km 0
xheat_2k heat_2km sense_2k 0 heater rh=2k

* heater shorted at the film, iin pulled by an NMOS that would sink 20 mA
xdut_sh vdd 0 iin_sh iin_sh heat_sh vbn vbp rset_sh wilson
rcopy_sh rset_sh 0 100
xn_pull iin_sh vdd 0 0 sg13_hv_nmos w=100u l=0.45u ng=4 as=10.4p ad=7.6p ps=62.72u pd=53.52u
vmo_sh heat_sh heat_shm 0
xheat_sh heat_shm sense_sh 0 heater rh=1

.control
* operating points
op
let vin_min_v = v(iin_100)
let gain_100 = i(vmo_100)/i(vmi_100)
let gain_2k = i(vmo_2k)/i(vmi_2k)
let iclamp_ma = i(vmo_sh)*1000
let vin_clamp_v = v(iin_sh)
echo "100 ohm: I(out) $&i(vmo_100) A at $&v(heat_100) V, gain $&gain_100, V(iin) $&v(iin_100) V"
echo "2 kohm: I(out) $&i(vmo_2k) A at $&v(heat_2k) V, gain $&gain_2k, V(iin) $&v(iin_2k) V"
echo "shorted heater: I(out) $&i(vmo_sh) A, V(iin) $&v(iin_sh) V"
echo "vin_min_v = $&vin_min_v"
echo "iclamp_ma = $&iclamp_ma"

* gain over I(out) 150 uA to 3.3 mA and V(out) 0.07 V to 1.45 V
* Judge only points within 1.2 mW, because the limit folds back as V(out) rises and no heater
* reaches 3.3 mA at 1.45 V.
dc isink 15u 330u 15u vout 0.07 1.45 0.069
let gain = i(vmo)/i(vmi)
let inside = (i(vmo)*v(out)) le 1.2e-3
let dev = 100*abs(gain/10 - 1)*inside
let gain_dev_max_pct = vecmax(dev)
let gain_min = vecmin(gain)
let gain_max = vecmax(gain)
echo "gain from $&gain_min to $&gain_max"
echo "gain_dev_max_pct = $&gain_dev_max_pct"
.endc
.end
