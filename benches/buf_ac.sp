* gabdiv buffer loop gain, common-mode rejection and follower error

vsup vdd 0 {vdd}

* Every loop has a gd_bias of its own, because the ac sources of all loops act at once and two
* loops on one bias cell couple through its shared sink gate line. The spare output sinks from VDD.
xbias vdd 0 vdd ibp vdd gd_bias

* follower on its hold capacitor, loop broken at inn
* The test signal is a voltage in series from OUT, which is low-impedance, to INN, a gate, so
* -v(out)/v(inn) is the loop gain. An inductor of 1 GH and a capacitor of 1 F in its place left
* the ac matrix so badly conditioned that the phase above 4 MHz depended on the sweep's start.
vbufsup vdd vdd_buf 0
vbias_out ibp_buf ibp 0
xbuf vdd_buf 0 vdd_buf ibp_buf inp inn out gd_buf
vhold hold_dc 0 1.5
rhold hold_dc inp 1G
xchold inp 0 cap_cmim w=57.7u l=57.7u
vinject inn out dc 0 ac 1
cadc out 0 5p
xcw out 0 cparasitic c=60f

* the same loop with lighter adc loads, down to the wire estimate alone while the adc is disconnected
xbias_wire vdd 0 vdd ib_wire vdd gd_bias
xbias_1p vdd 0 vdd ib_1p vdd gd_bias
xbias_2p vdd 0 vdd ib_2p vdd gd_bias
xbuf_wire vdd 0 vdd ib_wire inp_wire inn_wire out_wire gd_buf
xbuf_1p vdd 0 vdd ib_1p inp_1p inn_1p out_1p gd_buf
xbuf_2p vdd 0 vdd ib_2p inp_2p inn_2p out_2p gd_buf
rhold_wire hold_dc inp_wire 1G
rhold_1p hold_dc inp_1p 1G
rhold_2p hold_dc inp_2p 1G
xchold_wire inp_wire 0 cap_cmim w=57.7u l=57.7u
xchold_1p inp_1p 0 cap_cmim w=57.7u l=57.7u
xchold_2p inp_2p 0 cap_cmim w=57.7u l=57.7u
vinject_wire inn_wire out_wire dc 0 ac 1
vinject_1p inn_1p out_1p dc 0 ac 1
vinject_2p inn_2p out_2p dc 0 ac 1
cadc_1p out_1p 0 1p
cadc_2p out_2p 0 2p
xcw_wire out_wire 0 cparasitic c=60f
xcw_1p out_1p 0 cparasitic c=60f
xcw_2p out_2p 0 cparasitic c=60f

* common-mode rejection: vcm drives inp and rides on the feedback path, so out = vcm / cmrr
xbias_cm vdd 0 vdd ibn vdd gd_bias
xcm vdd 0 vdd ibn cm_inp cm_inn cm_out gd_buf
vcm cm_inp 0 dc 1.5 ac 1
vcm_fb cm_inn cm_out dc 0 ac 1
cadc_cm cm_out 0 5p
xcw_cm cm_out 0 cparasitic c=60f

* headroom at the top of the held range, own bias so the loop-gain instance is untouched
xbias_sat vdd 0 vdd ibs vdd gd_bias
xsat vdd 0 vdd ibs sat_inp sat_out sat_out gd_buf
vsat sat_inp 0 1.93
cadc_sat sat_out 0 5p

