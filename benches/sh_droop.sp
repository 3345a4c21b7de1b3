* gabdiv sample-and-hold droop: change of the hold node over 20 us of hold, gd_sh alone
.include phases.sp
.param t_edge_in=5n

Vsup vdd 0 {vdd}

* division node at both ends of the range, 200 pF behind 50 ohm, back at vrefl from S3 on
Vlevel_lo level_lo 0 pwl(0 {vrefl} {t_s2_on} {vrefl} {t_s2_on+t_edge_in} 1.15 {t_s3_on} 1.15
+ {t_s3_on+t_edge_in} {vrefl})
Vlevel_hi level_hi 0 pwl(0 {vrefl} {t_s2_on} {vrefl} {t_s2_on+t_edge_in} 1.93 {t_s3_on} 1.93
+ {t_s3_on+t_edge_in} {vrefl})
Rsource_lo level_lo in_lo 50
Rsource_hi level_hi in_hi 50
Cnode_lo in_lo 0 200p
Cnode_hi in_hi 0 200p

* each hold node drives its follower into the adc load, as in the top cell
xbias vdd 0 vdd ib_lo ib_hi gd_bias
xbuf_lo vdd 0 vdd ib_lo hold_lo out_lo out_lo gd_buf
xbuf_hi vdd 0 vdd ib_hi hold_hi out_hi out_hi gd_buf
xcw_hold_lo hold_lo 0 cparasitic c=10f
xcw_hold_hi hold_hi 0 cparasitic c=10f
Cadc_lo out_lo 0 5p
Cadc_hi out_hi 0 5p
xcw_out_lo out_lo 0 cparasitic c=60f
xcw_out_hi out_hi 0 cparasitic c=60f

xsh_lo vdd 0 in_lo hold_lo sht_p shb_p gd_sh
xsh_hi vdd 0 in_hi hold_hi sht_p shb_p gd_sh

* The hold nodes float at t = 0, so the operating point starts them at the clamp level. gmin is
* lowered and no rshunt is set, because either at its default drains a few pA from a hold node
* and would be read as droop.
.ic v(hold_lo)=0.5 v(hold_hi)=0.5
.options gmin=1e-15

.control
set num_threads=1
save hold_lo hold_hi
let unset = -1e9

let t_stop = t_hold_p + 21.3u
tran 10n $&t_stop
let t_from = t_hold_p + 1u
let t_to = t_hold_p + 21u

* drift taken as an offset from the first reading, so that the 7 digits of meas resolve it
let start_lo = unset
let start_hi = unset
meas tran start_lo find v(hold_lo) at=$&t_from
meas tran start_hi find v(hold_hi) at=$&t_from
if start_lo <= unset or start_hi <= unset
  echo "error: a measure of sh_droop found nothing"
  quit 1
end
let rel_lo = v(hold_lo) - start_lo
let rel_hi = v(hold_hi) - start_hi
let a_lo = unset
let b_lo = unset
let a_hi = unset
let b_hi = unset
meas tran a_lo find rel_lo at=$&t_from
meas tran b_lo find rel_lo at=$&t_to
meas tran a_hi find rel_hi at=$&t_from
meas tran b_hi find rel_hi at=$&t_to
if a_lo <= unset or b_lo <= unset or a_hi <= unset or b_hi <= unset
  echo "error: a measure of sh_droop found nothing"
  quit 1
end

let drift_1v15_uv = (b_lo - a_lo) * 1e6
let drift_1v93_uv = (b_hi - a_hi) * 1e6
let drifts = vector(2)
let drifts[0] = drift_1v15_uv
let drifts[1] = drift_1v93_uv
let droop_uv = vecmax(abs(drifts))
let hold_1v15_v = start_lo
let hold_1v93_v = start_hi
echo "droop_uv = $&droop_uv"
echo "drift_1v15_uv = $&drift_1v15_uv"
echo "drift_1v93_uv = $&drift_1v93_uv"
echo "hold_1v15_v = $&hold_1v15_v"
echo "hold_1v93_v = $&hold_1v93_v"
.endc

.end
