* gabdiv node capacitance
* The cell sits in the division state with S2 and S4 open while ideal sources ramp CREF, DP and DN
* in turn from their reset levels to the zero-pressure level. The charge each source delivers over
* its swing is the pin's on-chip capacitance, pads, diodes, hold capacitor and idle trim included.
* Each pin then steps down to 1.0 V, back to the zero-pressure level and up to 2.2 V, so its charge
* is known over that range and the return to the zero-pressure level shows the error of the steps.
.include levels.sp
.options rshunt=1e12

.param t_cref=0.5u t_dp=2.5u t_dn=4.5u t_ramp=1u
.param t_stairs=6u t_level=0.8u t_step=0.3u
.param v_1=1.2 v_2=1.0 v_3={v_zero} v_4=1.6 v_5=1.8 v_6=2.0 v_7=2.2
.param t_cref_stairs={t_stairs} t_dp_stairs={t_stairs+7*t_level} t_dn_stairs={t_stairs+14*t_level}
.csparam t_cref_stairs={t_cref_stairs} t_dp_stairs={t_dp_stairs} t_dn_stairs={t_dn_stairs}
.csparam t_level={t_level} t_end={t_stairs+21*t_level}

* supply and references
Vsup vdd_drv 0 {vdd}
Rsup vdd_drv vdd 1
Vrefh vrefh_drv 0 {vrefh}
Rrefh vrefh_drv vrefh_l 10
Lrefh vrefh_l vrefh 5n
Vrefl vrefl_drv 0 {vrefl}
Rrefl vrefl_drv vrefl_l 10
Lrefl vrefl_l vrefl 5n

* division state, both sample-and-holds tracking
Vst_s1 s1_drv 0 0
Vst_s2 s2_drv 0 0
Vst_s3 s3_drv 0 0
Vst_s4 s4_drv 0 0
Vst_s5 s5_drv 0 0
Vst_sht sht_drv 0 {vdd}
Vst_shb shb_drv 0 {vdd}
Rst_s1 s1_drv s1 50
Rst_s2 s2_drv s2 50
Rst_s3 s3_drv s3 50
Rst_s4 s4_drv s4 50
Rst_s5 s5_drv s5 50
Rst_shtp sht_drv sht_p 50
Rst_shtn sht_drv sht_n 50
Rst_shbp shb_drv shb_p 50
Rst_shbn shb_drv shb_n 50

* trim code 0
Vst_trim trim_drv 0 0
Rt0 trim_drv t0 50
Rt1 trim_drv t1 50
Rt2 trim_drv t2 50
Rt3 trim_drv t3 50
Rt4 trim_drv t4 50
Rt5 trim_drv t5 50
Rt6 trim_drv t6 50

* pin ramps
Vpin_cref cref 0 pwl(0 {vrefh} {t_cref} {vrefh} {t_cref+t_ramp} {v_zero} {t_cref_stairs} {v_zero}
+ {t_cref_stairs+t_step} {v_1} {t_cref_stairs+1*t_level} {v_1}
+ {t_cref_stairs+1*t_level+t_step} {v_2} {t_cref_stairs+2*t_level} {v_2}
+ {t_cref_stairs+2*t_level+t_step} {v_3} {t_cref_stairs+3*t_level} {v_3}
+ {t_cref_stairs+3*t_level+t_step} {v_4} {t_cref_stairs+4*t_level} {v_4}
+ {t_cref_stairs+4*t_level+t_step} {v_5} {t_cref_stairs+5*t_level} {v_5}
+ {t_cref_stairs+5*t_level+t_step} {v_6} {t_cref_stairs+6*t_level} {v_6}
+ {t_cref_stairs+6*t_level+t_step} {v_7})
Vpin_dp dp 0 pwl(0 {vrefl} {t_dp} {vrefl} {t_dp+t_ramp} {v_zero} {t_dp_stairs} {v_zero}
+ {t_dp_stairs+t_step} {v_1} {t_dp_stairs+1*t_level} {v_1} {t_dp_stairs+1*t_level+t_step} {v_2}
+ {t_dp_stairs+2*t_level} {v_2} {t_dp_stairs+2*t_level+t_step} {v_3} {t_dp_stairs+3*t_level} {v_3}
+ {t_dp_stairs+3*t_level+t_step} {v_4} {t_dp_stairs+4*t_level} {v_4}
+ {t_dp_stairs+4*t_level+t_step} {v_5} {t_dp_stairs+5*t_level} {v_5}
+ {t_dp_stairs+5*t_level+t_step} {v_6} {t_dp_stairs+6*t_level} {v_6}
+ {t_dp_stairs+6*t_level+t_step} {v_7})
Vpin_dn dn 0 pwl(0 {vrefl} {t_dn} {vrefl} {t_dn+t_ramp} {v_zero} {t_dn_stairs} {v_zero}
+ {t_dn_stairs+t_step} {v_1} {t_dn_stairs+1*t_level} {v_1} {t_dn_stairs+1*t_level+t_step} {v_2}
+ {t_dn_stairs+2*t_level} {v_2} {t_dn_stairs+2*t_level+t_step} {v_3} {t_dn_stairs+3*t_level} {v_3}
+ {t_dn_stairs+3*t_level+t_step} {v_4} {t_dn_stairs+4*t_level} {v_4}
+ {t_dn_stairs+4*t_level+t_step} {v_5} {t_dn_stairs+5*t_level} {v_5}
+ {t_dn_stairs+5*t_level+t_step} {v_6} {t_dn_stairs+6*t_level} {v_6}
+ {t_dn_stairs+6*t_level+t_step} {v_7})

