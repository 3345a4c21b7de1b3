* gabdiv phase clocks
* short=1 starts phase N at 8 us for the track, trim and model benches, short=0 gives the nominal
* 50 us cycle. stretch delays every edge from the sampling instant on, so a division can settle
* longer. phases_on=0 keeps every phase low.

.param short=0 stretch=0 phases_on=1
.param t_edge=5n
.param t_n={short > 0.5 ? 8u : 25u}
.param t_cyc={2*t_n}
.param v_hi={vdd*phases_on}

* phase P
Vph_s1 s1_drv 0 pwl(0 0 0.1u 0 {0.1u+t_edge} {v_hi} 3u {v_hi} {3u+t_edge} 0
+ {t_n+0.1u} 0 {t_n+0.1u+t_edge} {v_hi} {t_n+3u} {v_hi} {t_n+3u+t_edge} 0 {t_cyc} 0) r=0
Vph_s2 s2_drv 0 pwl(0 0 3.1u 0 {3.1u+t_edge} {v_hi} {5.3u+stretch} {v_hi}
+ {5.3u+stretch+t_edge} 0 {t_cyc} 0) r=0
Vph_s3 s3_drv 0 pwl(0 {v_hi} 3u {v_hi} {3u+t_edge} 0 {5.4u+stretch} 0
+ {5.4u+stretch+t_edge} {v_hi} {t_cyc} {v_hi}) r=0
Vph_shtp shtp_drv 0 pwl(0 0 {t_edge} {v_hi} {5.15u+stretch} {v_hi} {5.15u+stretch+t_edge} 0
+ {t_cyc} 0) r=0
Vph_shbp shbp_drv 0 pwl(0 {v_hi} {5.1u+stretch} {v_hi} {5.1u+stretch+t_edge} 0
+ {5.2u+stretch} 0 {5.2u+stretch+t_edge} {v_hi} {t_cyc} {v_hi}) r=0

* phase N
Vph_s4 s4_drv 0 pwl(0 0 {t_n+3.1u} 0 {t_n+3.1u+t_edge} {v_hi} {t_n+5.3u+stretch} {v_hi}
+ {t_n+5.3u+stretch+t_edge} 0 {t_cyc} 0) r=0
Vph_s5 s5_drv 0 pwl(0 {v_hi} {t_n+3u} {v_hi} {t_n+3u+t_edge} 0 {t_n+5.4u+stretch} 0
+ {t_n+5.4u+stretch+t_edge} {v_hi} {t_cyc} {v_hi}) r=0
Vph_shtn shtn_drv 0 pwl(0 0 {t_n} 0 {t_n+t_edge} {v_hi} {t_n+5.15u+stretch} {v_hi}
+ {t_n+5.15u+stretch+t_edge} 0 {t_cyc} 0) r=0
Vph_shbn shbn_drv 0 pwl(0 {v_hi} {t_n+5.1u+stretch} {v_hi} {t_n+5.1u+stretch+t_edge} 0
+ {t_n+5.2u+stretch} 0 {t_n+5.2u+stretch+t_edge} {v_hi} {t_cyc} {v_hi}) r=0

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
