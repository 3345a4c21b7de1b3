* gabdiv bias start-up
.include cells/gabdiv.spice
.include benches/testbench.sp
.include benches/phases.sp
.param phases_on=0 ramp_on=0 ramp_t0=1u ramp_t=1u

* The final current comes from a run with the supply already up and the core guided into its
* running state, so a core that never leaves its zero-current state cannot pass as settled.
.nodeset v(xdut.xbias.nr)=0.085

.options method=gear reltol=1e-4
.control
set num_threads=1
save vdd xdut.xbias.nr vrefh#branch

* running reference
tran 50n 40u 0 50n
meas tran nr_final find v(xdut.xbias.nr) at=40u

* 1 us ramp, references alongside
alterparam ramp_on=1
alterparam ramp_t=1u
reset
tran 20n 60u 0 20n
let band_fast = abs(v(xdut.xbias.nr)/nr_final-1) gt 0.05
let t_fast_us = vecmax(time*band_fast)*1e6-1.9
if t_fast_us < 0
  let t_fast_us = 0
end
let end_fast_pct = abs(v(xdut.xbias.nr)[length(time)-1]/nr_final-1)*100
if end_fast_pct > 5
  let t_fast_us = 1000
end

* 100 us ramp, references alongside
alterparam ramp_t=100u
reset
tran 50n 160u 0 50n
let band_slow = abs(v(xdut.xbias.nr)/nr_final-1) gt 0.05
let t_slow_us = vecmax(time*band_slow)*1e6-91
if t_slow_us < 0
  let t_slow_us = 0
end
let end_slow_pct = abs(v(xdut.xbias.nr)[length(time)-1]/nr_final-1)*100
if end_slow_pct > 5
  let t_slow_us = 1000
end
let vrefh_ramped = abs(i(vrefh))
meas tran vrefh_peak_ramped max vrefh_ramped

* references present before the supply, reported only
alterparam refs_first=1
reset
tran 50n 110u 0 50n
let vrefh_first = abs(i(vrefh))
meas tran vrefh_peak_first max vrefh_first

let t_us = t_fast_us
if t_slow_us > t_us
  let t_us = t_slow_us
end
let nr_final_mv = nr_final*1e3
let vrefh_peak_ma = vrefh_peak_first*1e3
let vrefh_peak_ramped_ma = vrefh_peak_ramped*1e3
echo "t_us = $&t_us"
echo "t_fast_us = $&t_fast_us"
echo "t_slow_us = $&t_slow_us"
echo "end_fast_pct = $&end_fast_pct"
echo "end_slow_pct = $&end_slow_pct"
echo "nr_final_mv = $&nr_final_mv"
echo "vrefh_peak_ma = $&vrefh_peak_ma"
echo "vrefh_peak_ramped_ma = $&vrefh_peak_ramped_ma"
.endc
.end