* Replicas of the signal path of xsat, with the sizes of cells/gd_buf.spice, read vds - vdsat.
* Each copies its four terminal voltages from xsat through a buffer that draws nothing from
* it, because the devices of an extracted cell are renumbered and cannot be probed by name.
esat_tail sat_tail 0 xsat.tail 0 1
esat_f1 sat_f1 0 xsat.f1 0 1
esat_f2 sat_f2 0 xsat.f2 0 1
esat_mir sat_mir 0 xsat.mir 0 1
esat_a1 sat_a1 0 xsat.a1 0 1
esat_a2 sat_a2 0 xsat.a2 0 1
esat_vbn sat_vbn 0 xsat.vbn 0 1
esat_vcn sat_vcn 0 xsat.vcn 0 1
esat_vcp sat_vcp 0 xsat.vcp 0 1
esat_out sat_out_copy 0 sat_out 0 1
esat_ib sat_ib 0 ibs 0 1
xrt sat_tail sat_ib vdd vdd sg13_hv_pmos w=40u l=2u ng=4
xri1 sat_f1 sat_inp sat_tail sat_tail sg13_hv_pmos w=100u l=0.5u ng=10
xri2 sat_f2 sat_out_copy sat_tail sat_tail sg13_hv_pmos w=100u l=0.5u ng=10
xrn5 sat_f1 sat_vbn 0 0 sg13_hv_nmos w=9u l=4u ng=3
xrn6 sat_f2 sat_vbn 0 0 sg13_hv_nmos w=9u l=4u ng=3
xrn7 sat_mir sat_vcn sat_f1 0 sg13_hv_nmos w=4u l=1u ng=1
xrn8 sat_out_copy sat_vcn sat_f2 0 sg13_hv_nmos w=4u l=1u ng=1
xrp9 sat_a1 sat_mir vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xrp10 sat_a2 sat_mir vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xrp11 sat_mir sat_vcp sat_a1 vdd sg13_hv_pmos w=10u l=1u ng=1
xrp12 sat_out_copy sat_vcp sat_a2 vdd sg13_hv_pmos w=10u l=1u ng=1

* follower error at the bottom and middle of the held range, the top one is xsat
xbias_follower vdd 0 vdd ib_low ib_mid gd_bias
xfollower_low vdd 0 vdd ib_low low_in low_out low_out gd_buf
vlow low_in 0 1.15
cadc_low low_out 0 5p
xfollower_mid vdd 0 vdd ib_mid mid_in mid_out mid_out gd_buf
vmid mid_in 0 1.5
cadc_mid mid_out 0 5p

.control
set num_threads=1
save all
op
let ibuf_ua = i(vbufsup)*1e6
let vsd_tail = v(vdd) - v(xsat.tail)
let vsg_pair = v(xsat.tail) - v(sat_inp)
let vsd_tail_mv = vsd_tail*1e3
let vsg_pair_mv = vsg_pair*1e3
let ibias_ua = i(vbias_out)*1e6
echo "ibuf_ua = $&ibuf_ua"
echo "ibias_ua = $&ibias_ua"
echo "vsd_tail_mv = $&vsd_tail_mv"
echo "vsg_pair_mv = $&vsg_pair_mv"

* vds - vdsat of the signal path at 1.93 V, the worse device of each pair
let margin = vector(11)
let margin[0] = abs(@n.xrt.nsg13_hv_pmos[vds]) - @n.xrt.nsg13_hv_pmos[vdss]
let margin[1] = abs(@n.xri1.nsg13_hv_pmos[vds]) - @n.xri1.nsg13_hv_pmos[vdss]
let margin[2] = abs(@n.xri2.nsg13_hv_pmos[vds]) - @n.xri2.nsg13_hv_pmos[vdss]
let margin[3] = @n.xrn5.nsg13_hv_nmos[vds] - @n.xrn5.nsg13_hv_nmos[vdss]
let margin[4] = @n.xrn6.nsg13_hv_nmos[vds] - @n.xrn6.nsg13_hv_nmos[vdss]
let margin[5] = @n.xrn7.nsg13_hv_nmos[vds] - @n.xrn7.nsg13_hv_nmos[vdss]
let margin[6] = @n.xrn8.nsg13_hv_nmos[vds] - @n.xrn8.nsg13_hv_nmos[vdss]
let margin[7] = abs(@n.xrp9.nsg13_hv_pmos[vds]) - @n.xrp9.nsg13_hv_pmos[vdss]
let margin[8] = abs(@n.xrp10.nsg13_hv_pmos[vds]) - @n.xrp10.nsg13_hv_pmos[vdss]
let margin[9] = abs(@n.xrp11.nsg13_hv_pmos[vds]) - @n.xrp11.nsg13_hv_pmos[vdss]
let margin[10] = abs(@n.xrp12.nsg13_hv_pmos[vds]) - @n.xrp12.nsg13_hv_pmos[vdss]
let margin_mv = margin*1e3
let margin_tail_mv = margin_mv[0]
let margin_pair_mv = min(margin_mv[1], margin_mv[2])
let margin_sink_mv = min(margin_mv[3], margin_mv[4])
let margin_ncascode_mv = min(margin_mv[5], margin_mv[6])
let margin_mirror_mv = min(margin_mv[7], margin_mv[8])
let margin_pcascode_mv = min(margin_mv[9], margin_mv[10])
let margin_min_mv = vecmin(margin_mv)
let headroom_mv = min(margin_tail_mv, margin_pair_mv)
echo "headroom_mv = $&headroom_mv"
echo "margin_tail_mv = $&margin_tail_mv"
echo "margin_pair_mv = $&margin_pair_mv"
echo "margin_sink_mv = $&margin_sink_mv"
echo "margin_ncascode_mv = $&margin_ncascode_mv"
echo "margin_mirror_mv = $&margin_mirror_mv"
echo "margin_pcascode_mv = $&margin_pcascode_mv"
echo "margin_min_mv = $&margin_min_mv"

