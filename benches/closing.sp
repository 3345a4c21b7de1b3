* gabdiv switch network: closing charge, opening residue, on-resistance and pin load

.param t_edge=5n
.param c_ref=125p c_sensor=150p c_couple=2p
.param v_lo=1.15 v_mid=1.5 v_hi=1.93
.param v_pin=1.5

* supply and references
Vsup vdd_drv 0 {vdd}
Rsup vdd_drv vdd 1
Vrefh vrefh_ideal 0 {vrefh}
Vrefl vrefl_ideal 0 {vrefl}
Vlow phase_lo 0 0
Vhigh phase_hi 0 {vdd}

* closing charge of s2 and of s4 at three node levels
* cref and the sensor pin sit on one stiff source through their own ammeters. the sum of both
* currents over a closing edge is the charge that the switch takes from the joined node. the two
* fixtures close together, so each sees the same supply.
Vclose_node close_node 0 pwl(0 {v_lo} 0.6u {v_lo} 0.65u {v_mid} 1.2u {v_mid} 1.25u {v_hi})
Vclose_phase close_phase_drv 0 pwl(0 0 0.2u 0 {0.2u+t_edge} {vdd} 0.5u {vdd} {0.5u+t_edge} 0
+ 0.8u 0 {0.8u+t_edge} {vdd} 1.1u {vdd} {1.1u+t_edge} 0
+ 1.4u 0 {1.4u+t_edge} {vdd} 1.7u {vdd} {1.7u+t_edge} 0)
Rclose_refh vrefh_ideal close_refh_l 10
Lclose_refh close_refh_l close_refh 5n
Rclose_refl vrefl_ideal close_refl_l 10
Lclose_refl close_refl_l close_refl 5n

* s2 with dn clamped by s5
Vq_close_cref close_node close_cref 0
Vq_close_dp close_node close_dp 0
Cclose_dn close_dn 0 {c_sensor+c_couple}
Rclose_s2 close_phase_drv close_s2 50
Rclose_s1 phase_lo close_s1 50
Rclose_s3 phase_lo close_s3 50
Rclose_s4 phase_lo close_s4 50
Rclose_s5 phase_hi close_s5 50
xclose vdd 0 close_refh close_refl close_cref close_dp close_dn
+ close_s1 close_s2 close_s3 close_s4 close_s5 gd_switches

* s4 with dp clamped by s3
Vq_close4_cref close_node close4_cref 0
Vq_close4_dn close_node close4_dn 0
Cclose4_dp close4_dp 0 {c_sensor+c_couple}
Rclose4_s4 close_phase_drv close4_s4 50
Rclose4_s1 phase_lo close4_s1 50
Rclose4_s2 phase_lo close4_s2 50
Rclose4_s3 phase_hi close4_s3 50
Rclose4_s5 phase_lo close4_s5 50
xclose4 vdd 0 close_refh close_refl close4_cref close4_dp close4_dn
+ close4_s1 close4_s2 close4_s3 close4_s4 close4_s5 gd_switches

* opening residue of s1, s3 and s5 into their real loads
* the three switches open one after another, so each pin current integrates to one residue.
Ropen_refh vrefh_ideal open_refh_l 10
Lopen_refh open_refh_l open_refh 5n
Ropen_refl vrefl_ideal open_refl_l 10
Lopen_refl open_refl_l open_refl 5n
Vq_open_cref open_cref open_cref_pin 0
Lopen_cref open_cref_pin open_cref_l 1n
Ropen_cref open_cref_l open_cref_c 0.1
Copen_cref open_cref_c 0 {c_ref}
Ropen_cref_leak open_cref_c 0 10G
Vq_open_dp open_dp open_dp_pin 0
Vq_open_dn open_dn open_dn_pin 0
Lopen_dp open_dp_pin open_dp_el 10n
Lopen_dn open_dn_pin open_dn_el 10n
Copen_dp open_dp_el open_com {c_sensor}
Copen_dn open_dn_el open_com {c_sensor}
Copen_couple open_dp_el open_dn_el {c_couple}
Ropen_com open_com 0 20
Vopen_s1 open_s1_drv 0 pwl(0 {vdd} 0.3u {vdd} {0.3u+t_edge} 0)
Vopen_s3 open_s3_drv 0 pwl(0 {vdd} 0.9u {vdd} {0.9u+t_edge} 0)
Vopen_s5 open_s5_drv 0 pwl(0 {vdd} 1.5u {vdd} {1.5u+t_edge} 0)
Ropen_s1 open_s1_drv open_s1 50
Ropen_s3 open_s3_drv open_s3 50
Ropen_s5 open_s5_drv open_s5 50
Ropen_s2 phase_lo open_s2 50
Ropen_s4 phase_lo open_s4 50
xopen vdd 0 open_refh open_refl open_cref open_dp open_dn
+ open_s1 open_s2 open_s3 open_s4 open_s5 gd_switches

