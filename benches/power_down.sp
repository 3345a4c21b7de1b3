* gabdiv power-down current
.include cells/gabdiv.spice
.include benches/testbench.sp
.include benches/phases.sp
.param phases_on=0 en_v1=0 en_v2=0

* With EN low and every phase low the sensor pins, CREF and the hold nodes float, so the operating
* point holds them at ground.
.ic v(dp)=0 v(dn)=0 v(cref)=0 v(xdut.holdp)=0 v(xdut.holdn)=0
.control
set num_threads=1
save vsup#branch vrefh#branch vrefl#branch vdd en
tran 50n 20u 0 50n
meas tran i_vdd avg i(vsup) from=10u to=20u
meas tran i_vrefh avg i(vrefh) from=10u to=20u
meas tran i_vrefl avg i(vrefl) from=10u to=20u
meas tran en_max max v(en) from=0 to=20u
let pd_current_na = -i_vdd*1e9
let vrefh_na = -i_vrefh*1e9
let vrefl_na = -i_vrefl*1e9
let en_max_mv = en_max*1e3
echo "pd_current_na = $&pd_current_na"
echo "vrefh_na = $&vrefh_na"
echo "vrefl_na = $&vrefl_na"
echo "en_max_mv = $&en_max_mv"
.endc
.end
