* Quad servo loop gains of the core, Tian probes at i1s, i2s and i3s

.include benches/lib/sources.spice
.include benches/lib/loop_margin.spice
* Shunt every node with 1 Tohm, because without it the ac analysis at ss_cold linearized the quad
* into a positive loop gain that the operating point does not have
.option rshunt=1e12
vdd vdd 0 dc {vdd}
xibias vdd ibias refsrc iset=10u
xbias vdd 0 ibias vbn vbp bias

* Input currents with 20 Mohm of source impedance
i1src vdd i1 dc 15u
r1src vdd i1 20meg
xi2 vdd i2 refsrc iset=100u
i3src vdd i3 dc 31.6u
r3src vdd i3 20meg

* Wilson input level at iout, follower inputs and pair loads at mid-range levels
viout iout 0 dc 1.0
vy y 0 dc 0.5
vx x 0 dc 0.5
vo1 o1 0 dc 2.0
vo2 o2 0 dc 2.0

* Tian probes: series voltage from each input node into its sense gate, current into the gate
vp1 i1 i1s dc 0 ac 0
ip1 0 i1s dc 0 ac 0
vp2 i2 i2s dc 0 ac 0
ip2 0 i2s dc 0 ac 0
vp3 i3 i3s dc 0 ac 0
ip3 0 i3s dc 0 ac 0
xcore vdd 0 i1 i1s i2 i2s i3 i3s iout y x o1 o2 vbn vbp core

.include benches/lib/corner_start.spice

.control
* Start every operating point from 120 us after a 40 us supply ramp. From the 30 us start of corner_start the
* extracted core at ss_cold, I1 = 1 uA, printed the same node voltages to six digits, yet the ac analysis read
* 14.8 dB of loop gain at 1 Hz, against 41.9 dB from a 60 us start. With the quad's wide emitter and base
* straps, the 60 us start at ff_hot, I1 = 120 uA, read 48.1 deg on i1 where this start reads 70.8 deg.
* make opcheck doubles this start as well.
optran 1 0 0 50n 120u 40u
* Keep the bench vectors in the constant plot, where every analysis can reach them
setplot const
compose i1list values 1u 120u
compose i3list values 3u 180u
let pm = vector(6)
let ugf = vector(6)
foreach case 0 1

  * Set the inputs to this end of their ranges
  let i1end = i1list[$case]
  let i3end = i3list[$case]
  alter i1src dc = $&i1end
  alter i3src dc = $&i3end
  op
  echo case I1 $&i1end I3 $&i3end: V(i1) $&v(i1) V(i2) $&v(i2) V(i3) $&v(i3)

  foreach loop 1 2 3

    * Inject voltage, then current, at this probe
    alter vp$loop acmag = 1
    ac dec 10 10k 3g
    let vfwd = v(i{$loop}s)
    let vret = v(i$loop)
    set first = $curplot
    alter vp$loop acmag = 0
    alter ip$loop acmag = 1
    ac dec 10 10k 3g
    alter ip$loop acmag = 0

    * Combine both injections into the return ratio (Middlebrook)
    let tv = -{$first}.vret/{$first}.vfwd
    let ti = -i(vp$loop)/(1 + i(vp$loop))
    let tloop = (tv*ti - 1)/(tv + ti + 2)
    let tloop_db = db(tloop)
    let tloop_deg = 180*cph(tloop)/pi
    meas ac ugf_hz when tloop_db=0 fall=last
    meas ac phase_deg find tloop_deg when tloop_db=0 fall=last
    let index = 3*$case + $loop - 1
    let pm[index] = margin_deg(phase_deg)
    let ugf[index] = ugf_hz
    let low_db = tloop_db[0]
    echo loop i$loop: $&low_db dB at 10 kHz, unity gain at $&ugf_hz Hz
    destroy $first
  end
end

* Report the worse end of each loop
setplot const
let pm_i1_deg = min(pm[0], pm[3])
let pm_i2_deg = min(pm[1], pm[4])
let pm_i3_deg = min(pm[2], pm[5])
let pm_i1_low_deg = pm[0]
let pm_i1_high_deg = pm[3]
let pm_i2_low_deg = pm[1]
let pm_i2_high_deg = pm[4]
let pm_i3_low_deg = pm[2]
let pm_i3_high_deg = pm[5]
let ugf_i1_low_hz = ugf[0]
let ugf_i1_high_hz = ugf[3]
let ugf_i3_low_hz = ugf[2]
let ugf_i3_high_hz = ugf[5]
print pm_i1_deg pm_i2_deg pm_i3_deg
print pm_i1_low_deg pm_i1_high_deg pm_i2_low_deg pm_i2_high_deg pm_i3_low_deg pm_i3_high_deg
print ugf_i1_low_hz ugf_i1_high_hz ugf_i3_low_hz ugf_i3_high_hz
.endc
.end
