* gabdiv trim array: capacitance at DP and DN for every sign-magnitude code
.include levels.sp
.include trim_code.sp

Vsup vdd 0 {vdd}

* sensor nodes at the zero-pressure level
Vdp dp 0 dc {v_zero} ac 1
Vdn dn 0 dc {v_zero} ac 0

xtrim vdd 0 dp dn t0 t1 t2 t3 t4 t5 t6 gd_trim

.control
set num_threads=1
set f_meas = 1e6
shell rm -f trim_caps.txt

* one line per state in trim_caps.txt: sign, magnitude, c(dp) and c(dn) in farad
* loop indices are shell variables because every analysis makes a new plot
foreach sign 0 1
  foreach magnitude 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
    alterparam trim_sign = $sign
    alterparam trim_mag = $magnitude
    reset

    alter vdp acmag = 1
    alter vdn acmag = 0
    ac lin 1 $f_meas $f_meas
    let c_dp = imag(-i(vdp)) / (2 * pi * $f_meas)
    set c_dp_value = "$&c_dp"
    alter vdp acmag = 0
    alter vdn acmag = 1
    ac lin 1 $f_meas $f_meas
    let c_dn = imag(-i(vdn)) / (2 * pi * $f_meas)
    echo "$sign $magnitude $c_dp_value $&c_dn" >> trim_caps.txt
    destroy all
  end
end
.endc

.end
