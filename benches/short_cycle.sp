* gabdiv short cycle
* Phase N starts at 8 us, and each output is read 2 us into its hold to 12 digits. meas keeps 7,
* so a coarse reading is refined by a second one of the small remainder. The step is held to 20 ns
* so that every edge of the phases is resolved.
.include testbench.sp
.include phases.sp
.param short=1
.options rshunt=1e12
.tran 20n {t_n+t_read+0.1u} 0 20n

.control
set num_threads=1
save outp outn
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
if vp_coarse <= unset | vn_coarse <= unset | vp_fine <= unset | vn_fine <= unset
  echo "error: a reading of the short cycle found nothing"
  quit 1
end
let result_vp = vp_coarse + vp_fine
let result_vn = vn_coarse + vn_fine
set numdgt=12
print result_vp result_vn
.endc
