* Trim law over all 32 codes at 1 mW into 1 kohm

.include benches/lib/sources.spice
.include benches/lib/fixture.spice
.include benches/lib/heater.spice
.include blocks/saaflowheater.spice
.param rh=1k

* Drive as in benches/lib/drive.spice, but each trim bit is its own source plus bit k of the Gray code of v(idx)
* A dc sweep of idx then steps through every code with one bit changed at a time, and idx = 0 leaves the
* bits to vbit4 .. vbit0.
vdd vdd 0 dc {vdd}
vctrl ctrl 0 dc 1
vbit4 set4 0 dc 1
vbit3 set3 0 dc 0
vbit2 set2 0 dc 0
vbit1 set1 0 dc 0
vbit0 set0 0 dc 0
vidx idx 0 dc 0
bbit4 bit4 0 v=v(set4) + abs(floor((v(idx)+0.5)/16) - 2*floor((v(idx)+0.5)/32) - floor((v(idx)+0.5)/32) + 2*floor((v(idx)+0.5)/64))
bbit3 bit3 0 v=v(set3) + abs(floor((v(idx)+0.5)/8) - 2*floor((v(idx)+0.5)/16) - floor((v(idx)+0.5)/16) + 2*floor((v(idx)+0.5)/32))
bbit2 bit2 0 v=v(set2) + abs(floor((v(idx)+0.5)/4) - 2*floor((v(idx)+0.5)/8) - floor((v(idx)+0.5)/8) + 2*floor((v(idx)+0.5)/16))
bbit1 bit1 0 v=v(set1) + abs(floor((v(idx)+0.5)/2) - 2*floor((v(idx)+0.5)/4) - floor((v(idx)+0.5)/4) + 2*floor((v(idx)+0.5)/8))
bbit0 bit0 0 v=v(set0) + abs(floor(v(idx)+0.5) - 2*floor((v(idx)+0.5)/2) - floor((v(idx)+0.5)/2) + 2*floor((v(idx)+0.5)/4))
xfixture vdd ctrl bit4 bit3 bit2 bit1 bit0 vctrl iref2 ibias t4 t3 t2 t1 t0 fixture
vlmode lmode 0 dc 0
xctpins vdd lmode mode rset cct ctpins
vheat heat film 0
xheater film hsense 0 heater rh={rh}
xdut vdd 0 heat hsense vctrl iref2 ibias t4 t3 t2 t1 t0 mode rset cct saaflowheater

.include benches/lib/corner_start.spice

.control
op
* Keep the bench vectors in the constant plot, where every analysis can reach them
setplot const
let power = vector(32)
let exact = vector(32)*0
let code = 0

* Sweep every code, each from the operating point of the code before
* These points are only a guide: a dc solution from a neighbouring code can sit a few 1e-5 of the power away
* from the transient operating point, which is as large as a tenth of trim_step's margin.
alter vbit4 dc = 0
dc vidx 0 31 1
let gray_code = 16*v(bit4) + 8*v(bit3) + 4*v(bit2) + 2*v(bit1) + v(bit0)
let gray_power = v(hsense)*i(vheat)
let index = 0
while index < 32
  let code = gray_code[index]
  let power[code] = gray_power[index]
  let index = index + 1
end

* Mark both ends, code 16 and every pair whose step is within 0.03% of the largest
let step = power[1,31]/power[0,30] - 1
let near = vecmax(abs(step)) - 3e-4
let exact[0] = 1
let exact[16] = 1
let exact[31] = 1
let index = 0
while index < 31
  if abs(step[index]) ge near
    let exact[index] = 1
    let exact[index+1] = 1
  end
  let index = index + 1
end

* Take the marked codes from their own transient operating points
alter vidx dc = 0
let code = 0
while code < 32
  if exact[code] eq 1
    alter vbit4 dc = floor(code/16)
    alter vbit3 dc = floor(code/8) - 2*floor(code/16)
    alter vbit2 dc = floor(code/4) - 2*floor(code/8)
    alter vbit1 dc = floor(code/2) - 2*floor(code/4)
    alter vbit0 dc = code - 2*floor(code/2)
    op
    let power[code] = v(hsense)*i(vheat)
  end
  let code = code + 1
end
let exact_count = mean(exact)*length(exact)
echo "trim: $&exact_count codes from their own operating points, the others from the dc sweep"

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
