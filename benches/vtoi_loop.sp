* Return ratio of the V-to-I loop

.include benches/lib/sources.spice
.include benches/lib/loop_margin.spice
.include benches/lib/fixture.spice
.include benches/lib/heater.spice
.include blocks/saaflowheater.spice
.param rh=1k
.include benches/lib/drive.spice
xdut vdd 0 heat hsense vctrl iref2 ibias t4 t3 t2 t1 t0 mode rset cct i1 i1 iref2 i3 i3 xgate xgate vdrv vgate cct saaflowheater_open

* Tian probe: series voltage from the OTA's output into the pass gate, current into the gate
vprobe vdrv vgate dc 0 ac 0
iprobe 0 vgate dc 0 ac 0

.include benches/lib/corner_start.spice

.control
* Set the power, then inject voltage and current in turn
foreach ctrl 1 0.05
  alter vctrl dc = $ctrl
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 10 10g
  let vfwd = v(vgate)
  let vret = v(vdrv)
  set first = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 10 10g
  let tv = -{$first}.vret/{$first}.vfwd
  let ti = -i(vprobe)/(1 + i(vprobe))
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180*cph(loop)/pi
  meas ac ugf_hz when loop_db=0 fall=last
  meas ac phase_deg find loop_deg when loop_db=0 fall=last
  let pm = margin_deg(phase_deg)
  let dc_db = loop_db[0]
  if $ctrl = 1
    echo pm_1v_deg = $&pm
    echo ugf_1v_hz = $&ugf_hz
    set pm_first = "$&pm"
  else
    echo pm_50mv_deg = $&pm
    echo ugf_50mv_hz = $&ugf_hz
    let pm_min_deg = pm
    if pm_min_deg > $pm_first
      let pm_min_deg = $pm_first
    end
    echo pm_min_deg = $&pm_min_deg
  end
end
.endc
.end
