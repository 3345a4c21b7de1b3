* gabdiv enable toggled between cycles
* Short cycles follow each other every 16 us. EN falls 15.5 us into every second one, while both
* sides hold, and rises 6.5 us later, 10 us before the next cycle that runs. From EN falling until
* that cycle the phase pins are forced low, as the SoC keeps them while the macro sleeps or wakes.
* Cycle 0 runs from the operating point, and cycles 1 to 3 each follow a power-down.
.include testbench.sp
.include phases.sp
.param short=1
.param t_period=32u t_drop=15.5u t_low=6.5u
.param en_v1=1 en_v2=0 en_td={t_drop} en_tr=5n en_pw={t_low} en_per={t_period}
.csparam t_every={t_period} t_fall={t_drop} t_rise={t_drop+t_low}

* phases forced low
Vabort abort 0 pulse(0 1 {t_drop} 5n 5n {t_period-t_drop} {t_period})
.model phase_clamp sw vt=0.5 vh=0.1 ron=1 roff=1e12
Sclamp_s1 s1 0 abort 0 phase_clamp
Sclamp_s2 s2 0 abort 0 phase_clamp
Sclamp_s3 s3 0 abort 0 phase_clamp
Sclamp_s4 s4 0 abort 0 phase_clamp
Sclamp_s5 s5 0 abort 0 phase_clamp
Sclamp_shtp sht_p 0 abort 0 phase_clamp
Sclamp_shtn sht_n 0 abort 0 phase_clamp
Sclamp_shbp shb_p 0 abort 0 phase_clamp
Sclamp_shbn shb_n 0 abort 0 phase_clamp

.options rshunt=1e12
.tran 20n {3*t_period+t_n+t_read+0.1u} 0 20n

.control
set num_threads=1
save outp outn vdd vsup#branch
run
let unset = -1e30
foreach k 0 1 2 3
  let t_p = $k*t_every + t_read_p
  let t_n = $k*t_every + t_read_n
  let vp_coarse = unset
  let vn_coarse = unset
  meas tran vp_coarse find v(outp) at=$&t_p
  meas tran vn_coarse find v(outn) at=$&t_n
  let vp_rest = v(outp) - vp_coarse
  let vn_rest = v(outn) - vn_coarse
  let vp_fine = unset
  let vn_fine = unset
  meas tran vp_fine find vp_rest at=$&t_p
  meas tran vn_fine find vn_rest at=$&t_n
  if vp_coarse <= unset | vn_coarse <= unset | vp_fine <= unset | vn_fine <= unset
    echo "error: a reading of cycle $k found nothing"
    quit 1
  end
  let result_vp_$k = vp_coarse + vp_fine
  let result_vn_$k = vn_coarse + vn_fine
  set numdgt=12
  print result_vp_$k result_vn_$k
end

* outputs at the end of each power-down
foreach k 0 1 2
  let t_low_end = $k*t_every + t_rise - 0.1u
  let outp_low = unset
  let outn_low = unset
  meas tran outp_low find v(outp) at=$&t_low_end
  meas tran outn_low find v(outn) at=$&t_low_end
  if outp_low <= unset | outn_low <= unset
    echo "error: no output reading at the end of power-down $k"
    quit 1
  end
  let result_out_low_mv_$k = max(outp_low, outn_low)*1e3
  print result_out_low_mv_$k
end
.endc
