* gabdiv division settling
.include cells/gabdiv.spice
.include benches/testbench.sp
.include benches/phases.sp
.param short=0 stretch=11u cdp=250p cdn=250p

* S2 closes at 3.1 us and S4 at 28.1 us, the finals are read 10 us after each check
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save dp dn xdut.holdp xdut.holdn
tran 20n 39.2u
meas tran dp_check find v(dp) at=4.1u
meas tran dp_final find v(dp) at=14.1u
meas tran holdp_check find v(xdut.holdp) at=4.1u
meas tran holdp_final find v(xdut.holdp) at=14.1u
meas tran dn_check find v(dn) at=29.1u
meas tran dn_final find v(dn) at=39.1u
meas tran holdn_check find v(xdut.holdn) at=29.1u
meas tran holdn_final find v(xdut.holdn) at=39.1u
let err_dp_uv = abs(dp_check-dp_final)*1e6
let err_holdp_uv = abs(holdp_check-holdp_final)*1e6
let err_dn_uv = abs(dn_check-dn_final)*1e6
let err_holdn_uv = abs(holdn_check-holdn_final)*1e6
let err_uv = err_dp_uv
if err_holdp_uv > err_uv
  let err_uv = err_holdp_uv
end
if err_dn_uv > err_uv
  let err_uv = err_dn_uv
end
if err_holdn_uv > err_uv
  let err_uv = err_holdn_uv
end
echo "err_uv = $&err_uv"
echo "err_dp_uv = $&err_dp_uv"
echo "err_holdp_uv = $&err_holdp_uv"
echo "err_dn_uv = $&err_dn_uv"
echo "err_holdn_uv = $&err_holdn_uv"
.endc
.end
