* gabdiv cycle after a wake-up
* EN is low from the start, with every phase low, and rises at en_td. The cycle starts t_wake
* later. Each output is read 2 us into its hold as in the short cycle, and the supply energy is
* taken over the wake-up and over the cycle, and its current over the second half of the power-down.
.include testbench.sp
.include phases.sp
.param short=1 en_v1=0 en_v2=1 en_td=1u en_pw=1 t_wake=10u
.param t_start={en_td+t_wake} rest_low=1
.param t_stop={t_start+max(t_cyc, t_n+t_read+0.1u)}
.csparam t_asleep={en_td/2} t_en={en_td} t_begin={t_start} t_end={t_stop}

* With EN low and every phase low the sensor pins, CREF and the hold nodes float, so the operating
* point holds them at ground.
.ic v(dp)=0 v(dn)=0 v(cref)=0 v(xdut.holdp)=0 v(xdut.holdn)=0
.options rshunt=1e12
.tran 20n {t_stop} 0 20n

.control
set num_threads=1
save outp outn vdd vsup#branch
run
let unset = -1e30
let vp_coarse = unset
let vn_coarse = unset
meas tran vp_coarse find v(outp) at=$&t_read_p
meas tran vn_coarse find v(outn) at=$&t_read_n
let vp_rest = v(outp) - vp_coarse
let vn_rest = v(outn) - vn_coarse
let vp_fine = unset
let vn_fine = unset
meas tran vp_fine find vp_rest at=$&t_read_p
meas tran vn_fine find vn_rest at=$&t_read_n

* supply energy
let supply_power = -v(vdd)*i(vsup)
let e_wake = unset
let e_cycle = unset
let i_asleep = unset
meas tran e_wake integ supply_power from=$&t_en to=$&t_begin
meas tran e_cycle integ supply_power from=$&t_begin to=$&t_end
meas tran i_asleep avg i(vsup) from=$&t_asleep to=$&t_en
if vp_coarse <= unset | vn_coarse <= unset | vp_fine <= unset | vn_fine <= unset | e_wake <= unset | e_cycle <= unset | i_asleep <= unset
  echo "error: a reading of the wake-up cycle found nothing"
  quit 1
end
let result_vp = vp_coarse + vp_fine
let result_vn = vn_coarse + vn_fine
let result_e_wake_nj = e_wake*1e9
let result_e_cycle_nj = e_cycle*1e9
let result_asleep_na = -i_asleep*1e9
set numdgt=12
print result_vp result_vn result_e_wake_nj result_e_cycle_nj result_asleep_na
.endc
