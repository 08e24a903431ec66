Heater mirror and bias start-up from a supply ramp
.include benches/lib/sources.spice
.include benches/lib/heater.spice
.option method=gear reltol=1e-4

* supply ramp in 10 us, bias reference following it
vsup vdd 0 pwl(0 0 10u {vdd})
xref vdd ibias refsrc iset=10u
xbias vdd 0 ibias vbn vbp bias

* quad stand-in: 100 uA sink that follows the supply, stepped to 110 uA at 40 us
xdut vdd 0 iin iin heat vbn vbp rset wilson
bsink iin 0 i=(100u + 10u*min(1, max(0, (time-40u)/100n)))*min(1, v(vdd)/1.5)*min(1, max(0, v(iin)/0.2))
rsink iin 0 20meg
vmo heat heat_m 0
xheater heat_m sense 0 heater rh=1k

* copy into 100 times the film, as R_SET at balance
rcopy rset 0 100k

.control
tran 20n 60u
let iout = i(vmo)*1000
meas tran iout_ma find iout at=39u
let miss = abs(iout/iout_ma - 1)
meas tran settle find time when miss=0.01 fall=last to=39u
meas tran istep_peak max iout from=40u to=60u
meas tran istep_final find iout at=60u
let startup_settle_us = settle*1e6
let step_overshoot_pct = 100*(istep_peak - istep_final)/(istep_final - iout_ma)
echo "iout_ma = $&iout_ma"
echo "startup_settle_us = $&startup_settle_us"
echo "step_overshoot_pct = $&step_overshoot_pct"
.endc
.end