* on-resistance of s2 and s4 over the division range
Vron_node ron_cref 0 {v_mid}
Vron_dp ron_dp ron_cref 10m
Vron_dn ron_dn ron_cref 10m
Rron_refh vrefh_ideal ron_refh 10
Rron_refl vrefl_ideal ron_refl 10
Rron_s1 phase_lo ron_s1 50
Rron_s2 phase_hi ron_s2 50
Rron_s3 phase_lo ron_s3 50
Rron_s4 phase_hi ron_s4 50
Rron_s5 phase_lo ron_s5 50
xron vdd 0 ron_refh ron_refl ron_cref ron_dp ron_dn
+ ron_s1 ron_s2 ron_s3 ron_s4 ron_s5 gd_switches

* on-resistance of s1, s3 and s5 at their references
Vref_cref ref_cref vrefh_ideal -10m
Vref_dp ref_dp vrefl_ideal 10m
Vref_dn ref_dn vrefl_ideal 10m
Rref_s1 phase_hi ref_s1 50
Rref_s2 phase_lo ref_s2 50
Rref_s3 phase_hi ref_s3 50
Rref_s4 phase_lo ref_s4 50
Rref_s5 phase_hi ref_s5 50
xref vdd 0 vrefh_ideal vrefl_ideal ref_cref ref_dp ref_dn
+ ref_s1 ref_s2 ref_s3 ref_s4 ref_s5 gd_switches

* pin load with every switch open, one pin driven at a time
Rcj_phase phase_lo cj_phase 50
Vcj_cref_cref cj_cref_cref 0 dc {v_pin} ac 1
Vcj_cref_dp cj_cref_dp 0 {v_pin}
Vcj_cref_dn cj_cref_dn 0 {v_pin}
xcj_cref vdd 0 vrefh_ideal vrefl_ideal cj_cref_cref cj_cref_dp cj_cref_dn
+ cj_phase cj_phase cj_phase cj_phase cj_phase gd_switches
Vcj_dp_cref cj_dp_cref 0 {v_pin}
Vcj_dp_dp cj_dp_dp 0 dc {v_pin} ac 1
Vcj_dp_dn cj_dp_dn 0 {v_pin}
xcj_dp vdd 0 vrefh_ideal vrefl_ideal cj_dp_cref cj_dp_dp cj_dp_dn
+ cj_phase cj_phase cj_phase cj_phase cj_phase gd_switches
Vcj_dn_cref cj_dn_cref 0 {v_pin}
Vcj_dn_dp cj_dn_dp 0 {v_pin}
Vcj_dn_dn cj_dn_dn 0 dc {v_pin} ac 1
xcj_dn vdd 0 vrefh_ideal vrefl_ideal cj_dn_cref cj_dn_dp cj_dn_dn
+ cj_phase cj_phase cj_phase cj_phase cj_phase gd_switches


.control
set num_threads=1
set failed = 0

* pin load at 1 MHz
ac lin 1 1meg 1meg
let cj_cref_ff = abs(imag(i(vcj_cref_cref)))/(2*pi*1meg)*1e15
let cj_dp_ff = abs(imag(i(vcj_dp_dp)))/(2*pi*1meg)*1e15
let cj_dn_ff = abs(imag(i(vcj_dn_dn)))/(2*pi*1meg)*1e15

