* gabdiv sample-and-hold step: held minus input at three levels, hold leakage and C_H
.include phases.sp
.param t_edge_in=5n

Vsup vdd 0 {vdd}

* division node at three levels, 200 pF behind 50 ohm
Vlevel_lo level_lo 0 pwl(0 {vrefl} {t_s2_on} {vrefl} {t_s2_on+t_edge_in} 1.15 {t_s3_on} 1.15
+ {t_s3_on+t_edge_in} {vrefl})
Vlevel_mid level_mid 0 pwl(0 {vrefl} {t_s2_on} {vrefl} {t_s2_on+t_edge_in} 1.5 {t_s3_on} 1.5
+ {t_s3_on+t_edge_in} {vrefl})
Vlevel_hi level_hi 0 pwl(0 {vrefl} {t_s2_on} {vrefl} {t_s2_on+t_edge_in} 1.93 {t_s3_on} 1.93
+ {t_s3_on+t_edge_in} {vrefl})
Rsource_lo level_lo in_lo 50
Rsource_mid level_mid in_mid 50
Rsource_hi level_hi in_hi 50
Cnode_lo in_lo 0 200p
Cnode_mid in_mid 0 200p
Cnode_hi in_hi 0 200p

* each hold node drives its follower into the adc load
* The follower's input charge changes as it settles after the bottom plate is grounded again, so a
* fixed gate estimate here gave a held step of the wrong slope over the range.
xbias_a vdd 0 vdd ib_lo ib_mid gd_bias
xbias_b vdd 0 vdd ib_hi vdd gd_bias
xbuf_lo vdd 0 vdd ib_lo hold_lo out_lo out_lo gd_buf
xbuf_mid vdd 0 vdd ib_mid hold_mid out_mid out_mid gd_buf
xbuf_hi vdd 0 vdd ib_hi hold_hi out_hi out_hi gd_buf
xcw_hold_lo hold_lo 0 cparasitic c=10f
xcw_hold_mid hold_mid 0 cparasitic c=10f
xcw_hold_hi hold_hi 0 cparasitic c=10f
Cadc_lo out_lo 0 5p
Cadc_mid out_mid 0 5p
Cadc_hi out_hi 0 5p
xcw_out_lo out_lo 0 cparasitic c=60f
xcw_out_mid out_mid 0 cparasitic c=60f
xcw_out_hi out_hi 0 cparasitic c=60f

xsh_lo vdd 0 in_lo hold_lo sht_p shb_p gd_sh
xsh_mid vdd 0 in_mid hold_mid sht_p shb_p gd_sh
xsh_hi vdd 0 in_hi hold_hi sht_p shb_p gd_sh

* hold capacitance, cell in hold with its hold node driven
Vch_in ch_in 0 {vrefl}
Vch_sht ch_sht 0 0
Vch_shb ch_shb 0 {vdd}
Vch_hold ch_hold 0 dc 1.5 ac 1
xsh_ch vdd 0 ch_in ch_hold ch_sht ch_shb gd_sh
Btemp temp_c 0 v=temper

* gmin of 1e-12 S at each junction reads as a 2 pA to 4 pA leak on hold in the transient, though
* the dc current is far smaller, so it is lowered here.
.options gmin=1e-15

.control
set num_threads=1
save in_lo in_mid in_hi hold_lo hold_mid hold_hi temp_c vch_hold#branch
let unset = -1e9

* hold capacitance at 1 MHz
op
set kelvin_value = "$&v(temp_c)"
ac lin 1 1meg 1meg
let ch_ac = imag(-i(vch_hold)) / (2 * pi * 1e6)
set ch_value = "$&ch_ac"

let t_stop = t_hold_p + 21.3u
tran 1n $&t_stop
let t_drift_from = t_hold_p + 1u
let t_drift_to = t_hold_p + 21u
let ch = $ch_value
let kelvin = $kelvin_value + 273.15

