tlmult product error over I3, core cell

.include benches/lib/sources.spice
* Shunt every node with 1 Tohm, because the self-heating npn13G2 otherwise stall the operating point
.option rshunt=1e12
vdd vdd 0 dc {vdd}
xibias vdd ibias refsrc iset=10u
xbias vdd 0 ibias vbn vbp bias

* Input currents through ammeters, with 20 Mohm of source impedance
i1src vdd s1 dc 15u
r1src vdd s1 20meg
vm1 s1 i1 0
xref2 vdd s2 refsrc iset=100u
vm2 s2 i2 0
i3src vdd s3 dc 15u
r3src vdd s3 20meg
vm3 s3 i3 0

* Wilson input level at iout, follower inputs and pair loads at mid-range levels
vout iout 0 1.0
vy y 0 dc 0.5
vx x 0 dc 0.5
vo1 o1 0 dc 2.0
vo2 o2 0 dc 2.0
xcore vdd 0 i1 i1 i2 i2 i3 i3 iout y x o1 o2 vbn vbp core

.include benches/lib/corner_start.spice

.control
* Keep the bench vectors in the constant plot, where every analysis can reach them
setplot const
compose i1list values 15u 100u 5u
compose i3list values 4.7u 5.7u 7.1u 15u 31.6u 68u 141u 180u
let err_main = 0
let err_wide = 0
let k = 0
while k < 3
  let i1v = i1list[k]
  alter i1src dc = $&i1v
  let j = 0
  while j < length(i3list)
    let i3v = i3list[j]
    let ioutv = i1v*100u/i3v

    * Take the whole I1 = 15 uA sweep and, at the other I1, the points with I_out in 15 uA to 470 uA
    let main = (k = 0) & (i3v <= 142u)
    let wide = (i3v >= 5.6u) & (ioutv >= 14.9u) & (ioutv <= 471u)
    if main | wide
      alter i3src dc = $&i3v
      op

      * A point that did not converge reads as 100 percent
      let ratio = 0
      let ratio = -i(vout)*i(vm3)/(i(vm1)*i(vm2))
      let err = 100*abs(ratio - 1)
      echo point I1 $&i1v I3 $&i3v error_pct $&err
      if main & (err > err_main)
        let err_main = err
      end
      if wide & (err > err_wide)
        let err_wide = err
      end
    end
    let j = j + 1
  end
  let k = k + 1
end
echo err_max_pct = $&err_main
echo err_wide_pct = $&err_wide
.endc
.end
