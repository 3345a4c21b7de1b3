* gabdiv hold droop
.include cells/gabdiv.spice
.include benches/testbench.sp
.include benches/phases.sp
.param short=0 cdp=50p cdn=250p

* The hold nodes float at t = 0, so the operating point holds them at the clamp level they
* start tracking from. The step is held to 20 ns, as in the short cycle, because with 50 ns steps
* and this gmin one run at ff_hot stopped in a quiet stretch of the division. gmin is lowered and no rshunt is set, because either at its default
* drains a few pA from a hold node and would be read as droop.
.ic v(xdut.holdp)=0.5 v(xdut.holdn)=0.5

.options gmin=1e-15

.control
set num_threads=1
let unset = -1e9

* drift of each output from 1 us to 21 us into its hold, taken as an offset from the first
* reading so that the 7 digits of meas resolve it
foreach setting 1 2
  if $setting = 2
    alterparam cdp=250p
    alterparam cdn=50p
    reset
  end

  * reset drops the save list, so it is given again for every run
  save outp outn xdut.holdp xdut.holdn
  let t_stop = t_hold_n + 21.1u
  tran 50n $&t_stop 0 20n
  let p_from = t_hold_p + 1u
  let p_to = t_hold_p + 21u
  let n_from = t_hold_n + 1u
  let n_to = t_hold_n + 21u
  let p_start = unset
  let n_start = unset
  meas tran p_start find v(outp) at=$&p_from
  meas tran n_start find v(outn) at=$&n_from
  let p_rel = v(outp) - p_start
  let n_rel = v(outn) - n_start
  let p_a = unset
  let p_b = unset
  let n_a = unset
  let n_b = unset
  meas tran p_a find p_rel at=$&p_from
  meas tran p_b find p_rel at=$&p_to
  meas tran n_a find n_rel at=$&n_from
  meas tran n_b find n_rel at=$&n_to
  if p_start <= unset or n_start <= unset or p_a <= unset or p_b <= unset or n_a <= unset or n_b <= unset
    echo "error: a measure of droop found nothing"
    quit 1
  end
  let p_drift = (p_b - p_a)*1e6
  let n_drift = (n_b - n_a)*1e6
  set p_uv_$setting = "$&p_drift"
  set n_uv_$setting = "$&n_drift"

  * held level of each side at the start of its window
  foreach side_number 1 2
    if $side_number = 1
      set side = p
      let window_from = t_hold_p + 1u
    else
      set side = n
      let window_from = t_hold_n + 1u
    end
    if $side_number = $setting
      set size = 50
    else
      set size = 250
    end
    let v_hold = unset
    meas tran v_hold find xdut.hold{$side} at=$&window_from
    if v_hold <= unset
      echo "error: the level of hold{$side} was not found"
      quit 1
    end
    echo "hold_{$side}_{$size}pf_v = $&v_hold"
  end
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
