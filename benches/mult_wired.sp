* Multiplier unity of the quad with its drawn emitter and base wiring, I3 over 30:1 and at 1 mW

.include benches/lib/sources.spice
.include benches/lib/tlmult_wired.spice
vdd vdd 0 dc {vdd}
xibias vdd ibias refsrc iset=10u
xbias vdd 0 ibias vbn vbp bias

* Inputs through ammeters: I1 = 15 uA, I2 = 100 uA, I3 swept, each with 20 Mohm of source impedance
i1src vdd s1 dc 15u
r1src vdd s1 20meg
xi2 vdd s2 refsrc iset=100u
i3src vdd s3 dc 4.7u
r3src vdd s3 20meg
vm1 s1 i1 0
vm2 s2 i2 0
vm3 s3 i3 0

* Wilson input level at iout
viout vout 0 dc 1.0
vm4 vout iout 0
xmult vdd 0 i1 i1 i2 i2 i3 i3 iout vbn vbp tlmult_wired

.include benches/lib/corner_start.spice

.control
* Keep the bench vectors in the constant plot, where every analysis can reach them
setplot const
let error = vector(12)
let point = 0
while point < 11
  alter i3src dc = 4.7e-6*30^(point/10)
  op
  let error[point] = i(vm4)*i(vm3)/(i(vm1)*i(vm2)) - 1
  let point = point + 1
end

* Add the 1 mW point into 100 ohm, I1 = 100 uA and I3 = 31.6 uA for I_out = 316 uA
alter i1src dc = 100u
alter i3src dc = 31.6u
op
let error[11] = i(vm4)*i(vm3)/(i(vm1)*i(vm2)) - 1
let err_max_pct = 100*vecmax(abs(error))
let err_low_pct = 100*error[0]
let err_high_pct = 100*error[10]
let err_1mw_pct = 100*error[11]
print err_max_pct err_low_pct err_high_pct err_1mw_pct
.endc
.end