* held minus input, read 2 us into the hold
let err_lo = v(hold_lo) - 1.15
let err_mid = v(hold_mid) - 1.5
let err_hi = v(hold_hi) - 1.93
let in_err_lo = v(in_lo) - 1.15
let in_err_mid = v(in_mid) - 1.5
let in_err_hi = v(in_hi) - 1.93
let held_lo = unset
let held_mid = unset
let held_hi = unset
let sampled_lo = unset
let sampled_mid = unset
let sampled_hi = unset
let start_lo = unset
let start_mid = unset
let start_hi = unset
let end_lo = unset
let end_mid = unset
let end_hi = unset
meas tran sampled_lo find in_err_lo at=$&t_sample_p
meas tran sampled_mid find in_err_mid at=$&t_sample_p
meas tran sampled_hi find in_err_hi at=$&t_sample_p
meas tran held_lo find err_lo at=$&t_read_p
meas tran held_mid find err_mid at=$&t_read_p
meas tran held_hi find err_hi at=$&t_read_p

* drift over 20 us of hold with the input clamped
meas tran start_lo find err_lo at=$&t_drift_from
meas tran start_mid find err_mid at=$&t_drift_from
meas tran start_hi find err_hi at=$&t_drift_from
meas tran end_lo find err_lo at=$&t_drift_to
meas tran end_mid find err_mid at=$&t_drift_to
meas tran end_hi find err_hi at=$&t_drift_to

let found = vector(15)
let found[0] = held_lo
let found[1] = held_mid
let found[2] = held_hi
let found[3] = sampled_lo
let found[4] = sampled_mid
let found[5] = sampled_hi
let found[6] = start_lo
let found[7] = start_mid
let found[8] = start_hi
let found[9] = end_lo
let found[10] = end_mid
let found[11] = end_hi
let found[12] = ch
let found[13] = kelvin
let found[14] = 0
if vecmin(found) <= unset
  echo "error: a measure of sh_step found nothing"
  quit 1
end

let dv_1v15_mv = (held_lo - sampled_lo) * 1000
let dv_1v50_mv = (held_mid - sampled_mid) * 1000
let dv_1v93_mv = (held_hi - sampled_hi) * 1000
let dv_all = vector(3)
let dv_all[0] = dv_1v15_mv
let dv_all[1] = dv_1v50_mv
let dv_all[2] = dv_1v93_mv
let step_spread_mv = vecmax(dv_all) - vecmin(dv_all)

* hold leakage, positive into the hold node
let leak_1v15_pa = (end_lo - start_lo) * ch / 20u * 1e12
let leak_1v50_pa = (end_mid - start_mid) * ch / 20u * 1e12
let leak_1v93_pa = (end_hi - start_hi) * ch / 20u * 1e12
let leak_all = vector(3)
let leak_all[0] = abs(leak_1v15_pa)
let leak_all[1] = abs(leak_1v50_pa)
let leak_all[2] = abs(leak_1v93_pa)
let leak_pa = vecmax(leak_all)
let ch_pf = ch * 1e12
let ktc_uv = sqrt(1.380649e-23 * kelvin / ch) * 1e6
let hold_to_read_us = (t_read_p - t_hold_p) * 1e6

echo "dv_1v15_mv = $&dv_1v15_mv"
echo "dv_1v50_mv = $&dv_1v50_mv"
echo "dv_1v93_mv = $&dv_1v93_mv"
echo "step_spread_mv = $&step_spread_mv"
echo "leak_1v15_pa = $&leak_1v15_pa"
echo "leak_1v50_pa = $&leak_1v50_pa"
echo "leak_1v93_pa = $&leak_1v93_pa"
echo "leak_pa = $&leak_pa"
echo "ch_pf = $&ch_pf"
echo "ktc_uv = $&ktc_uv"
echo "hold_to_read_us = $&hold_to_read_us"
.endc

.end
