* Control voltage selector error, supply and loop margin
.include benches/lib/sources.spice
.include benches/lib/loop_margin.spice
.option method=gear reltol=1e-5 abstol=1e-14

* supply and bias
vsup vdd 0 {vdd}
xref vdd ibias refsrc iset=10u
xbias vdd 0 ibias vbn vbp bias

* selector, vctrl behind 1 kohm, cct forced, vin on the V-to-I gate load
* The pulse on vcct is flat until the step case sets its second level.
vmeas vdd vdd_dut 0
vmode mode 0 dc 0
vctl drive 0 dc 0.5 ac 0
rsrc drive vctrl 1k
vcct cct 0 dc 0.5 ac 0 pulse(0.5 0.5 1u 10n 10n 20u 40u)
xdut vdd_dut 0 mode vctrl cct vin vbn vbp ctsel
xc_load vin 0 cap_cmim w=57.7u l=57.7u

.control
* CP mode, supply, vin against vctrl and the current into vctrl
op
let idd_cp_ua = 1e6*i(vmeas)
echo "idd_cp_ua = $&idd_cp_ua"
dc vctl 0.05 1.0 0.01
let cp_err_uv = 1e6*vecmax(abs(v(vin) - v(vctrl)))
let cp_ileak_pa = 1e12*vecmax(abs(i(vctl)))
echo "cp_err_uv = $&cp_err_uv"
echo "cp_ileak_pa = $&cp_ileak_pa"

* CT mode, supply and offset with each input selected at 0.5 V
alter vmode dc = $&v(vdd)
alter vctl dc = 1.0
alter vcct dc = 0.5
op
let idd_ua = 1e6*i(vmeas)
echo "idd_ua = $&idd_ua"
set vos_cct = "$&v(vin)"
alter vctl dc = 0.5
alter vcct dc = 1.0
op
let vos_mv = 1000*max(abs($vos_cct - 0.5), abs(v(vin) - v(vctrl)))
echo "vos_mv = $&vos_mv"

* CT mode, vin against the lower input over the grid
* Points with the inputs within 0.2 V of each other are left out of ct_err_mv.
dc vcct 0.02 1.0 0.02 vctl 0.02 1.0 0.07
let low = v(cct)*(v(cct) le v(vctrl)) + v(vctrl)*(v(cct) gt v(vctrl))
let far = abs(v(cct) - v(vctrl)) ge 0.2
let err = 1000*abs(v(vin) - low)*far
let ct_err_mv = vecmax(err)
let vin_min_mv = 1000*vecmin(v(vin))
let worst = vecmax((err ge ct_err_mv)*vector(length(err)))
let worst_cct = v(cct)[worst]
let worst_vctrl = v(vctrl)[worst]
echo "ct_err_mv = $&ct_err_mv"
echo "worst at cct $&worst_cct V, vctrl $&worst_vctrl V; lowest vin $&vin_min_mv mV"

* CT mode, inputs equal
* Both input devices then share the tail, so vin sits below them by about n UT ln 2.
foreach vx 0.05 0.5 1.0
  alter vctl dc = $vx
  alter vcct dc = $vx
  op
  let near = 1000*(v(vin) - v(cct))
  echo "inputs at $vx V: vin $&near mV off"
  if $?ct_near
    if abs(near) gt abs($ct_near)
      set ct_near = "$&near"
    end
  else
    set ct_near = "$&near"
  end
end
echo "ct_near_mv = $ct_near"

* CT mode, loop gain of the buffer from its closed-loop response
* The buffer is a unity-gain loop, so the loop gain is T/(1 - T) with T its response from
* the selected input to its output. Each case drives only the selected input.
set pm_cases = 0
foreach case 1 2 3
  if $case = 1
    alter vctl dc = 1.0
    alter vctl acmag = 0
    alter vcct dc = 0.05
    alter vcct acmag = 1
  end
  if $case = 2
    alter vcct dc = 0.5
  end
  if $case = 3
    alter vcct dc = 1.5
    alter vcct acmag = 0
    alter vctl dc = 1.0
    alter vctl acmag = 1
  end
  ac dec 20 1k 100meg
  if $case = 3
    let t = v(xdut.out)/v(vctrl)
  else
    let t = v(xdut.out)/v(cct)
  end
  let loop = t/(1 - t)
  let loop_db = db(loop)
  let loop_deg = 180*cph(loop)/pi
  let low_db = loop_db[0]

  * mark the crossing unmeasured until meas overwrites it
  let f_unity = -1
  meas ac f_unity when loop_db=0 fall=last
  if f_unity gt 0
    meas ac phase_unity find loop_deg at=f_unity
    let pm = margin_deg(phase_unity)
    let f_khz = f_unity/1000
    echo "case $case: $&low_db dB at 1 kHz, crosses 0 dB at $&f_khz kHz, phase margin $&pm deg"
    let cases = $pm_cases + 1
    set pm_cases = "$&cases"
    if $?pm_min
      if pm lt $pm_min
        set pm_min = "$&pm"
      end
      if f_khz lt $ugf_min
        set ugf_min = "$&f_khz"
      end
    else
      set pm_min = "$&pm"
      set ugf_min = "$&f_khz"
    end
  else
    echo "case $case: $&low_db dB at 1 kHz, no crossing of 0 dB"
  end
end
if $pm_cases = 3
  echo "pm_deg = $pm_min"
  echo "ugf_khz = $ugf_min"
else
  echo "pm_deg not measured: $pm_cases of 3 cases crossed 0 dB"
end

* CT mode, 20 mV step on cct at 0.5 V
alter vctl dc = 1.0
alter vctl acmag = 0
alter vcct dc = 0.5
alter vcct acmag = 0
alter @vcct[pulse] = [ 0.5 0.52 1u 10n 10n 20u 40u ]
tran 5n 20u
meas tran vin_start find v(vin) at=0.9u
meas tran vin_peak max v(vin) from=1u to=20u
meas tran vin_end find v(vin) at=19.5u
let step_mv = 1000*(vin_end - vin_start)
echo "step on vin $&step_mv mV"
if abs(step_mv - 20) lt 1
  let step_overshoot_pct = 100*(vin_peak - vin_end)/(vin_end - vin_start)
  echo "step_overshoot_pct = $&step_overshoot_pct"
else
  echo "step_overshoot_pct not measured: vin did not follow the step"
end
.endc
.end
