* Multiplier unity of the core, I3 over 30:1

.include benches/lib/sources.spice
vdd vdd 0 dc {vdd}
xibias vdd ibias refsrc iset=10u
xbias vdd 0 ibias vbn vbp bias

* Inputs through ammeters: I1 = 15 uA, I2 = 100 uA, I3 swept with 20 Mohm of source impedance
xi1 vdd s1 refsrc iset=15u
xi2 vdd s2 refsrc iset=100u
i3src vdd s3 dc 4.7u
r3src vdd s3 20meg
vm1 s1 i1 0
vm2 s2 i2 0
vm3 s3 i3 0

* Wilson input level at iout, follower inputs and pair loads at mid-range levels
viout vout 0 dc 1.0
vm4 vout iout 0
vy y 0 dc 0.5
vx x 0 dc 0.5
vo1 o1 0 dc 2.0
vo2 o2 0 dc 2.0
xcore vdd 0 i1 i1 i2 i2 i3 i3 iout y x o1 o2 vbn vbp core

.include benches/lib/corner_start.spice

.control
* Keep the bench vectors in the constant plot, where every analysis can reach them
setplot const
let error = vector(11)
let point = 0
while point < 11
  alter i3src dc = 4.7e-6*30^(point/10)
  op
  let error[point] = i(vm4)*i(vm3)/(i(vm1)*i(vm2)) - 1
  let point = point + 1
end
let err_max_pct = 100*vecmax(abs(error))
let err_low_pct = 100*error[0]
let err_high_pct = 100*error[10]
print err_max_pct err_low_pct err_high_pct
.endc
.end
