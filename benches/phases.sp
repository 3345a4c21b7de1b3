* gabdiv phase clocks
* short=1 starts phase N at 8 us for the track, trim and model benches, short=0 gives the nominal
* 50 us cycle. stretch delays every edge from the sampling instant on, so a division can settle
* longer. phases_on=0 keeps every phase low. t_start delays the whole cycle, and every phase is
* low before it when rest_low=1, as after a power-down; the default keeps each at its level of t0.

.param short=0 stretch=0 phases_on=1 t_start=0 rest_low=0
.param t_edge=5n
.param t_n={short > 0.5 ? 8u : 25u}
.param t_cyc={2*t_n}
.param v_hi={vdd*phases_on}
.param v_rest={v_hi*(1-rest_low)}

* edges within a phase
.param t_s1_on=0.1u t_open=3u t_s2_on=3.1u
.param t_sample={5.1u+stretch} t_sht_off={5.15u+stretch} t_hold={5.2u+stretch}
.param t_s2_off={5.3u+stretch} t_s3_on={5.4u+stretch}

* instants the benches read
* Each output is read 2 us into its hold, and its droop is taken from 1 us to 21 us into it.
.param t_read={t_hold+2u}
.csparam t_close_p={t_start+t_s2_on} t_close_n={t_start+t_n+t_s2_on}
.csparam t_sample_p={t_start+t_sample} t_sample_n={t_start+t_n+t_sample}
.csparam t_hold_p={t_start+t_hold} t_hold_n={t_start+t_n+t_hold}
.csparam t_read_p={t_start+t_read} t_read_n={t_start+t_n+t_read}
.csparam t_phase_n={t_start+t_n} t_cycle={t_cyc}

* phase P
Vph_s1 s1_drv 0 pwl(0 0 {t_s1_on} 0 {t_s1_on+t_edge} {v_hi} {t_open} {v_hi} {t_open+t_edge} 0
+ {t_n+t_s1_on} 0 {t_n+t_s1_on+t_edge} {v_hi} {t_n+t_open} {v_hi} {t_n+t_open+t_edge} 0
+ {t_cyc} 0) r=0 td={t_start}
Vph_s2 s2_drv 0 pwl(0 0 {t_s2_on} 0 {t_s2_on+t_edge} {v_hi} {t_s2_off} {v_hi} {t_s2_off+t_edge} 0
+ {t_cyc} 0) r=0 td={t_start}
Vph_s3 s3_drv 0 pwl(0 {v_rest} {t_edge} {v_hi} {t_open} {v_hi} {t_open+t_edge} 0 {t_s3_on} 0
+ {t_s3_on+t_edge} {v_hi} {t_cyc} {v_hi}) r=0 td={t_start}
Vph_shtp shtp_drv 0 pwl(0 0 {t_edge} {v_hi} {t_sht_off} {v_hi} {t_sht_off+t_edge} 0 {t_cyc} 0) r=0 td={t_start}
Vph_shbp shbp_drv 0 pwl(0 {v_rest} {t_edge} {v_hi} {t_sample} {v_hi} {t_sample+t_edge} 0 {t_hold} 0
+ {t_hold+t_edge} {v_hi} {t_cyc} {v_hi}) r=0 td={t_start}

* phase N
Vph_s4 s4_drv 0 pwl(0 0 {t_n+t_s2_on} 0 {t_n+t_s2_on+t_edge} {v_hi} {t_n+t_s2_off} {v_hi}
+ {t_n+t_s2_off+t_edge} 0 {t_cyc} 0) r=0 td={t_start}
Vph_s5 s5_drv 0 pwl(0 {v_rest} {t_edge} {v_hi} {t_n+t_open} {v_hi} {t_n+t_open+t_edge} 0 {t_n+t_s3_on} 0
+ {t_n+t_s3_on+t_edge} {v_hi} {t_cyc} {v_hi}) r=0 td={t_start}
Vph_shtn shtn_drv 0 pwl(0 0 {t_n} 0 {t_n+t_edge} {v_hi} {t_n+t_sht_off} {v_hi}
+ {t_n+t_sht_off+t_edge} 0 {t_cyc} 0) r=0 td={t_start}
Vph_shbn shbn_drv 0 pwl(0 {v_rest} {t_edge} {v_hi} {t_n+t_sample} {v_hi} {t_n+t_sample+t_edge} 0 {t_n+t_hold} 0
+ {t_n+t_hold+t_edge} {v_hi} {t_cyc} {v_hi}) r=0 td={t_start}

* driver impedance
Rph_s1 s1_drv s1 50
Rph_s2 s2_drv s2 50
Rph_s3 s3_drv s3 50
Rph_s4 s4_drv s4 50
Rph_s5 s5_drv s5 50
Rph_shtp shtp_drv sht_p 50
Rph_shtn shtn_drv sht_n 50
Rph_shbp shbp_drv shb_p 50
Rph_shbn shbn_drv shb_n 50
