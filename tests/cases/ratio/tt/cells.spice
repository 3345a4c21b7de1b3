* gd_trim, extracted by Magic
.subckt gd_trim A B
.ends
.subckt gd_sh A B
.ends
