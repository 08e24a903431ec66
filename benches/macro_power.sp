* Power of the whole macro at 1 mW into 100 ohm to 2 kohm with code 16, one DC operating point each

.include benches/lib/sources.spice
.include benches/lib/fixture.spice
.include benches/lib/heater.spice
.param rh=1k
.include benches/lib/drive.spice
xdut vdd 0 heat hsense vctrl iref2 ibias t4 t3 t2 t1 t0 mode rset cct saaflowheater

* Take the operating point from a transient, as every bench of the driver does
.include benches/lib/corner_start.spice

.control
let worst = 0
foreach rh 100 200 500 1000 2000
  alter r.xheater.rfilm = $rh
  op
  let err = 100*(v(hsense)*i(vheat)/1e-3 - 1)
  echo "film $rh ohm: power error $&err %"
  if abs(err) > abs(worst)
    let worst = err
  end
end
let err_1mw_pct = abs(worst)
echo "err_1mw_pct = $&err_1mw_pct"
.endc
.end
