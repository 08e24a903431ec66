CCII X loop gain at the shared gate

* Sub-blocks of the core cell, so they come from their own files
.include blocks/lshift.spice
.include blocks/ccii_pair.spice
.include 'benches/lib/sources.spice'
.include benches/lib/loop_margin.spice
.option reltol=1e-4 method=gear

* supply and bias stand-in
vdd vdd 0 {vdd}
xrefn vdd vbn refsrc iset=10u
xmbn vbn vbn 0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrefp vbp 0 refsrc iset=10u
xmbp vbp vbp vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* heater voltage through the sense lead
vh vh 0 dc 0.0707
rlead vh y 0.5

* conveyor with the Tian probe between drv and gate
xls vdd 0 y x ys xs vbp lshift
xpair 0 ys xs o1 o2 vbn ccii_pair
xout vdd 0 o1 o2 x z drv gate vbn vbp ccii_out
vprobe gate drv dc 0 ac 1
iprobe 0 drv dc 0 ac 0

* R_REF, and the Z output held at the i3 level to leave the X loop alone
xrref x 0 0 rppd w=1u l=38.2u b=0
vz z 0 dc 1.8

.control
set pm_list = ( )
set pm2_list = ( )
set ugf_list = ( )
foreach vy 0.0707 1.41 1.8
  alter vh dc = $vy
  op
  let iz = 1e6 * i(vz)
  set iz_now = $&iz

  * inject voltage, then current
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1 1g
  let vd1 = v(drv)
  let vg1 = v(gate)
  set first = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1 1g

  * combine the two injections
  let tv = -{$first}.vd1 / {$first}.vg1
  let ig = -i(vprobe)
  let ti = (1 - ig) / ig
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = real(db(loop))
  let loop_ph = real(180 / pi * cph(loop))
  let logf = real(ln(frequency))

  * crossing of T at 0 dB, interpolated in log frequency
  let k = real(mean(loop_db gt 0)) * length(loop_db)
  let part = loop_db[k - 1] / (loop_db[k - 1] - loop_db[k])
  let ugf = exp(logf[k - 1] + part * (logf[k] - logf[k - 1]))
  let pm = margin_deg(loop_ph[k - 1] + part * (loop_ph[k] - loop_ph[k - 1]))

  * crossing of 2T, where T is at -6.02 dB
  let k = real(mean(loop_db gt -6.0206)) * length(loop_db)
  let part = (loop_db[k - 1] + 6.0206) / (loop_db[k - 1] - loop_db[k])
  let pm2 = margin_deg(loop_ph[k - 1] + part * (loop_ph[k] - loop_ph[k - 1]))

  let t_low = loop_db[0]
  echo "V(y) $vy V, I_Z $iz_now uA: T(1 Hz) $&t_low dB, ugf $&ugf Hz, margin $&pm deg, with 2T $&pm2 deg"
  set pm_list = ( $pm_list $&pm )
  set pm2_list = ( $pm2_list $&pm2 )
  set ugf_list = ( $ugf_list $&ugf )
end

* report the least margins and the ugf range
let pms = vector(3)
let pm2s = vector(3)
let ugfs = vector(3)
let pms[0] = $pm_list[1]
let pms[1] = $pm_list[2]
let pms[2] = $pm_list[3]
let pm2s[0] = $pm2_list[1]
let pm2s[1] = $pm2_list[2]
let pm2s[2] = $pm2_list[3]
let ugfs[0] = $ugf_list[1]
let ugfs[1] = $ugf_list[2]
let ugfs[2] = $ugf_list[3]
let pm_deg = vecmin(pms)
let pm2_deg = vecmin(pm2s)
let ugf_min_mhz = vecmin(ugfs) / 1e6
let ugf_max_mhz = vecmax(ugfs) / 1e6
print pm_deg
print pm2_deg
print ugf_min_mhz
print ugf_max_mhz
.endc
.end
