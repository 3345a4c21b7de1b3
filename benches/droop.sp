* gabdiv hold droop
.include cells/gabdiv.spice
.include benches/testbench.sp
.include benches/phases.sp
.param short=0 cdp=50p cdn=250p

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save outp outn
tran 50n 51.3u
meas tran p_start find v(outp) at=6.2u
meas tran p_end find v(outp) at=26.2u
meas tran n_start find v(outn) at=31.2u
meas tran n_end find v(outn) at=51.2u
let droop_p_uv = abs(p_end-p_start)*1e6
let droop_n_uv = abs(n_end-n_start)*1e6

* swapped sensor
alterparam cdp=250p
alterparam cdn=50p
reset
tran 50n 51.3u
meas tran p_start_swap find v(outp) at=6.2u
meas tran p_end_swap find v(outp) at=26.2u
meas tran n_start_swap find v(outn) at=31.2u
meas tran n_end_swap find v(outn) at=51.2u
let droop_p_swap_uv = abs(p_end_swap-p_start_swap)*1e6
let droop_n_swap_uv = abs(n_end_swap-n_start_swap)*1e6

let droop_uv = droop_p_uv
if droop_n_uv > droop_uv
  let droop_uv = droop_n_uv
end
if droop_p_swap_uv > droop_uv
  let droop_uv = droop_p_swap_uv
end
if droop_n_swap_uv > droop_uv
  let droop_uv = droop_n_swap_uv
end
echo "droop_uv = $&droop_uv"
echo "droop_p_50pf_uv = $&droop_p_uv"
echo "droop_n_250pf_uv = $&droop_n_uv"
echo "droop_p_250pf_uv = $&droop_p_swap_uv"
echo "droop_n_50pf_uv = $&droop_n_swap_uv"
.endc
.end