* vectors stay in their own plot, so the figures are kept as variables
let cj_dp_dn_diff_ff = cj_dp_ff - cj_dn_ff
set cj_cref_ff = "$&cj_cref_ff"
set cj_dp_ff = "$&cj_dp_ff"
set cj_dn_ff = "$&cj_dn_ff"
set cj_dp_dn_diff_ff = "$&cj_dp_dn_diff_ff"

* on-resistance
dc vron_node 1.1 1.95 0.01
let ron_s2 = 10m/abs(i(vron_dp))
let ron_s4 = 10m/abs(i(vron_dn))
let ron_s1_ohm = 10m/abs(i(vref_cref)[0])
let ron_s3_ohm = 10m/abs(i(vref_dp)[0])
let ron_s5_ohm = 10m/abs(i(vref_dn)[0])
let ron_s2_max_ohm = vecmax(ron_s2)
let ron_s4_max_ohm = vecmax(ron_s4)

* a failed meas keeps the value that it had, so each starts from a marker
let ron_s2_1v10_ohm = -1
let ron_s2_1v50_ohm = -1
let ron_s2_1v95_ohm = -1
let ron_s4_1v10_ohm = -1
let ron_s4_1v50_ohm = -1
let ron_s4_1v95_ohm = -1
meas dc ron_s2_1v10_ohm find ron_s2 at=1.1 > /dev/null
meas dc ron_s2_1v50_ohm find ron_s2 at=1.5 > /dev/null
meas dc ron_s2_1v95_ohm find ron_s2 at=1.95 > /dev/null
meas dc ron_s4_1v10_ohm find ron_s4 at=1.1 > /dev/null
meas dc ron_s4_1v50_ohm find ron_s4 at=1.5 > /dev/null
meas dc ron_s4_1v95_ohm find ron_s4 at=1.95 > /dev/null
if ron_s2_1v10_ohm < 0 | ron_s2_1v50_ohm < 0 | ron_s2_1v95_ohm < 0
  set failed = 1
end
if ron_s4_1v10_ohm < 0 | ron_s4_1v50_ohm < 0 | ron_s4_1v95_ohm < 0
  set failed = 1
end
set ron_s2_1v10_ohm = "$&ron_s2_1v10_ohm"
set ron_s2_1v50_ohm = "$&ron_s2_1v50_ohm"
set ron_s2_1v95_ohm = "$&ron_s2_1v95_ohm"
set ron_s2_max_ohm = "$&ron_s2_max_ohm"
set ron_s4_1v10_ohm = "$&ron_s4_1v10_ohm"
set ron_s4_1v50_ohm = "$&ron_s4_1v50_ohm"
set ron_s4_1v95_ohm = "$&ron_s4_1v95_ohm"
set ron_s4_max_ohm = "$&ron_s4_max_ohm"
set ron_s1_ohm = "$&ron_s1_ohm"
set ron_s3_ohm = "$&ron_s3_ohm"
set ron_s5_ohm = "$&ron_s5_ohm"

* closing and opening charges
tran 0.1n 1.9u 0 0.5n
let i_close_s2 = i(vq_close_cref)+i(vq_close_dp)
let i_close_s4 = i(vq_close4_cref)+i(vq_close4_dn)
let q_close_s2_1v15 = 1e30
let q_close_s2_1v50 = 1e30
let q_close_s2_1v93 = 1e30
let q_close_s4_1v15 = 1e30
let q_close_s4_1v50 = 1e30
let q_close_s4_1v93 = 1e30
let q_s1 = 1e30
let q_s3 = 1e30
let q_s5 = 1e30
meas tran q_close_s2_1v15 integ i_close_s2 from=0.18u to=0.48u > /dev/null
meas tran q_close_s2_1v50 integ i_close_s2 from=0.78u to=1.08u > /dev/null
meas tran q_close_s2_1v93 integ i_close_s2 from=1.38u to=1.68u > /dev/null
meas tran q_close_s4_1v15 integ i_close_s4 from=0.18u to=0.48u > /dev/null
meas tran q_close_s4_1v50 integ i_close_s4 from=0.78u to=1.08u > /dev/null
meas tran q_close_s4_1v93 integ i_close_s4 from=1.38u to=1.68u > /dev/null
meas tran q_s1 integ i(vq_open_cref) from=0.28u to=0.85u > /dev/null
meas tran q_s3 integ i(vq_open_dp) from=0.88u to=1.45u > /dev/null
meas tran q_s5 integ i(vq_open_dn) from=1.48u to=1.88u > /dev/null
if abs(q_close_s2_1v15) > 1e29 | abs(q_close_s2_1v50) > 1e29 | abs(q_close_s2_1v93) > 1e29
  set failed = 1
