* V-to-I error and linearity
.include benches/lib/sources.spice
.option method=gear reltol=1e-5

* supply and bias
vsup vdd 0 {vdd}
xref vdd ibias refsrc iset=10u
xbias vdd 0 ibias vbn vbp bias

* control voltage behind 1 kohm
vctl drive 0 dc 0.05
rsrc drive vctrl 1k

* converter, loop closed, i1 into 1.8 V
vmeas vdd vdd_dut 0
xdut vdd_dut 0 vctrl i1 gate gate vbn vbp vtoi
vi1 i1 0 1.8

* R1 reference, two of the same rppd units, biased at V(vctrl)
evref rref 0 vctrl 0 1
vrref rref rtop 0
xr_ref1 rtop rmid 0 rppd w=1u l=19.2u
xr_ref2 rmid 0 0 rppd w=1u l=19.2u

.control
* operating point at 1 V
alter vctl dc = 1.0
op
echo "operating point at V(vctrl) = 1 V"
print v(gate) v(xdut.f) v(xdut.k) v(xdut.pb) v(xdut.fold1) v(xdut.fold2) v(xdut.tail) v(xdut.vcn)
let idd_ua = i(vmeas)*1e6
let i1_ua = i(vi1)*1e6
echo "idd_vtoi_ua = $&idd_ua"
echo "i1_1v_ua = $&i1_ua"

* sweep 10 mV to 1.2 V
dc vctl 0.01 1.2 0.01
let r1 = v(vctrl)/i(vrref)
let i1 = i(vi1)
let verr = v(vctrl) - i1*r1
let gain = i1*r1/v(vctrl)
meas dc verr50 find verr at=0.05
meas dc verr10 find verr at=0.01
meas dc verr1000 find verr at=1.0
meas dc gain1v find gain at=1.0
let lin = 100*abs(gain/gain1v - 1)
let lin_win = lin[4,99]
let ilin_err_max_pct = vecmax(lin_win)
let verr50_mv = verr50*1000
let verr10_mv = verr10*1000
let verr1000_mv = verr1000*1000
let gain_err_1v_pct = 100*(gain1v - 1)
echo "verr50_mv = $&verr50_mv"
echo "verr10_mv = $&verr10_mv"
echo "verr1000_mv = $&verr1000_mv"
echo "gain_err_1v_pct = $&gain_err_1v_pct"
echo "ilin_err_max_pct = $&ilin_err_max_pct"
* I1 against the i1 pin voltage, 1.0 V to vdd - 0.7 V
foreach vc 0.05 1.0
  alter vctl dc = $vc
  alter vi1 dc = 1.0
  op
  let vtop = v(vdd) - 0.7
  set ilow = "$&i(vi1)"
  set vtop = "$&vtop"
  alter vi1 dc = $vtop
  op
  let swing = 100*abs(i(vi1)/$ilow - 1)
  set swing_$vc = "$&swing"
  echo "V(vctrl) $vc V: I1 moves $&swing % from i1 = 1.0 V to $vtop V"
end
let i1_pin_err_max_pct = max($swing_0.05, $swing_1.0)
echo "i1_pin_err_max_pct = $&i1_pin_err_max_pct"
.endc
.end
