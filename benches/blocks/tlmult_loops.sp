tlmult servo loop gains with Tian probes

* Sub-block of the core cell, so it comes from its own file
.include blocks/tlmult.spice
.include benches/lib/sources.spice
* Shunt every node with 1 Tohm, because the self-heating npn13G2 otherwise stall the operating point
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
compose i1list values 1u 120u
compose i3list values 3u 180u
foreach n 0 1
  let i1v = i1list[$n]
  let i3v = i3list[$n]
  alterparam i1set = $&i1v
  alterparam i3set = $&i3v
  reset
  op

  echo case I1 $&i1v I3 $&i3v
  foreach loop 1 2 3

    * Inject voltage, then current, at this probe
    alter vp$loop acmag = 1
    alter ip$loop acmag = 0
    ac dec 8 100k 10g
    set first = $curplot
    let vdrive = v(i$loop)
    alter vp$loop acmag = 0
    alter ip$loop acmag = 1
    ac dec 8 100k 10g
    let iload = -i(vp$loop)
    alter ip$loop acmag = 0

    * Combine both injections into the return ratio
    * The sense side sits 1 V above the drive side in the first run. The form avoids dividing by the
    * load current, which is nearly zero into a gate.
    let tv = -{$first}.vdrive/({$first}.vdrive + 1)
    let tloop = (tv*(1 - iload) - iload)/(tv*iload + 1 + iload)
    let tmag = abs(tloop)
    let tphase = 180/pi*cph(tloop)
    let gain_low_db = db(tmag[0])
    meas ac fu when tmag=1 fall=1
    meas ac phase_u find tphase at=fu
    let pm = 180 + phase_u
    if pm > 180
      let pm = pm - 360
    end
    echo loop $loop gain_100k_db $&gain_low_db ugf_hz $&fu pm_deg $&pm
    set value = "$&pm"
    set pm$loop$n = $value
    set value = "$&fu"
    set ugf$loop$n = $value
    destroy $first $curplot
  end
end

* Report the worse end of each loop
setplot const
let pm = min($pm10, $pm11)
echo pm_i1_deg = $&pm
echo ugf_i1_low_hz = $ugf10
echo ugf_i1_high_hz = $ugf11
let pm = min($pm20, $pm21)
echo pm_i2_deg = $&pm
echo ugf_i2_low_hz = $ugf20
echo ugf_i2_high_hz = $ugf21
let pm = min($pm30, $pm31)
echo pm_i3_deg = $&pm
echo ugf_i3_low_hz = $ugf30
echo ugf_i3_high_hz = $ugf31
.endc
.end
