* gabdiv hold droop
.include cells/gabdiv.spice
.include benches/testbench.sp
.include benches/phases.sp
.param short=0 cdp=50p cdn=250p

* The hold nodes float at t = 0, so the operating point holds them at the clamp level they
* start tracking from. gmin is lowered and no rshunt is set, because either at its default
* drains a few pA from a hold node and would be read as droop.
.ic v(xdut.holdp)=0.5 v(xdut.holdn)=0.5

* Each follower's input pair is copied by a replica on the voltages of its terminals, which
* draws nothing from the cell. Its gate current stands for the pair's, because the devices of
* an extracted gd_buf are renumbered and cannot be probed by name.
erep_gate_p rep_gate_p 0 xdut.holdp 0 1
erep_tail_p rep_tail_p 0 xdut.xbufp.tail 0 1
erep_drain_p rep_drain_p 0 xdut.xbufp.f1 0 1
xrep_pair_p rep_drain_p rep_gate_p rep_tail_p rep_tail_p sg13_hv_pmos w=100u l=0.5u ng=10
erep_gate_n rep_gate_n 0 xdut.holdn 0 1
erep_tail_n rep_tail_n 0 xdut.xbufn.tail 0 1
erep_drain_n rep_drain_n 0 xdut.xbufn.f1 0 1
xrep_pair_n rep_drain_n rep_gate_n rep_tail_n rep_tail_n sg13_hv_pmos w=100u l=0.5u ng=10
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
  foreach side p n
    save @n.xdut.xsh{$side}.xmn.nsg13_hv_nmos[ise] @n.xdut.xsh{$side}.xmp.nsg13_hv_pmos[ise]
    save @r.xdut.xsh{$side}.xch.r1[i] @c.xdut.xcw_hold{$side}.c1[i]
    save @n.xrep_pair_{$side}.nsg13_hv_pmos[ige]
    save @n.xdut.xsh{$side}.xmp.nsg13_hv_pmos[igisl] @n.xdut.xsh{$side}.xmp.nsg13_hv_pmos[ijs]
  end
  let t_stop = t_hold_n + 21.1u
  tran 50n $&t_stop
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

  * hold node currents
  * Each is the current that a device draws from the hold node, in pA, positive out of the node
  * into the device, averaged from the start of the droop window until 0.1 us before the other
  * phase's first edge, which couples a few uV into the held node. The PSP opvars give a PMOS's
  * terminal current with the NMOS sign, so the PMOS figure is the negated ise. ige holds the
  * gate's dc current only, and the gate's charge current is below 1 fA at these slopes. The
  * PMOS figure is split into gate-induced leakage at its hold-side junction (igisl) and that
  * junction's own diode current (ijs).
  foreach side_number 1 2
    if $side_number = 1
      set side = p
      let window_from = t_hold_p + 1u
      let window_to = t_phase_n - 0.1u
    else
      set side = n
      let window_from = t_hold_n + 1u
      let window_to = t_cycle - 0.1u
    end
    set t_from = "$&window_from"
    set t_to = "$&window_to"
    if $side_number = $setting
      set size = 50
    else
      set size = 250
    end
    let i_mn = @n.xdut.xsh{$side}.xmn.nsg13_hv_nmos[ise]*1e12
    let i_mp = -@n.xdut.xsh{$side}.xmp.nsg13_hv_pmos[ise]*1e12
    let i_mp_gidl = -@n.xdut.xsh{$side}.xmp.nsg13_hv_pmos[igisl]*1e12
    let i_mp_junction = @n.xdut.xsh{$side}.xmp.nsg13_hv_pmos[ijs]*1e12
    let i_ch = @r.xdut.xsh{$side}.xch.r1[i]*1e12
    let i_gate = @n.xrep_pair_{$side}.nsg13_hv_pmos[ige]*1e12
    let i_wire = @c.xdut.xcw_hold{$side}.c1[i]*1e12
    let c_hold = @c.xdut.xsh{$side}.xch.c1[capacitance]
    if length(i_mn) < 100 or length(i_mp) < 100 or length(i_mp_gidl) < 100 or length(i_mp_junction) < 100 or length(i_ch) < 100 or length(i_gate) < 100 or length(i_wire) < 100
      echo "error: a current of hold{$side} was not saved"
      quit 1
    end
    let v_start = unset
    meas tran v_start find xdut.hold{$side} at=$t_from
    let v_rel = xdut.hold{$side} - v_start
    let mn = unset
    let mp = unset
    let mp_gidl = unset
    let mp_junction = unset
    let ch = unset
    let gate = unset
    let wire = unset
    let v_a = unset
    let v_b = unset
    meas tran mn avg i_mn from=$t_from to=$t_to
    meas tran mp avg i_mp from=$t_from to=$t_to
    meas tran mp_gidl avg i_mp_gidl from=$t_from to=$t_to
    meas tran mp_junction avg i_mp_junction from=$t_from to=$t_to
    meas tran ch avg i_ch from=$t_from to=$t_to
    meas tran gate avg i_gate from=$t_from to=$t_to
    meas tran wire avg i_wire from=$t_from to=$t_to
    meas tran v_a find v_rel at=$t_from
    meas tran v_b find v_rel at=$t_to
    if v_start <= unset or mn <= unset or mp <= unset or mp_gidl <= unset or mp_junction <= unset or ch <= unset or gate <= unset or wire <= unset or v_a <= unset or v_b <= unset
      echo "error: a measure of hold current found nothing"
      quit 1
    end
    if c_hold < 4e-12 or c_hold > 6e-12
      echo "error: hold capacitance read as $&c_hold"
      quit 1
    end

    * kcl on the hold node against c_h dv/dt
    * The tolerance of 0.01 pA plus a tenth of the largest device current covers the gmin
    * shunts (1e-15 S on every junction, which no opvar shows) and the integration error of a
    * drift of a few uV. A swapped sign or terminal misses it by far more.
    let cdvdt = c_hold*(v_b - v_a)/($t_to - $t_from)*1e12
    let residual = mn + mp + gate + wire + cdvdt
    let terms = vector(4)
    let terms[0] = mn
    let terms[1] = mp
    let terms[2] = ch
    let terms[3] = cdvdt
    let tolerance = 0.01 + 0.1*vecmax(abs(terms))
    if abs(residual) > tolerance
      echo "error: currents on hold{$side} miss c dv/dt by $&residual pA"
      quit 1
    end
    let v_hold = v_start
    echo "hold_{$side}_{$size}pf_v = $&v_hold"
    echo "hold_{$side}_{$size}pf_mn_pa = $&mn"
    echo "hold_{$side}_{$size}pf_mp_pa = $&mp"
    echo "hold_{$side}_{$size}pf_mp_gidl_pa = $&mp_gidl"
    echo "hold_{$side}_{$size}pf_mp_junction_pa = $&mp_junction"
    echo "hold_{$side}_{$size}pf_ch_pa = $&ch"
    echo "hold_{$side}_{$size}pf_gate_pa = $&gate"
    echo "hold_{$side}_{$size}pf_wire_pa = $&wire"
    echo "hold_{$side}_{$size}pf_cdvdt_pa = $&cdvdt"
    echo "hold_{$side}_{$size}pf_residual_pa = $&residual"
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
