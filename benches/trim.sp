* Trim law over all 32 codes at 1 mW into 1 kohm

.include benches/lib/sources.spice
.include benches/lib/fixture.spice
.include benches/lib/heater.spice
.include blocks/saaflowheater.spice
.param rh=1k

* Drive as in benches/lib/drive.spice, with code 16 at the start
* The control block replaces each bit's PWL by its staircase. Keep the dc values at code 16, because
* ngspice takes a source's dc value for the operating point.
vdd vdd 0 dc {vdd}
vctrl ctrl 0 dc 1
vbit4 bit4 0 dc 1 pwl(0 1 1 1)
vbit3 bit3 0 dc 0 pwl(0 0 1 0)
vbit2 bit2 0 dc 0 pwl(0 0 1 0)
vbit1 bit1 0 dc 0 pwl(0 0 1 0)
vbit0 bit0 0 dc 0 pwl(0 0 1 0)
xfixture vdd ctrl bit4 bit3 bit2 bit1 bit0 vctrl iref2 ibias t4 t3 t2 t1 t0 fixture
vlmode lmode 0 dc 0
xctpins vdd lmode mode rset cct ctpins
vheat heat film 0
xheater film hsense 0 heater rh={rh}
xdut vdd 0 heat hsense vctrl iref2 ibias t4 t3 t2 t1 t0 mode rset cct saaflowheater

.include benches/lib/corner_start.spice

.control
* Hold each code for one step
* Keep the step length on this one line, which make opcheck doubles with sed to show that every code
* has settled.
let step_time = 40u
let edge = 1u
let codes = 32

* Walk the codes in Gray order, so that one bit changes at each step
* Step k holds code k xor k/2, and the last step returns to code 16, the code of the start.
let step_index = vector(codes)
let gray_code = 0*step_index
let weight = 1
while weight < codes
  let gray_code = gray_code + weight*abs(floor(step_index/weight) - 3*floor(step_index/(2*weight)) + 2*floor(step_index/(4*weight)))
  let weight = 2*weight
end

* Build each bit's staircase
* At the start of every step the bit ramps in edge from its level in the step before to its own.
foreach bit 4 3 2 1 0
  let level = floor(gray_code/2^$bit) - 2*floor(gray_code/2^($bit + 1))
  let wave = vector(4*codes)
  let previous = level[codes - 1]
  let step = 0
  while step < codes
    let wave[4*step] = step*step_time
    let wave[4*step + 1] = previous
    let wave[4*step + 2] = step*step_time + edge
    let wave[4*step + 3] = level[step]
    let previous = level[step]
    let step = step + 1
  end
  alter vbit$bit pwl = wave
end

* Keep the bench vectors in the constant plot, where every analysis can reach them
setplot const
let power = vector(codes)
let settle = vector(codes)

* Run the staircase from the transient operating point at code 16
let stop_time = codes*step_time
tran 50n $&stop_time 0 0.5u
let heater_power = v(hsense)*i(vheat)
let start_power = heater_power[0]

* Read each code at the end of its step, and at half the step for the settling figure
* meas keeps only seven digits, so it reads the power relative to the start, which leaves it about 1e-7 of
* P(16) in place of 1e-6.
let power_shift = heater_power/start_power - 1
let step = 0
while step < codes
  let code = gray_code[step]
  let end_time = (step + 1)*step_time
  let half_time = (step + 0.5)*step_time
  meas tran end_shift find power_shift at=$&end_time
  meas tran half_shift find power_shift at=$&half_time
  let power[code] = start_power*(1 + end_shift)
  let settle[code] = abs(end_shift - half_shift)/(1 + end_shift)
  let step = step + 1
end

* Report the settling and the return to code 16
let step_us = 1e6*step_time
let settle_pct = 100*vecmax(settle)
let return_pct = 100*(power[16]/start_power - 1)
echo "trim: $&codes codes along one transient, each read $&step_us us after its change"
echo "trim: largest change from half the step to its end $&settle_pct %"
echo "trim: code 16 returns $&return_pct % off its operating point"

* Span and largest step against P(16)
let p16_mw = 1e3*power[16]
let span_pct = 100*(vecmax(power) - vecmin(power))/power[16]
let step_max_pct = 100*vecmax(abs(power[1,31]/power[0,30] - 1))
print p16_mw span_pct step_max_pct settle_pct

* Write the law for the datasheet plot, in a plot of its own, since wrdata needs the code as its scale
setplot new
let trim_code = vector(32)
let trim_power = power
setscale trim_code
set wr_singlescale
set wr_vecnames
wrdata trim.dat trim_power
.endc
.end
