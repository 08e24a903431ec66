Heater mirror gain of the drawn Wilson mirror, with bench bias rails
.include benches/lib/sources.spice
.option method=gear reltol=1e-5

* Bias rails of kit devices
.include benches/lib/bias_standin.spice

* supply and bias
vsup vdd 0 {vdd}
xref vdd ibias refsrc iset=10u
xbias vdd 0 ibias vbn vbp bias

* mirror, iin sunk by the quad stand-in, out and the copy at one forced voltage
* The mirror alone: the sweep solves every instance of the deck at each of its 462 points
xdut vdd 0 iin iin out vbn vbp rset wilson
vmi iin iin_m 0
isink iin_m 0 dc 100u
rsink iin_m 0 20meg
vmo out out_m 0
vout out_m 0 dc 1.0
vmr rset out_m 0

.control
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
