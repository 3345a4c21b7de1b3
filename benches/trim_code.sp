* gabdiv trim pins from a signed code
* Sign-magnitude: bits 0 to 5 hold |trim_code|, and T6 high puts the trim on DN for a negative
* code. trim_sign and trim_mag can also be set on their own, which reaches T6 high at magnitude 0.
* Each pin is driven from 0 or {vdd} through 50 ohm.

.param trim_code=0
.param trim_mag={abs(trim_code)} trim_sign={trim_code < 0 ? 1 : 0}
.param trim_b0={trim_mag-2*floor(trim_mag/2)}
.param trim_b1={floor(trim_mag/2)-2*floor(trim_mag/4)}
.param trim_b2={floor(trim_mag/4)-2*floor(trim_mag/8)}
.param trim_b3={floor(trim_mag/8)-2*floor(trim_mag/16)}
.param trim_b4={floor(trim_mag/16)-2*floor(trim_mag/32)}
.param trim_b5={floor(trim_mag/32)-2*floor(trim_mag/64)}
.param trim_b6={trim_sign}

Vt0 t0_drv 0 {vdd*trim_b0}
Vt1 t1_drv 0 {vdd*trim_b1}
Vt2 t2_drv 0 {vdd*trim_b2}
Vt3 t3_drv 0 {vdd*trim_b3}
Vt4 t4_drv 0 {vdd*trim_b4}
Vt5 t5_drv 0 {vdd*trim_b5}
Vt6 t6_drv 0 {vdd*trim_b6}
Rt0 t0_drv t0 50
Rt1 t1_drv t1 50
Rt2 t2_drv t2 50
Rt3 t3_drv t3 50
Rt4 t4_drv t4 50
Rt5 t5_drv t5 50
Rt6 t6_drv t6 50
