* Gain of the drawn constant-temperature amplifier, with bench bias rails
.include benches/lib/sources.spice
.option method=gear reltol=1e-5 abstol=1e-14

* Bias rails for the amplifier alone
* A bench stand-in from the kit's devices, because a row of the amplifier alone takes no block without layout.
* It holds the bias block's diodes and mirrors at 10 uA, without its rail decoupling.
.subckt bias vdd vss ibias vbn vbp
xn_ref ibias ibias vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xn_vbp vbp ibias vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xp_vbp vbp vbp vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp_vbn vbn vbp vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn_vbn vbn vbn vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends bias

* supply and bias
vsup vdd 0 {vdd}
xref vdd ibias refsrc iset=10u
xbias vdd 0 ibias vbn vbp bias

* amplifier in CT mode, rset over hsense, cct forced
vmode vdd mode 0
vhs hsense 0 dc 0.7
vdiff rset hsense dc 0
vctl vctrl 0 dc 1.0
xdut vdd 0 mode rset hsense vctrl cct cct vbn vbp ctamp
vcct cct 0 dc 0.8

.control
* balance at each common mode with cct at 0.8 V, as in the ctamp_gain block bench
* The device probes of that bench's leakage figures find no device in the extracted netlist, so this deck
* keeps only its gain.
foreach cm 0.2 0.7 1.3 1.6
  alter vhs dc = $cm
  alter vcct dc = 0.8
  alter vdiff dc = 0
  op
  set i0 = "$&i(vcct)"
  alter vdiff dc = 1m
  op
  let gm = (i(vcct) - $i0)/1m
  let vd = -$i0/gm
  set gm = "$&gm"
  set vd = "$&vd"
  alter vdiff dc = $vd
  op
  let vd = $vd - i(vcct)/$gm
  set vd = "$&vd"
  let vos_uv = vd*1e6
  let gm_uav = $gm*1e6
  echo "cm $cm V, cct 0.8 V: offset $&vos_uv uV, gm $&gm_uav uA/V"

  * gain from the output conductance at the balance input
  alter vcct dc = 0.75
  op
  set ilow = "$&i(vcct)"
  alter vcct dc = 0.85
  op
  let gout = ($ilow - i(vcct))/0.1
  let gain = 20*log10($gm/gout)
  let rout_mohm = 1e-6/gout
  echo "cm $cm V: r_out $&rout_mohm Mohm, gain $&gain dB"
  if $?gain_min
    let gain = min($gain_min, gain)
  end
  set gain_min = "$&gain"
end
if $?gain_min
  echo "gain_db = $gain_min"
end

* report the bench's own CPU time
rusage time
.endc
.end