* adc inputs
Cadc_p outp 0 5p
Cadc_n outn 0 5p

xdut vdd 0 vrefh vrefl cref dp dn s1 s2 s3 s4 s5 sht_p sht_n shb_p shb_n
+ t0 t1 t2 t3 t4 t5 t6 outp outn vdd gabdiv

.tran 10n {t_stairs+21*t_level}

.control
set num_threads=1
save cref dp dn vpin_cref#branch vpin_dp#branch vpin_dn#branch
run
set failed = 0
let unset = -1e30

* an integ window that ends past the run reads 0 and is not reported as failed
if vecmax(time) < t_end - 1n
  set failed = 1
end

* capacitance at the zero-pressure level
* The sources count current into themselves, so the charge into a pin is the negated integral.
let q_cref = unset
let q_dp = unset
let q_dn = unset
let v_cref_start = unset
let v_dp_start = unset
let v_dn_start = unset
let v_cref_zero = unset
let v_dp_zero = unset
let v_dn_zero = unset
meas tran q_cref integ i(vpin_cref) from=0.3u to=1.9u
meas tran q_dp integ i(vpin_dp) from=2.3u to=3.9u
meas tran q_dn integ i(vpin_dn) from=4.3u to=5.9u
meas tran v_cref_start find v(cref) at=0.3u
meas tran v_dp_start find v(dp) at=2.3u
meas tran v_dn_start find v(dn) at=4.3u
meas tran v_cref_zero find v(cref) at=1.9u
meas tran v_dp_zero find v(dp) at=3.9u
meas tran v_dn_zero find v(dn) at=5.9u
if q_cref <= unset | q_dp <= unset | q_dn <= unset
  set failed = 1
end
if v_cref_zero <= unset | v_dp_zero <= unset | v_dn_zero <= unset
  set failed = 1
end
let result_c_cref = -q_cref / (v_cref_zero - v_cref_start)
let result_c_dp = -q_dp / (v_dp_zero - v_dp_start)
let result_c_dn = -q_dn / (v_dn_zero - v_dn_start)
let result_v_cref_reset = v_cref_start
let result_v_dp_reset = v_dp_start
let result_v_dn_reset = v_dn_start
let result_q_cref_0 = -q_cref
let result_q_dp_0 = -q_dp
let result_q_dn_0 = -q_dn
let result_v_cref_0 = v_cref_zero
let result_v_dp_0 = v_dp_zero
let result_v_dn_0 = v_dn_zero
set numdgt=12
print result_c_cref result_c_dp result_c_dn
print result_v_cref_reset result_v_dp_reset result_v_dn_reset
print result_q_cref_0 result_q_dp_0 result_q_dn_0
print result_v_cref_0 result_v_dp_0 result_v_dn_0

* charge into each pin from its reset level, at the end of every step of its staircase
* Level 3 is the zero-pressure level again, and its charge less that of the ramp is the error of
* the steps.
foreach pin cref dp dn
  let charge = result_q_{$pin}_0
  let t_start = t_{$pin}_stairs - 50n
  foreach level 1 2 3 4 5 6 7
    let t_from = t_start + ($level - 1)*t_level
    let t_to = t_from + t_level
    let step = unset
    let v_level = unset
    meas tran step integ i(vpin_{$pin}) from=$&t_from to=$&t_to
    meas tran v_level find v({$pin}) at=$&t_to
    if step <= unset | v_level <= unset
      set failed = 1
    end
    let charge = charge - step
    let result_q_{$pin}_$level = charge
    let result_v_{$pin}_$level = v_level
    print result_q_{$pin}_$level result_v_{$pin}_$level
  end
  let result_closure_{$pin} = result_q_{$pin}_3 - result_q_{$pin}_0
  print result_closure_{$pin}
end

if $failed > 0
  echo "error: a measure of nodecap found nothing"
  quit 1
end
.endc
