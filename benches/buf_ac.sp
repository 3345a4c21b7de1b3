* gabdiv buffer loop gain, common-mode rejection and follower error

vsup vdd 0 {vdd}
xbias vdd 0 ibp ibn gd_bias

* follower on its hold capacitor, loop broken at inn
vbufsup vdd vdd_buf 0
vbias_out ibp_buf ibp 0
xbuf vdd_buf 0 ibp_buf inp inn out gd_buf
vhold hold_dc 0 1.5
rhold hold_dc inp 1G
xchold inp 0 cap_cmim w=57.7u l=57.7u
lbreak out inn 1G
cinject inject inn 1
vinject inject 0 dc 0 ac 1
cadc out 0 5p
xcw out 0 cparasitic c=60f

* common-mode rejection: vcm drives inp and rides on the feedback path, so out = vcm / cmrr
xcm vdd 0 ibn cm_inp cm_inn cm_out gd_buf
vcm cm_inp 0 dc 1.5 ac 1
vcm_fb cm_inn cm_out dc 0 ac 1
cadc_cm cm_out 0 5p
xcw_cm cm_out 0 cparasitic c=60f

* headroom at the top of the held range, own bias so the loop-gain instance is untouched
xbias_sat vdd 0 ibs vdd gd_bias
xsat vdd 0 ibs sat_inp sat_out sat_out gd_buf
vsat sat_inp 0 1.93
cadc_sat sat_out 0 5p

* follower error at the bottom and middle of the held range, the top one is xsat
xbias_follower vdd 0 ib_low ib_mid gd_bias
xfollower_low vdd 0 ib_low low_in low_out low_out gd_buf
vlow low_in 0 1.15
cadc_low low_out 0 5p
xfollower_mid vdd 0 ib_mid mid_in mid_out mid_out gd_buf
vmid mid_in 0 1.5
cadc_mid mid_out 0 5p

.control
set num_threads=1
save all
op
let ibuf_ua = i(vbufsup)*1e6
let vsd_tail = v(vdd) - v(xsat.tail)
let vsg_pair = v(xsat.tail) - v(sat_inp)
let vsd_pair = v(xsat.tail) - v(xsat.f1)
let vdss_tail = @n.xsat.xmt.nsg13_hv_pmos[vdss]
let vdss_pair = @n.xsat.xmi1.nsg13_hv_pmos[vdss]
let head_tail = vsd_tail - vdss_tail
let head_pair = vsd_pair - vdss_pair
let headroom_mv = 1e3*(head_tail + head_pair - abs(head_tail - head_pair))/2
let vsd_tail_mv = vsd_tail*1e3
let vsg_pair_mv = vsg_pair*1e3
let ibias_ua = i(vbias_out)*1e6
echo "ibuf_ua = $&ibuf_ua"
echo "ibias_ua = $&ibias_ua"
echo "headroom_mv = $&headroom_mv"
echo "vsd_tail_mv = $&vsd_tail_mv"
echo "vsg_pair_mv = $&vsg_pair_mv"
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
.endc
.end
