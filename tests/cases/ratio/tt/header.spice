* corner header
.temp 27
.param vdd=3.3
.param vrefh=2.5
.param vrefl=0.5
