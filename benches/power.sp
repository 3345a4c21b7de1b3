* gabdiv supply power
.include cells/gabdiv.spice
.include benches/testbench.sp
.include benches/phases.sp
.param short=0

* stand-alone bias with its outputs held where the buffers' diodes sit
Vbias_sup bias_vdd 0 {vdd}
xbias_probe bias_vdd 0 bias_vdd bias_ibp bias_ibn gd_bias
Vbias_ibp bias_vdd bias_ibp_sense {0.9}
Rbias_ibp bias_ibp_sense bias_ibp 1
Vbias_ibn bias_vdd bias_ibn_sense {0.9}
Rbias_ibn bias_ibn_sense bias_ibn 1

.options rshunt=1e12
.tran 50n 150u
.control
set num_threads=1
save vsup#branch vdd vbias_sup#branch vbias_ibp#branch vbias_ibn#branch
run
let supply_power = -v(vdd)*i(vsup)
meas tran p_avg avg supply_power from=50u to=150u
meas tran i_bias_sup avg i(vbias_sup) from=50u to=150u
meas tran i_ibp avg i(vbias_ibp) from=50u to=150u
meas tran i_ibn avg i(vbias_ibn) from=50u to=150u
let vdd_mw = p_avg*1e3
let bias_total_ua = -i_bias_sup*1e6
let ibp_ua = i_ibp*1e6
let ibn_ua = i_ibn*1e6
echo "vdd_mw = $&vdd_mw"
echo "bias_total_ua = $&bias_total_ua"
echo "ibp_ua = $&ibp_ua"
echo "ibn_ua = $&ibn_ua"
.endc
.end
