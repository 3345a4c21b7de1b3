* gabdiv bias start-up
.include cells/gabdiv.spice
.include benches/testbench.sp
.include benches/phases.sp
.param phases_on=0 ramp_on=0 ramp_t0=1u ramp_t=1u

* The final current comes from a run with the supply already up and the core guided into its
* running state, so a core that never leaves its zero-current state cannot pass as settled.
.nodeset v(xdut.xbias.nr)=0.085

* With every phase low the sensor pins and the hold nodes float, so the operating point holds
* them at ground, where every ramp starts.
.ic v(dp)=0 v(dn)=0 v(xdut.holdp)=0 v(xdut.holdn)=0
.options gmin=1e-15
.control
set num_threads=1
save vdd xdut.xbias.nr vrefh#branch

* running reference
tran 50n 40u 0 50n
meas tran nr_final find v(xdut.xbias.nr) at=40u
set nr_ref = "$&nr_final"

* 1 us ramp, references alongside
alterparam ramp_on=1
alterparam ramp_t=1u
reset
tran 20n 60u 0 20n
let band = abs(v(xdut.xbias.nr)/ $nr_ref - 1) gt 0.05
let last_out = vecmax(vector(length(time))*band)
let entered = time[last_out]
let vdd_entered = v(vdd)[last_out]
let settled = entered*1e6 - 1.9
let ending = abs(v(xdut.xbias.nr)[length(time)-1]/ $nr_ref - 1)*100
set t_fast = "$&settled"
set vdd_fast = "$&vdd_entered"
set end_fast = "$&ending"

* 100 us ramp, references alongside
alterparam ramp_t=100u
reset
tran 50n 160u 0 50n
let band = abs(v(xdut.xbias.nr)/ $nr_ref - 1) gt 0.05
let last_out = vecmax(vector(length(time))*band)
let entered = time[last_out]
let vdd_entered = v(vdd)[last_out]
let settled = entered*1e6 - 91
let ending = abs(v(xdut.xbias.nr)[length(time)-1]/ $nr_ref - 1)*100
let vrefh_abs = abs(i(vrefh))
let vrefh_peak = vecmax(vrefh_abs)*1e3
set t_slow = "$&settled"
set vdd_slow = "$&vdd_entered"
set end_slow = "$&ending"
set peak_ramped = "$&vrefh_peak"

* references present before the supply, reported only
alterparam refs_first=1
reset
tran 50n 110u 0 50n
let vrefh_abs = abs(i(vrefh))
let vrefh_peak = vecmax(vrefh_abs)*1e3
set peak_first = "$&vrefh_peak"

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
let nr_final_mv = $nr_ref * 1e3
echo "t_us = $&t_us"
echo "t_fast_us = $&t_fast_us"
echo "t_slow_us = $&t_slow_us"
echo "vdd_in_band_fast_v = $vdd_fast"
echo "vdd_in_band_slow_v = $vdd_slow"
echo "end_fast_pct = $end_fast"
echo "end_slow_pct = $end_slow"
echo "nr_final_mv = $&nr_final_mv"
echo "vrefh_peak_ma = $peak_first"
echo "vrefh_peak_ramped_ma = $peak_ramped"
.endc
.end
