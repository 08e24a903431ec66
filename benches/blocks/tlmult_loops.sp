tlmult servo loop gains with Tian probes
.include benches/lib/sources.spice
.option method=gear reltol=1e-4 rshunt=1e12
.param i1set=1u i3set=3u

vsup vdd 0 {vdd}

* Bias stand-in
xrefb vdd vbn refsrc iset=10u
xbn vbn vbn 0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbp vbp vbp vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbpn vbp vbn 0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Input currents
xref1 vdd i1 refsrc iset={i1set}
xref2 vdd i2 refsrc iset=100u
xref3 vdd i3 refsrc iset={i3set}
vout iout 0 1.0

* Tian probes, one per servo loop
vp1 i1s i1 dc 0 ac 0
ip1 0 i1 dc 0 ac 0
vp2 i2s i2 dc 0 ac 0
ip2 0 i2 dc 0 ac 0
vp3 i3s i3 dc 0 ac 0
ip3 0 i3 dc 0 ac 0

xdut vdd 0 i1 i1s i2 i2s i3 i3s iout vbn vbp tlmult

.control
let pm_worst = 1000
compose i1list values 1u 120u
compose i3list values 3u 180u
let n = 0
while n < 2
  let i1v = i1list[n]
  let i3v = i3list[n]
  alterparam i1set = $&i1v
  alterparam i3set = $&i3v
  reset
  op
  echo case I1 $&i1v I3 $&i3v
  foreach loop 1 2 3

    * Inject voltage, then current, at this probe
    alter @vp$loop[acmag] = 1
    alter @ip$loop[acmag] = 0
    ac dec 10 1k 10g
    let vdrive = v(i$loop)
    let vsense = v(i$loop\s)
    alter @vp$loop[acmag] = 0
    alter @ip$loop[acmag] = 1
    ac dec 10 1k 10g
    let iload = -i(vp$loop)
    alter @ip$loop[acmag] = 0

    * Combine both injections into the return ratio
    let tv = -ac1.vdrive/ac1.vsense
    let ti = -(iload - 1)/iload
    let tloop = (tv*ti - 1)/(tv + ti + 2)
    let tmag = abs(tloop)
    let tphase = 180/pi*cph(tloop)
    let dc_gain_db = db(tmag[0])
    meas ac fu when tmag=1 fall=1
    meas ac phase_u find tphase at=fu
    let pm = 180 + phase_u
    if pm > 180
      let pm = pm - 360
    end
    echo loop $loop dc_gain_db $&dc_gain_db ugf_hz $&fu pm_deg $&pm
    if n = 0
      let pm_i$loop\_low = pm
      let ugf_i$loop\_low = fu
    else
      let pm_i$loop\_high = pm
      let ugf_i$loop\_high = fu
    end
    destroy ac1 ac2
  end
  let n = n + 1
end

* Report the worse end of each loop
foreach loop 1 2 3
  let pmmin = min(pm_i$loop\_low, pm_i$loop\_high)
  echo pm_i$loop\_deg = $&pmmin
  echo ugf_i$loop\_low_hz = $&ugf_i$loop\_low
  echo ugf_i$loop\_high_hz = $&ugf_i$loop\_high
end
.endc
.end
