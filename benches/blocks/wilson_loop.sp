* Wilson mirror input loop, Tian probe between iin and the output gates

.include benches/lib/sources.spice
.include benches/lib/loop_margin.spice
.include benches/lib/heater.spice
* Shunt every node with 1 Tohm, because without it the ac analysis at ss_cold linearized the quad
* into a positive loop gain that the operating point does not have
.option rshunt=1e12
vdd vdd 0 dc {vdd}
xibias vdd ibias refsrc iset=10u
xbias vdd 0 ibias vbn vbp bias

* Quad inputs for 1 mW into 100 ohm, with 20 Mohm of source impedance
i1src vdd i1 dc 100u
r1src vdd i1 20meg
xi2 vdd i2 refsrc iset=100u
i3src vdd i3 dc 31.6u
r3src vdd i3 20meg

* Follower inputs and pair loads at mid-range levels
vy y 0 dc 0.5
vx x 0 dc 0.5
vo1 o1 0 dc 2.0
vo2 o2 0 dc 2.0
xcore vdd 0 i1 i1 i2 i2 i3 i3 iout y x o1 o2 vbn vbp core

* Mirror into the bench heater, whose resistance is the level of rset, and its copy into 100 times that
vload rset 0 dc 100
xwilson vdd 0 iout iins heat vbn vbp rcopy wilson
bset rcopy 0 i=v(rcopy)/(100*v(rset))
xheater heat hsense 0 rset heater_ctl

* Tian probe: series voltage from the input node into the output gates, current into the gates
vprobe iout iins dc 0 ac 0
iprobe 0 iins dc 0 ac 0

.include benches/lib/corner_start.spice

.control
* Keep the bench vectors in the constant plot, where every analysis can reach them
setplot const
compose i1list values 100u 5u
compose loadlist values 100 2000
let pm = vector(2)
let ugf = vector(2)
foreach case 0 1

  * Set I1 and the heater to this end of the range
  let i1end = i1list[$case]
  let loadend = loadlist[$case]
  alter i1src dc = $&i1end
  alter vload dc = $&loadend
  op
  let iheat_ma = 1e3*v(hsense)/loadend
  echo case R_H $&loadend: V(iin) $&v(iout) V, I(heat) $&iheat_ma mA

  * Inject voltage, then current
  alter vprobe acmag = 1
  ac dec 10 10k 3g
  let vfwd = v(iins)
  let vret = v(iout)
  set first = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 10 10k 3g
  alter iprobe acmag = 0

  * Combine both injections into the return ratio (Middlebrook)
  let tv = -{$first}.vret/{$first}.vfwd
  let ti = -i(vprobe)/(1 + i(vprobe))
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  let tloop_db = db(tloop)
  let tloop_deg = 180*cph(tloop)/pi
  meas ac ugf_hz when tloop_db=0 fall=last
  meas ac phase_deg find tloop_deg when tloop_db=0 fall=last
  let pm[$case] = margin_deg(phase_deg)
  let ugf[$case] = ugf_hz
  let low_db = tloop_db[0]
  echo loop: $&low_db dB at 10 kHz, unity gain at $&ugf_hz Hz
  destroy $first
end

* Report both ends of the input current
setplot const
let pm_deg = min(pm[0], pm[1])
let pm_316ua_deg = pm[0]
let pm_15ua_deg = pm[1]
let ugf_316ua_hz = ugf[0]
let ugf_15ua_hz = ugf[1]
print pm_deg pm_316ua_deg pm_15ua_deg ugf_316ua_hz ugf_15ua_hz
.endc
.end
