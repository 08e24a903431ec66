* Power of the whole macro at 1 mW into 1 kohm with the default code 16, from its DC operating point

.include benches/lib/sources.spice
.include benches/lib/fixture.spice
.include benches/lib/heater.spice
.param rh=1k
.include benches/lib/drive.spice
xdut vdd 0 heat hsense vctrl iref2 ibias t4 t3 t2 t1 t0 mode rset cct saaflowheater

* Take the operating point from a transient, as every bench of the driver does
.include benches/lib/corner_start.spice

.control
op
let p_film = v(hsense)*i(vheat)
let pretrim_err_pct = 100*(p_film/1e-3 - 1)
echo "film: $&v(hsense) V, $&i(vheat) A"
echo "pretrim_err_pct = $&pretrim_err_pct"
.endc
.end
