CCII X error and Z/X current ratio

* Sub-blocks of the core cell, so they come from their own files
.include blocks/lshift.spice
.include blocks/ccii_pair.spice
.include 'benches/lib/sources.spice'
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

* conveyor, supply current through vblock
vblock vdd vddc dc 0
xls vddc 0 y x ys xs vbp lshift
xpair 0 ys xs o1 o2 vbn ccii_pair
xout vddc 0 o1 o2 x z gate gate vbn vbp ccii_out

* R_REF and the Z sink
vix x xr dc 0
xrref xr 0 0 rppd w=1u l=38.2u b=0
viz z zs dc 0
vz zs 0 dc 1.8

.control
* sweep the heater voltage
dc vh 0.0707 1.414 0.01
let xerr = abs(v(x) - v(y))
let xerr_max_mv = 1000 * vecmax(xerr)
print xerr_max_mv

* ratio at four X voltages
set ratios = ( )
foreach point 0.07 0.316 1.0 1.414
  alter vh dc = $point
  op
  let ratio = i(viz) / i(vix)
  set ratios = ( $ratios $&ratio )
  let ix = 1e6 * i(vix)
  echo "ix at $point V: $&ix uA"
  if $point = 1.0
    let idd = 1e6 * i(vblock)
    set idd_ua = $&idd
  end
end

* deviation from the ratio at 1.0 V
let ratio = vector(4)
let ratio[0] = $ratios[1]
let ratio[1] = $ratios[2]
let ratio[2] = $ratios[3]
let ratio[3] = $ratios[4]
let zx_dev_max_pct = 100 * vecmax(abs(ratio / ratio[2] - 1))
let idd_ua = $idd_ua
echo "I_Z/I_X at 0.07, 0.316, 1.0, 1.414 V: $ratios"
print zx_dev_max_pct
print idd_ua
.endc
.end
