* gabdiv bias start-up, gd_bias alone with its two buffers as loads
.include cells/gd_buf.spice
.param ramp_on=0 ramp_t0=1u ramp_t=1u
.param env_lo={1-ramp_on}
.param v_in={(vrefh+vrefl)/2}

* supply, and the buffer inputs, which follow the references up with it
Vsup vdd_drv 0 pwl(0 {vdd*env_lo} {ramp_t0} {vdd*env_lo} {ramp_t0+ramp_t} {vdd})
Rsup vdd_drv vdd 1
Vin in_drv 0 pwl(0 {v_in*env_lo} {ramp_t0} {v_in*env_lo} {ramp_t0+ramp_t} {v_in})
Rin in_drv in 10

xbias vdd 0 vdd ibp ibn gd_bias

* both buffers as followers into the adc load, each sink through its own ammeter
Vibp ibp_buf ibp 0
Vibn ibn_buf ibn 0
xbufp vdd 0 vdd ibp_buf in outp outp gd_buf
xbufn vdd 0 vdd ibn_buf in outn outn gd_buf
Cadc_p outp 0 5p
Cadc_n outn 0 5p

* The final current comes from a run with the supply already up and the core guided into its
* running state, so a core that never leaves its zero-current state cannot pass as settled.
.nodeset v(xbias.nr)=0.085
.options gmin=1e-15
.control
set num_threads=1
save vdd vibp#branch vibn#branch xbias.nr

* running currents
tran 50n 40u 0 50n
meas tran ibp_final find i(vibp) at=40u
meas tran ibn_final find i(vibn) at=40u
meas tran nr_final find v(xbias.nr) at=40u
set ibp_ref = "$&ibp_final"
set ibn_ref = "$&ibn_final"
let ib_ua = (ibp_final + ibn_final)/2*1e6
let ibp_ua = ibp_final*1e6
let ibn_ua = ibn_final*1e6
let nr_mv = nr_final*1e3
set ib_ua = "$&ib_ua"
set ibp_ua = "$&ibp_ua"
set ibn_ua = "$&ibn_ua"
set nr_mv = "$&nr_mv"

* 1 us ramp
alterparam ramp_on=1
alterparam ramp_t=1u
reset
tran 20n 60u 0 20n
let out_p = abs(i(vibp)/ $ibp_ref - 1) gt 0.05
let out_n = abs(i(vibn)/ $ibn_ref - 1) gt 0.05
let band = (out_p + out_n) gt 0
let last_out = vecmax(vector(length(time))*band)
let entered = time[last_out]
let settled = entered*1e6 - 1.9
let ending_p = abs(i(vibp)[length(time)-1]/ $ibp_ref - 1)*100
let ending_n = abs(i(vibn)[length(time)-1]/ $ibn_ref - 1)*100
let ending = max(ending_p, ending_n)
set t_fast = "$&settled"
set end_fast = "$&ending"

* 100 us ramp
alterparam ramp_t=100u
reset
tran 50n 160u 0 50n
let out_p = abs(i(vibp)/ $ibp_ref - 1) gt 0.05
let out_n = abs(i(vibn)/ $ibn_ref - 1) gt 0.05
let band = (out_p + out_n) gt 0
let last_out = vecmax(vector(length(time))*band)
let entered = time[last_out]
let settled = entered*1e6 - 91
let ending_p = abs(i(vibp)[length(time)-1]/ $ibp_ref - 1)*100
let ending_n = abs(i(vibn)[length(time)-1]/ $ibn_ref - 1)*100
let ending = max(ending_p, ending_n)
set t_slow = "$&settled"
set end_slow = "$&ending"

* Times are signed from VDD at 90 %, and negative where the current is in its band earlier.
* A ramp that ends off the running current never started.
let t_fast_us = $t_fast
let t_slow_us = $t_slow
if $end_fast > 5
  let t_fast_us = 1000
end
if $end_slow > 5
  let t_slow_us = 1000
end
let t_us = t_fast_us
if t_slow_us > t_us
  let t_us = t_slow_us
end
echo "t_us = $&t_us"
echo "t_fast_us = $&t_fast_us"
echo "t_slow_us = $&t_slow_us"
echo "end_fast_pct = $end_fast"
echo "end_slow_pct = $end_slow"
echo "ib_ua = $ib_ua"
echo "ibp_ua = $ibp_ua"
echo "ibn_ua = $ibn_ua"
echo "nr_mv = $nr_mv"
.endc
.end
