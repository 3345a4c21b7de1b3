* gabdiv testbench environment
* The references follow the supply whenever it ramps (ramp_on=1), because VREFH above VDD by more
* than 0.3 V forward-biases the pad diodes and the p+ of S1. refs_first=1 breaks that rule on
* purpose to show the current that flows.

.param ramp_on=0 ramp_t0=1u ramp_t=1u refs_first=0
.param cdp=150p cdn=150p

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

* trim pins
.include trim_code.sp

* enable
* EN is a CMOS level of the supply, so it follows VDD through a ramp. en_ctl scales it as a pulse,
* 1 running the macro and 0 powering it down. The defaults hold EN high for every bench that keeps
* them; the power-down benches set the pulse.
.param en_v1=1 en_v2=1 en_td=1 en_tr=5n en_pw=1 en_per=2
Ven_ctl en_ctl 0 pulse({en_v1} {en_v2} {en_td} {en_tr} {en_tr} {en_pw} {en_per})
Ben en_drv 0 v=v(vdd)*v(en_ctl)
Ren en_drv en 50

* adc inputs
Cadc_p outp 0 5p
Cadc_n outn 0 5p

xdut vdd 0 vrefh vrefl cref dp dn s1 s2 s3 s4 s5 sht_p sht_n shb_p shb_n
+ t0 t1 t2 t3 t4 t5 t6 outp outn en gabdiv
