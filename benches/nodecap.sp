* gabdiv node capacitance environment
* The cell sits in the division state with S2 and S4 open while ideal sources ramp CREF, DP and DN
* in turn from their reset levels to the zero-pressure level. The charge each source delivers over
* its swing is the pin's on-chip capacitance, pads, diodes, hold capacitor and idle trim included.

.param v_zero=1.4
.param t_cref=0.5u t_dp=2.5u t_dn=4.5u t_ramp=1u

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
Vpin_cref cref 0 pwl(0 {vrefh} {t_cref} {vrefh} {t_cref+t_ramp} {v_zero})
Vpin_dp dp 0 pwl(0 {vrefl} {t_dp} {vrefl} {t_dp+t_ramp} {v_zero})
Vpin_dn dn 0 pwl(0 {vrefl} {t_dn} {vrefl} {t_dn+t_ramp} {v_zero})

* adc inputs
Cadc_p outp 0 5p
Cadc_n outn 0 5p

xdut vdd 0 vrefh vrefl cref dp dn s1 s2 s3 s4 s5 sht_p sht_n shb_p shb_n
+ t0 t1 t2 t3 t4 t5 t6 outp outn gabdiv
