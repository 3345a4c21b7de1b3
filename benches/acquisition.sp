* gabdiv output acquisition and supply rejection of the held outputs
* At t = 0 the phase clocks hold both sides, so the operating point is the hold. Each hold node is
* tied to its level through 10 Gohm, which sets its operating point and nothing above 10 Hz.
* Leakage pulls the held level somewhat below v_held, and the level is printed. The nodeset guides
* the operating point, which failed at ss_cold without it.
.include cells/gabdiv.spice
.include benches/testbench.sp
.include benches/phases.sp
.param v_held=1.5 r_switch=250 t_join=1u t_acq_end=4u
* the cycle never starts, so every phase stays at its level of t0
.param t_start=1

* held levels
Vheld held 0 {v_held}
Rtie_p xdut.holdp held 1e10
Rtie_n xdut.holdn held 1e10
.nodeset v(xdut.holdp)={v_held} v(xdut.holdn)={v_held} v(outp)={v_held} v(outn)={v_held}

* sampling capacitor of the ADC, precharged to VSS, joining OUTP at t_join
Vjoin join 0 pwl(0 0 {t_join} 0 {t_join+1n} 1)
.model adc_switch sw vt=0.5 vh=0.1 ron={r_switch} roff=1e12
Sjoin outp sar join 0 adc_switch
Csar sar 0 5p
Rsar_reset sar 0 1e12
.ic v(sar)=0

.options rshunt=1e12
.csparam t_joined={t_join} t_end={t_acq_end}
.control
set num_threads=1
save outp sar vdd vsup#branch

* acquisition
tran 1n $&t_end 0 2n
meas tran v_final find v(outp) at=$&t_end
let off_band = abs(v(outp) - v_final) gt 10e-6
let last_out = vecmax(vector(length(time))*off_band)
let t_acq_us = (time[last_out] - t_joined)*1e6
meas tran v_dip min v(outp) from=$&t_joined to=$&t_end
let dip_mv = (v_final - v_dip)*1e3
if t_acq_us >= (t_end - t_joined)*1e6 - 0.5
  echo "error: the output did not settle to 10 uV within the run"
  quit 1
end
echo "held_v = $&v_final"
echo "t_acq_us = $&t_acq_us"
echo "dip_mv = $&dip_mv"

* supply rejection of the held output
alter @vsup[acmag] = 1
ac dec 10 100 10meg
let rejection = -db(v(outp))
meas ac psrr_1k find rejection at=1e3
meas ac psrr_10k find rejection at=1e4
meas ac psrr_100k find rejection at=1e5
meas ac psrr_1meg find rejection at=1e6
meas ac psrr_min_100k min rejection from=100 to=1e5
echo "psrr_1k_db = $&psrr_1k"
echo "psrr_10k_db = $&psrr_10k"
echo "psrr_100k_db = $&psrr_100k"
echo "psrr_1meg_db = $&psrr_1meg"
echo "psrr_min_db = $&psrr_min_100k"
.endc
.end