let follower_1v15_uv = (v(low_out) - 1.15)*1e6
let follower_1v50_uv = (v(mid_out) - 1.5)*1e6
let follower_1v93_uv = (v(sat_out) - 1.93)*1e6
echo "follower_1v15_uv = $&follower_1v15_uv"
echo "follower_1v50_uv = $&follower_1v50_uv"
echo "follower_1v93_uv = $&follower_1v93_uv"

ac dec 40 1 1g
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let cm_db = db(v(cm_out))
let loop_ugf = -1
let loop_phase = -1e9
let loop_a0 = -1e9
let cm_gain_db = 1e9
meas ac loop_ugf when loop_db=0 cross=1
meas ac loop_phase find loop_deg at=loop_ugf
meas ac loop_a0 find loop_db at=10
meas ac cm_gain_db find cm_db at=10
if loop_ugf > 0
  let ugf_mhz = loop_ugf/1e6
  echo "ugf_mhz = $&ugf_mhz"
  if loop_phase > -1e8
    let pm_deg = 180 + loop_phase
    echo "pm_deg = $&pm_deg"
  end
end
if loop_a0 > -1e8
  let a0_db = loop_a0
  echo "a0_db = $&a0_db"
end
if cm_gain_db < 1e8
  let cmrr_db = -cm_gain_db
  echo "cmrr_db = $&cmrr_db"
end

* lighter loads; the lightest margin is printed only once all four were found
let pm_found = 0
let pm_min_deg = 1e9
foreach load wire 1p 2p
  let loop_db_$load = db(-v(out_$load)/v(inn_$load))
  let loop_deg_$load = 180/pi*cph(-v(out_$load)/v(inn_$load))
  let ugf_$load = -1
  let phase_$load = -1e9
  meas ac ugf_$load when loop_db_$load=0 cross=1
  meas ac phase_$load find loop_deg_$load at=ugf_$load
  if ugf_$load > 0
    if phase_$load > -1e8
      let pm_$load = 180 + phase_$load
      let pm_found = pm_found + 1
      let pm_min_deg = min(pm_min_deg, pm_$load)
    end
  end
end
if pm_found = 3
  if loop_phase > -1e8
    let pm_min_deg = min(pm_min_deg, 180 + loop_phase)
    let pm_unloaded_deg = pm_wire
    let pm_1p_deg = pm_1p
    let pm_2p_deg = pm_2p
    let ugf_unloaded_mhz = ugf_wire/1e6
    echo "pm_unloaded_deg = $&pm_unloaded_deg"
    echo "pm_1p_deg = $&pm_1p_deg"
    echo "pm_2p_deg = $&pm_2p_deg"
    echo "ugf_unloaded_mhz = $&ugf_unloaded_mhz"
    echo "pm_min_deg = $&pm_min_deg"
  end
end
.endc
.end
