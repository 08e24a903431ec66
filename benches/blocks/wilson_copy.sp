Heater mirror 1:100 copy into rset
.include benches/lib/sources.spice
.option method=gear reltol=1e-5

* supply and bias
vsup vdd 0 {vdd}
xref vdd ibias refsrc iset=10u
xbias vdd 0 ibias vbn vbp bias

* mirror, iin sunk by the quad stand-in, out and rset at one forced voltage
xdut vdd 0 iin iin out vbn vbp rset wilson
vmi iin iin_m 0
isink iin_m 0 dc 193u
rsink iin_m 0 20meg
vmo out force 0
vmr rset force 0
vout force 0 dc 0.207

.control
* copy at the 100 ohm film at zero flow, 1.93 mA at 0.207 V, where the sigma is taken
op
let copy_err_pct = 100*(i(vmo)/(100*i(vmr)) - 1)
let iout_ma = i(vmo)*1000
let irset_ua = i(vmr)*1e6
echo "I(out) $&iout_ma mA, I(rset) $&irset_ua uA at $&v(out) V"
echo "copy_err_pct = $&copy_err_pct"

* ratio over I(out) 0.2 mA to 3.2 mA and V(out) 0.2 V to 1.5 V
* Judge only points within 1.2 mW, because the limit folds back as V(out) rises.
dc isink 20u 320u 20u vout 0.2 1.5 0.1
let err = 100*(i(vmo)/(100*i(vmr)) - 1)
let inside = (i(vmo)*v(out)) le 1.2e-3
let dev = abs(err)*inside
let copy_err_max_pct = vecmax(dev)
let err_min = vecmin(err*inside + 100*(1 - inside))
let err_max = vecmax(err*inside - 100*(1 - inside))
echo "signed error within 1.2 mW from $&err_min % to $&err_max %"
echo "copy_err_max_pct = $&copy_err_max_pct"
.endc
.end
