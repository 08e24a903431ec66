* Trim law over all 32 codes at 1 mW into 1 kohm

.include benches/lib/sources.spice
.include benches/lib/fixture.spice
.include benches/lib/heater.spice
.include blocks/saaflowheater.spice
.param rh=1k
.include benches/lib/drive.spice
xdut vdd 0 heat hsense vctrl iref2 ibias t4 t3 t2 t1 t0 saaflowheater

.include benches/lib/corner_start.spice

.control
* Keep the bench vectors in the constant plot, where every analysis can reach them
setplot const
let power = vector(32)
let code = 0
while code < 32
  alter vbit4 dc = floor(code/16)
  alter vbit3 dc = floor(code/8) - 2*floor(code/16)
  alter vbit2 dc = floor(code/4) - 2*floor(code/8)
  alter vbit1 dc = floor(code/2) - 2*floor(code/4)
  alter vbit0 dc = code - 2*floor(code/2)
  op
  let power[code] = v(hsense)*i(vheat)
  let code = code + 1
end

* Span and largest step against P(16)
let p16_mw = 1e3*power[16]
let span_pct = 100*(vecmax(power) - vecmin(power))/power[16]
let step_max_pct = 100*vecmax(abs(power[1,31]/power[0,30] - 1))
print p16_mw span_pct step_max_pct

* Law for the datasheet plot, in a plot of its own, since wrdata needs the code as its scale
setplot new
let trim_code = vector(32)
let trim_power = power
setscale trim_code
set wr_singlescale
set wr_vecnames
wrdata trim.dat trim_power
.endc
.end
