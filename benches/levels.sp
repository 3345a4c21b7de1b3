* gabdiv zero-pressure level
* The division node sits near 1.4 V at 150 pF on either side. The node-capacitance ramps end here
* and the trim array is measured here.
.param v_zero=1.4
