* gabdiv held output noise estimate
* ngspice has no periodic noise analysis, so the figure is an estimate: kT/C of the hold
* capacitor as it is in hold, added in power to the buffer's output .noise from 10 Hz to 1 GHz

vsup vdd 0 {vdd}
btemp temp_c 0 v=temper

* hold node in hold, bottom plate grounded
xsh vdd 0 sh_in hold sh_top sh_bot gd_sh
vsh_in sh_in 0 1.5
vsh_top sh_top 0 0
vsh_bot sh_bot 0 {vdd}
vhold hold 0 dc 1.5 ac 1

* follower, input from a noiseless source
xbias vdd 0 vdd ibp ibn gd_bias
xbuf vdd 0 vdd ibp inp out out gd_buf
vin inp 0 dc 1.5 ac 1
cadc out 0 5p
xcw out 0 cparasitic c=60f
xbuf_spare vdd 0 vdd ibn spare_inp spare_out spare_out gd_buf
vspare_in spare_inp 0 1.5
cadc_spare spare_out 0 5p

.control
set num_threads=1
* klu returns wrong .noise results
option sparse
save all
op
let temp_k = v(temp_c) + 273.15

ac lin 1 10k 10k
let ch_pf = abs(imag(i(vhold)))/(2*pi*10e3)*1e12
let ktc_uv = sqrt(1.380649e-23*op1.temp_k/(abs(ch_pf)*1e-12 + 1e-18))*1e6

noise v(out) vin dec 20 10 1g 1
setplot noise2
let buf_uv = onoise_total*1e6
let ch_pf = ac1.ch_pf
let ktc_uv = ac1.ktc_uv

* an empty or broken hold cell reads as almost no capacitance
if ch_pf > 0.5
  echo "ch_pf = $&ch_pf"
  echo "ktc_uv = $&ktc_uv"
  if buf_uv > 0
    let vn_uv = sqrt(ktc_uv^2 + buf_uv^2)
    echo "buf_uv = $&buf_uv"
    echo "vn_uv = $&vn_uv"
  end
end
.endc
.end
