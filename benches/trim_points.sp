* Trim law with every code from its own operating point

.include benches/lib/sources.spice
.include benches/lib/fixture.spice
.include benches/lib/heater.spice
.include blocks/saaflowheater.spice
.param rh=1k

* Same circuit as benches/trim.sp, so that a seed draws the same mismatch in both
vdd vdd 0 dc {vdd}
vctrl ctrl 0 dc 1
vbit4 bit4 0 dc 1
vbit3 bit3 0 dc 0
vbit2 bit2 0 dc 0
vbit1 bit1 0 dc 0
vbit0 bit0 0 dc 0
xfixture vdd ctrl bit4 bit3 bit2 bit1 bit0 vctrl iref2 ibias t4 t3 t2 t1 t0 fixture
vlmode lmode 0 dc 0
xctpins vdd lmode mode rset cct ctpins
vheat heat film 0
xheater film hsense 0 heater rh={rh}
xdut vdd 0 heat hsense vctrl iref2 ibias t4 t3 t2 t1 t0 mode rset cct saaflowheater

.include benches/lib/corner_start.spice

.control
* Keep the bench vectors in the constant plot, where every analysis can reach them
setplot const
let codes = 32
let power = vector(codes)

* Set each code and take its own transient operating point
let code = 0
while code < codes
  alter vbit4 dc = floor(code/16)
  alter vbit3 dc = floor(code/8) - 2*floor(code/16)
  alter vbit2 dc = floor(code/4) - 2*floor(code/8)
  alter vbit1 dc = floor(code/2) - 2*floor(code/4)
  alter vbit0 dc = code - 2*floor(code/2)
  op
  let power[code] = v(hsense)*i(vheat)
  echo "trim_points: code $&code done"
  let code = code + 1
end

* Span and largest step against P(16)
let p16_mw = 1e3*power[16]
let span_pct = 100*(vecmax(power) - vecmin(power))/power[16]
let step_max_pct = 100*vecmax(abs(power[1,31]/power[0,30] - 1))
print p16_mw span_pct step_max_pct

* Write the law for saaflow.trimcheck, in a plot of its own, since wrdata needs the code as its scale
setplot new
let trim_code = vector(codes)
let trim_power = power
setscale trim_code
set wr_singlescale
set wr_vecnames
wrdata trim_points.dat trim_power
.endc
.end
