* gabdiv hold droop
.include cells/gabdiv.spice
.include benches/testbench.sp
.include benches/phases.sp
.param short=0 cdp=50p cdn=250p

* The hold nodes float at t = 0, so the operating point holds them at the clamp level they
* start tracking from. gmin is lowered and no rshunt is set, because either at its default
* drains a few pA from a hold node and would be read as droop.
.ic v(xdut.holdp)=0.5 v(xdut.holdn)=0.5
.options method=gear reltol=1e-4 gmin=1e-15

.control
set num_threads=1
save outp outn
let unset = -1e9

* drift of each output from 1 us to 21 us into its hold, taken as an offset from the first
* reading so that the 7 digits of meas resolve it
foreach setting 1 2
  if $setting = 2
    alterparam cdp=250p
    alterparam cdn=50p
    reset
  end
  tran 50n 51.3u
  let p_start = unset
  let n_start = unset
  meas tran p_start find v(outp) at=6.2u
  meas tran n_start find v(outn) at=31.2u
  let p_rel = v(outp) - p_start
  let n_rel = v(outn) - n_start
  let p_a = unset
  let p_b = unset
  let n_a = unset
  let n_b = unset
  meas tran p_a find p_rel at=6.2u
  meas tran p_b find p_rel at=26.2u
  meas tran n_a find n_rel at=31.2u
  meas tran n_b find n_rel at=51.2u
  if p_start <= unset or n_start <= unset or p_a <= unset or p_b <= unset or n_a <= unset or n_b <= unset
    echo "error: a measure of droop found nothing"
    quit 1
  end
  let p_drift = (p_b - p_a)*1e6
  let n_drift = (n_b - n_a)*1e6
  set p_uv_$setting = "$&p_drift"
  set n_uv_$setting = "$&n_drift"
end

* worst magnitude of the four, signed drifts printed beside it
let drifts = vector(4)
let drifts[0] = $p_uv_1
let drifts[1] = $n_uv_1
let drifts[2] = $p_uv_2
let drifts[3] = $n_uv_2
let droop_uv = vecmax(abs(drifts))
echo "droop_uv = $&droop_uv"
echo "drift_p_50pf_uv = $p_uv_1"
echo "drift_n_250pf_uv = $n_uv_1"
echo "drift_p_250pf_uv = $p_uv_2"
echo "drift_n_50pf_uv = $n_uv_2"
.endc
.end
