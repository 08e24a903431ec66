* Return ratio at the shared gate of the X pass device and the Z copy

.include benches/lib/sources.spice
.include benches/lib/loop_margin.spice
.include benches/lib/fixture.spice
.include benches/lib/heater.spice
.include blocks/saaflowheater.spice
.param rh=1k
.include benches/lib/drive.spice
xdut vdd 0 heat hsense vctrl iref2 ibias t4 t3 t2 t1 t0 mode rset cct i1 i1 iref2 i3 i3 xdrv xgate vgate vgate cct saaflowheater_open

* Tian probe: series voltage from the amplifier's output into the gate, current into the gate
vprobe xdrv xgate dc 0 ac 0
iprobe 0 xgate dc 0 ac 0

.include benches/lib/corner_start.spice

.control
* Set the power, then inject voltage and current in turn
* Each ac analysis finds its own operating point from the transient start, so no op precedes it.
foreach ctrl 1 0.05
  alter vctrl dc = $ctrl
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 10 10g
  let vfwd = v(xgate)
  let vret = v(xdrv)
  let xshare_db = db(v(xdut.x)/(v(xdut.x) - v(hsense)))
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
    * Loop at 1 mW for the datasheet plot
    set wr_singlescale
    set wr_vecnames
    wrdata xloop.dat loop_db loop_deg
    echo pm_deg = $&pm
    echo ugf_1mw_hz = $&ugf_hz
    echo dc_1mw_db = $&dc_db
    * X path's share of the returned signal: x and hsense reach the pair through matched followers
    let dc_x_db = dc_db + {$first}.xshare_db[0]
    let dc_ratio_db = dc_db - dc_x_db
    echo dc_x_1mw_db = $&dc_x_db
    echo dc_ratio_db = $&dc_ratio_db
  else
    echo pm_50uw_deg = $&pm
    echo ugf_50uw_hz = $&ugf_hz
  end
end
.endc
.end
