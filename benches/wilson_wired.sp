Heater mirror gain and 1:100 copy of the Wilson mirror with its drawn tap, bus and copy chain wiring

.include benches/lib/sources.spice
.include benches/lib/heater.spice
.include benches/lib/wilson_wired.spice

* supply and bias
vsup vdd 0 {vdd}
xref vdd ibias refsrc iset=10u
xbias vdd 0 ibias vbn vbp bias

* 1 mW into 100 ohm (3.16 mA), the copy into 100 times the film so that V(rset) = V(heat)
xwired vdd 0 iin_w iin_w heat_w vbn vbp rset_w wilson_wired
rcopy_w rset_w 0 10k
vmi_w iin_w iin_wm 0
isink_w iin_wm 0 dc 316u
rsink_w iin_wm 0 20meg
vmo_w heat_w heat_wm 0
xheat_w heat_wm sense_w 0 heater rh=100

* the same without wiring
xplain vdd 0 iin_p iin_p heat_p vbn vbp rset_p wilson
rcopy_p rset_p 0 10k
vmi_p iin_p iin_pm 0
isink_p iin_pm 0 dc 316u
rsink_p iin_pm 0 20meg
vmo_p heat_p heat_pm 0
xheat_p heat_pm sense_p 0 heater rh=100

.control
op
let gain_w = i(vmo_w)/i(vmi_w)/10
let gain_p = i(vmo_p)/i(vmi_p)/10
let copy_w = 100*v(rset_w)/10k/i(vmo_w)
let copy_p = 100*v(rset_p)/10k/i(vmo_p)
let gain_err_pct = 100*abs(gain_w - 1)
let gain_wiring_pct = 100*(gain_w - gain_p)
let copy_err_pct = 100*abs(copy_w - 1)
let copy_wiring_pct = 100*(copy_w - copy_p)
echo "wired: I(out) $&i(vmo_w) A at $&v(heat_w) V, V(rset) $&v(rset_w) V"
echo "plain: I(out) $&i(vmo_p) A at $&v(heat_p) V, V(rset) $&v(rset_p) V"
echo "gain_err_pct = $&gain_err_pct"
echo "gain_wiring_pct = $&gain_wiring_pct"
echo "copy_err_pct = $&copy_err_pct"
echo "copy_wiring_pct = $&copy_wiring_pct"
.endc
.end
