* gabdiv testbench environment
* The references follow the supply whenever it ramps (ramp_on=1), because VREFH above VDD by more
* than 0.3 V forward-biases the pad diodes and the p+ of S1. refs_first=1 breaks that rule on
* purpose to show the current that flows.

.param ramp_on=0 ramp_t0=1u ramp_t=1u refs_first=0
.param trim_code=0 cdp=150p cdn=150p

* supply
.param env_lo={1-ramp_on}
.param ref_lo={1-ramp_on*(1-refs_first)}
Vsup vdd_drv 0 pwl(0 {vdd*env_lo} {ramp_t0} {vdd*env_lo} {ramp_t0+ramp_t} {vdd})
Rsup vdd_drv vdd 1

* references
* With refs_first=1 they rise in the first 0.1 us, so the run still starts from all nodes at
* ground and needs no operating point with the pad diodes conducting.
.param ref_start={ref_lo*(1-refs_first)}
.param t_refs=0.1u
Vrefh vrefh_drv 0 pwl(0 {vrefh*ref_start} {t_refs} {vrefh*ref_lo} {ramp_t0} {vrefh*ref_lo}
+ {ramp_t0+ramp_t} {vrefh})
Rrefh vrefh_drv vrefh_l 10
Lrefh vrefh_l vrefh 5n
Vrefl vrefl_drv 0 pwl(0 {vrefl*ref_start} {t_refs} {vrefl*ref_lo} {ramp_t0} {vrefl*ref_lo}
+ {ramp_t0+ramp_t} {vrefl})
Rrefl vrefl_drv vrefl_l 10
Lrefl vrefl_l vrefl 5n

* reference capacitor
Lcref cref cref_l 1n
Rcref cref_l cref_c 0.1
Ccref cref_c 0 125p
Rcref_leak cref_c 0 10G

* sensor
Ldp dp dp_el 10n
Ldn dn dn_el 10n
Cd_p dp_el sensor_com {cdp}
Cd_n dn_el sensor_com {cdn}
Csensor_cp dp_el dn_el 2p
Rsensor_com sensor_com 0 20

* trim code, sign-magnitude, negative codes trim DN
.param trim_mag={abs(trim_code)}
.param trim_b0={trim_mag-2*floor(trim_mag/2)}
.param trim_b1={floor(trim_mag/2)-2*floor(trim_mag/4)}
.param trim_b2={floor(trim_mag/4)-2*floor(trim_mag/8)}
.param trim_b3={floor(trim_mag/8)-2*floor(trim_mag/16)}
.param trim_b4={floor(trim_mag/16)-2*floor(trim_mag/32)}
.param trim_b5={floor(trim_mag/32)-2*floor(trim_mag/64)}
.param trim_b6={trim_code < 0 ? 1 : 0}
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

* adc inputs
Cadc_p outp 0 5p
Cadc_n outn 0 5p

xdut vdd 0 vrefh vrefl cref dp dn s1 s2 s3 s4 s5 sht_p sht_n shb_p shb_n
+ t0 t1 t2 t3 t4 t5 t6 outp outn gabdiv
