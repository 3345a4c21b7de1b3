* gabdiv trim array: capacitance of each bit's side over the pin range
* The trim table is taken at the zero-pressure level, but the pin swings from VREFL to the divided
* voltage, and the idle units' switches load it more above about 1.2 V, where their pmos turns on.
* Each bit is therefore measured alone on its own side, with its sign, from 0.5 V to 2.2 V.
.include levels.sp
.include trim_code.sp

.param v_pin={v_zero}
Vsup vdd 0 {vdd}
Vdp dp 0 dc {v_pin} ac 1
Vdn dn 0 dc {v_pin} ac 0

xtrim vdd 0 dp dn t0 t1 t2 t3 t4 t5 t6 gd_trim

.control
set num_threads=1
set f_meas = 1e6
shell rm -f trim_shape.txt

* one line per state and level in trim_shape.txt: sign, magnitude, volts and the capacitance of the
* side that the sign names, in farad
foreach sign 0 1
  foreach magnitude 0 1 2 4 8 16 32
    alterparam trim_sign = $sign
    alterparam trim_mag = $magnitude
    foreach volts 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2
      alterparam v_pin = $volts
      reset
      if $sign = 0
        alter vdp acmag = 1
        alter vdn acmag = 0
      else
        alter vdp acmag = 0
        alter vdn acmag = 1
      end
      ac lin 1 $f_meas $f_meas
      let c_side = imag(-i(vdp) - i(vdn)) / (2 * pi * $f_meas)
      echo "$sign $magnitude $volts $&c_side" >> trim_shape.txt
      destroy all
    end
  end
end
.endc

.end
