* gabdiv division settling
.include cells/gabdiv.spice
.include benches/testbench.sp
.include benches/phases.sp
.param short=0 stretch=11u cdp=250p cdn=250p

* each node is checked 1 us after S2 (S4) closes, and its final value is read 10 us later
.options rshunt=1e12
.control
set num_threads=1
save dp dn xdut.holdp xdut.holdn
let t_stop = t_close_n + 11.1u
tran 20n $&t_stop
let unset = -1e9
let p_check = t_close_p + 1u
let p_final = t_close_p + 11u
let n_check = t_close_n + 1u
let n_final = t_close_n + 11u

* each node is read against its final value, so the 7 digits of meas resolve the difference
let dp_final = unset
let holdp_final = unset
let dn_final = unset
let holdn_final = unset
meas tran dp_final find v(dp) at=$&p_final
meas tran holdp_final find v(xdut.holdp) at=$&p_final
meas tran dn_final find v(dn) at=$&n_final
meas tran holdn_final find v(xdut.holdn) at=$&n_final
let dp_rel = v(dp) - dp_final
let holdp_rel = v(xdut.holdp) - holdp_final
let dn_rel = v(dn) - dn_final
let holdn_rel = v(xdut.holdn) - holdn_final
let dp_check = unset
let dp_end = unset
let holdp_check = unset
let holdp_end = unset
let dn_check = unset
let dn_end = unset
let holdn_check = unset
let holdn_end = unset
meas tran dp_check find dp_rel at=$&p_check
meas tran dp_end find dp_rel at=$&p_final
meas tran holdp_check find holdp_rel at=$&p_check
meas tran holdp_end find holdp_rel at=$&p_final
meas tran dn_check find dn_rel at=$&n_check
meas tran dn_end find dn_rel at=$&n_final
meas tran holdn_check find holdn_rel at=$&n_check
meas tran holdn_end find holdn_rel at=$&n_final

let found = vector(12)
let found[0] = dp_final
let found[1] = holdp_final
let found[2] = dn_final
let found[3] = holdn_final
let found[4] = dp_check
let found[5] = dp_end
let found[6] = holdp_check
let found[7] = holdp_end
let found[8] = dn_check
let found[9] = dn_end
let found[10] = holdn_check
let found[11] = holdn_end
if vecmin(found) <= unset
  echo "error: a measure of settle found nothing"
  quit 1
end

let errors = vector(4)
let errors[0] = abs(dp_check - dp_end)*1e6
let errors[1] = abs(holdp_check - holdp_end)*1e6
let errors[2] = abs(dn_check - dn_end)*1e6
let errors[3] = abs(holdn_check - holdn_end)*1e6
let err_uv = vecmax(errors)
let err_dp_uv = errors[0]
let err_holdp_uv = errors[1]
let err_dn_uv = errors[2]
let err_holdn_uv = errors[3]
echo "err_uv = $&err_uv"
echo "err_dp_uv = $&err_dp_uv"
echo "err_holdp_uv = $&err_holdp_uv"
echo "err_dn_uv = $&err_dn_uv"
echo "err_holdn_uv = $&err_holdn_uv"
.endc
.end
