Constant-temperature amplifier gain, offset and limits
.include benches/lib/sources.spice
.option method=gear reltol=1e-5 abstol=1e-14

* supply and bias
vsup vdd 0 {vdd}
xref vdd ibias refsrc iset=10u
xbias vdd 0 ibias vbn vbp bias

* amplifier in CT mode, rset over hsense, cct forced
vmeas vdd vdd_dut 0
vmode vdd mode 0
vhs hsense 0 dc 0.7
vdiff rset hsense dc 0
vctl vctrl 0 dc 1.0
xdut vdd_dut 0 mode rset hsense vctrl cct cct vbn vbp ctamp
vcct cct 0 dc 0.8

* floor, CT mode, rset at 0 and hsense at 0.2 V, cct on 1 Mohm and 100 pF
vrs_floor rset_floor 0 dc 0
vhs_floor hsense_floor 0 dc 0.2
xfloor vdd 0 vdd rset_floor hsense_floor vctrl cct_floor cct_floor vbn vbp ctamp
rz_floor cct_floor cz_floor 1meg
xc_floor cz_floor 0 cap_cmim w=258u l=258u

* tracking, CP mode, vctrl at 0.5 V behind 1 kohm
vrs_track rset_track 0 dc 0.3
vhs_track hsense_track 0 dc 0.3
xctl_track vctrl_track 0 ctrlsrc vset=0.5
xtrack vdd 0 0 rset_track hsense_track vctrl_track cct_track cct_track vbn vbp ctamp
rz_track cct_track cz_track 1meg
xc_track cz_track 0 cap_cmim w=258u l=258u

.control
* balance at each common mode and output voltage
* Two Newton steps on the differential input land the offset within a few nV. Figures are
* kept in shell variables, because every op starts a new plot, and each is printed only once
* it has been measured.
foreach cm 0.2 0.7 1.3 1.6
  foreach vo 0.3 0.8 1.0
    alter vhs dc = $cm
    alter vcct dc = $vo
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
    echo "cm $cm V, cct $vo V: offset $&vos_uv uV, gm $&gm_uav uA/V"
    if $?offset_max
      let offset = max($offset_max, abs($vd))
      let gm_low = min($gm_min, $gm)
      let gm_high = max($gm_max, $gm)
    else
      let offset = abs($vd)
      let gm_low = $gm
      let gm_high = $gm
    end
    set offset_max = "$&offset"
    set gm_min = "$&gm_low"
    set gm_max = "$&gm_high"
    if $cm = 0.7
      if $vo = 0.8
        set gm_typ = "$gm"
        set vos_typ = "$vd"
      end
    end

    * gain from the output conductance at the balance input
    if $vo = 0.8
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
  end
end
if $?offset_max
  let offset_mv = 1000*$offset_max
  let gm_min_uav = 1e6*$gm_min
  let gm_max_uav = 1e6*$gm_max
  echo "offset_mv = $&offset_mv"
  echo "gm_min_uav = $&gm_min_uav"
  echo "gm_max_uav = $&gm_max_uav"
end
if $?gm_typ
  let gm_uav = 1e6*$gm_typ
  let vos_mv = 1000*$vos_typ
  echo "vos_mv = $&vos_mv"
  echo "gm_uav = $&gm_uav"
end
if $?gain_min
  echo "gain_db = $gain_min"
end

* output current limits and supply at cct 0.8 V
alter vhs dc = 0.7
alter vcct dc = 0.8
alter vdiff dc = 0
op
let idd_ua = 1e6*i(vmeas)
echo "idd_ua = $&idd_ua"
alter vdiff dc = 0.2
op
set isrc = "$&i(vcct)"
alter vdiff dc = -0.2
op
let iout_src_ua = 1e6*$isrc
let iout_snk_ua = -1e6*i(vcct)
let iout_max_ua = max(iout_src_ua, iout_snk_ua)
echo "iout_src_ua = $&iout_src_ua"
echo "iout_snk_ua = $&iout_snk_ua"
echo "iout_max_ua = $&iout_max_ua"

* open R_SET, rset at vdd - 0.5 V over hsense 0.045 V to 1.6 V
let vdiff_low = v(vdd) - 0.5 - 0.045
let vdiff_high = v(vdd) - 0.5 - 1.6
set vdiff_high = "$&vdiff_high"
alter vcct dc = 0.8
alter vhs dc = 0.045
alter vdiff dc = $&vdiff_low
op
set push_low = "$&i(vcct)"
alter vhs dc = 1.6
alter vdiff dc = $vdiff_high
op
let push_ua = 1e6*min($push_low, i(vcct))
echo "push_open_ua = $&push_ua"

* floor, leakage of the floor follower and the clamp, and CP tracking
alter vhs dc = 0.7
alter vdiff dc = 0
alter vcct dc = 0.2
op
let floor_mv = 1000*v(cct_floor)
let track_mv = 1000*(v(cct_track) - v(vctrl_track))
let rset_leak_pa = 1e12*abs(i(vrs_track))
let hsense_leak_pa = 1e12*abs(i(vhs_track))
let floor_leak_02_pa = 1e12*(abs(@n.xdut.xn_floor.nsg13_hv_nmos[ids]) + abs(@n.xdut.xp_floor.nsg13_hv_pmos[ids]))
echo "floor_mv = $&floor_mv"
echo "track_mv = $&track_mv"
echo "floor_leak_02_pa = $&floor_leak_02_pa"
echo "rset_leak_pa = $&rset_leak_pa"
echo "hsense_leak_pa = $&hsense_leak_pa"
alter vcct dc = 0.3
op
let floor_leak_03_pa = 1e12*(abs(@n.xdut.xn_floor.nsg13_hv_nmos[ids]) + abs(@n.xdut.xp_floor.nsg13_hv_pmos[ids]))
echo "floor_leak_03_pa = $&floor_leak_03_pa"
alter vcct dc = 1.0
op
let clamp_leak_pa = 1e12*abs(@n.xdut.xp_clamp.nsg13_hv_pmos[ids])
echo "clamp_leak_pa = $&clamp_leak_pa"
.endc
.end
