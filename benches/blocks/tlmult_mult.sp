tlmult product error over I3

* Sub-block of the core cell, so it comes from its own file
.include blocks/tlmult.spice
.include benches/lib/sources.spice
* Shunt every node with 1 Tohm, because the self-heating npn13G2 otherwise stall the operating point
.option method=gear reltol=1e-4 rshunt=1e12
.param i1set=15u i3set=4.7u

vsup vdd 0 {vdd}

* Bias stand-in
xrefb vdd vbn refsrc iset=10u
xbn vbn vbn 0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbp vbp vbp vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbpn vbp vbn 0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Input currents through ammeters
xref1 vdd s1 refsrc iset={i1set}
vm1 s1 i1 0
xref2 vdd s2 refsrc iset=100u
vm2 s2 i2 0
xref3 vdd s3 refsrc iset={i3set}
vm3 s3 i3 0

* Output held near 1 V
vout iout 0 1.0
xdut vdd 0 i1 i1 i2 i2 i3 i3 iout vbn vbp tlmult

.control
compose i1list values 15u 100u 5u
compose i3list values 4.7u 5.7u 7.1u 15u 31.6u 68u 141u 180u
let err_main = 0
let err_wide = 0
let k = 0
while k < 3
  let i1v = i1list[k]
  alterparam i1set = $&i1v
  let j = 0
  while j < length(i3list)
    let i3v = i3list[j]
    let ioutv = i1v*100u/i3v

    * Take the whole I1 = 15 uA sweep and, at the other I1, the points with I_out in 15 uA to 470 uA
    let main = (k = 0) & (i3v <= 142u)
    let wide = (i3v >= 5.6u) & (ioutv >= 14.9u) & (ioutv <= 471u)
    if main | wide
      alterparam i3set = $&i3v
      reset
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
