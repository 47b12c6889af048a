* Pair with meas_cx on da
.subckt dp_clk_gr da db ga gb s b
XA da ga s b sg13_lv_nmos w=4u l=0.13u ng=4
XB db gb s b sg13_lv_nmos w=4u l=0.13u ng=4
* The test sets meas_cx in the deck's copy, from the balanced pair's Ca.
Cx da b {meas_cx}
.ends dp_clk_gr