end
if abs(q_close_s4_1v15) > 1e29 | abs(q_close_s4_1v50) > 1e29 | abs(q_close_s4_1v93) > 1e29
  set failed = 1
end
if abs(q_s1) > 1e29 | abs(q_s3) > 1e29 | abs(q_s5) > 1e29
  set failed = 1
end
* an integ window that ends past the run reads 0 and is not reported as failed
if vecmax(time) < 1.88u
  set failed = 1
end
let q_close_s2_1v15_fc = q_close_s2_1v15*1e15
let q_close_s2_1v50_fc = q_close_s2_1v50*1e15
let q_close_s2_1v93_fc = q_close_s2_1v93*1e15
let q_close_s4_1v15_fc = q_close_s4_1v15*1e15
let q_close_s4_1v50_fc = q_close_s4_1v50*1e15
let q_close_s4_1v93_fc = q_close_s4_1v93*1e15
let q_s1_fc = q_s1*1e15
let q_s3_fc = q_s3*1e15
let q_s5_fc = q_s5*1e15

* closing charge as tracking error, (50, 250) pF against (150, 150) pF, the worse side counts
let q_close_s2_track_mv = abs(q_close_s2_1v93/177p - q_close_s2_1v15/377p)*1e3
let q_close_s4_track_mv = abs(q_close_s4_1v93/177p - q_close_s4_1v15/377p)*1e3
let q_close_track_mv = q_close_s2_track_mv
if q_close_s4_track_mv > q_close_s2_track_mv
  let q_close_track_mv = q_close_s4_track_mv
end

if $failed > 0
  echo "closing: a measure failed, no figure printed"
  quit 1
end

echo "cj_cref_ff = $cj_cref_ff"
echo "cj_dp_ff = $cj_dp_ff"
echo "cj_dn_ff = $cj_dn_ff"
echo "cj_dp_dn_diff_ff = $cj_dp_dn_diff_ff"
echo "ron_s2_1v10_ohm = $ron_s2_1v10_ohm"
echo "ron_s2_1v50_ohm = $ron_s2_1v50_ohm"
echo "ron_s2_1v95_ohm = $ron_s2_1v95_ohm"
echo "ron_s2_max_ohm = $ron_s2_max_ohm"
echo "ron_s4_1v10_ohm = $ron_s4_1v10_ohm"
echo "ron_s4_1v50_ohm = $ron_s4_1v50_ohm"
echo "ron_s4_1v95_ohm = $ron_s4_1v95_ohm"
echo "ron_s4_max_ohm = $ron_s4_max_ohm"
echo "ron_s1_ohm = $ron_s1_ohm"
echo "ron_s3_ohm = $ron_s3_ohm"
echo "ron_s5_ohm = $ron_s5_ohm"
echo "q_close_s2_1v15_fc = $&q_close_s2_1v15_fc"
echo "q_close_s2_1v50_fc = $&q_close_s2_1v50_fc"
echo "q_close_s2_1v93_fc = $&q_close_s2_1v93_fc"
echo "q_close_s4_1v15_fc = $&q_close_s4_1v15_fc"
echo "q_close_s4_1v50_fc = $&q_close_s4_1v50_fc"
echo "q_close_s4_1v93_fc = $&q_close_s4_1v93_fc"
echo "q_close_s2_track_mv = $&q_close_s2_track_mv"
echo "q_close_s4_track_mv = $&q_close_s4_track_mv"
echo "q_close_track_mv = $&q_close_track_mv"
echo "q_s1_fc = $&q_s1_fc"
echo "q_s3_fc = $&q_s3_fc"
echo "q_s5_fc = $&q_s5_fc"
.endc

.end
