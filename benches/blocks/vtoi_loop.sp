V-to-I loop gain, Tian probe between drv and gate
.include benches/lib/sources.spice
.include benches/lib/loop_margin.spice
.option method=gear reltol=1e-5

* converter with its bias, control behind 1 kohm, i1 into 1.8 V
.subckt vtoi_cell vdd drive drv gate
xref vdd ibias refsrc iset=10u
xbias vdd 0 ibias vbn vbp bias
rsrc drive vctrl 1k
xdut vdd 0 vctrl i1 drv gate vbn vbp vtoi
vi1 i1 0 1.8
.ends vtoi_cell

* supply and control level
vsup vdd 0 {vdd}
vctl drive 0 dc 0.05

* two copies, voltage injection in the first and current injection in the second
xcell_v vdd drive drv_v gate_v vtoi_cell
vprobe_v gate_v drv_v dc 0 ac 1
xcell_i vdd drive drv_i gate_i vtoi_cell
vprobe_i gate_i drv_i dc 0
iprobe_i 0 gate_i dc 0 ac 1

.control
let pm_all = vector(3)
let ugf_all = vector(3)
let gdc_all = vector(3)
let level = 0
foreach vc 0.05 1.0 0.01
  alter vctl dc = $vc
  ac dec 20 10 1g

  * return ratio
  let va = v(gate_v)
  let ia = i(vprobe_v)
  let vb = v(gate_i)
  let ib = i(vprobe_i)
  let t = -1/(1 - 1/(2*(ia*vb - va*ib) + va + ib))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tdb=0 cross=1
  meas ac phu find tph at=ugf
  let pm = margin_deg(phu)
  let gdc = tdb[0]
  let pm_all[level] = pm
  let ugf_all[level] = ugf
  let gdc_all[level] = gdc
  echo "V(vctrl) $vc V: dc loop gain $&gdc dB, unity gain $&ugf Hz, phase margin $&pm deg"
  let level = level + 1
end

* figures over 50 mV and 1 V, 10 mV printed apart
let pm_min_deg = min(pm_all[0], pm_all[1])
let ugf_min_mhz = min(ugf_all[0], ugf_all[1])/1e6
let ugf_max_mhz = max(ugf_all[0], ugf_all[1])/1e6
let gdc_min_db = min(gdc_all[0], gdc_all[1])
let pm_10mv_deg = pm_all[2]
echo "pm_min_deg = $&pm_min_deg"
echo "ugf_min_mhz = $&ugf_min_mhz"
echo "ugf_max_mhz = $&ugf_max_mhz"
echo "gdc_min_db = $&gdc_min_db"
echo "pm_10mv_deg = $&pm_10mv_deg"
.endc
.end
