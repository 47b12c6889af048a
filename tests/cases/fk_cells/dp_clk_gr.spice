* dp_clk_gr: LVS reference for the sample cell "n-type diff pair inside its guard ring"
* (fk core step 1; written from the cell's description, apart from the generator).
* Pair: sg13_lv_nmos, each device W = 4 um total, L = 0.13 um, 4 fingers of 1 um,
* pattern ABBA with drain-sharing finger pairs, one dummy finger at each end.
* Dummies: both diffusion terminals on s, gate on b, finger width 1 um.
* The bulk b is the guard ring's port (ptap ring on the p-substrate), as design review R3 asks:
* the primitive does not tie its own bulk; the ring does.
.subckt dp_clk_gr da db ga gb s b
XA da ga s b sg13_lv_nmos w=4u l=0.13u ng=4
XB db gb s b sg13_lv_nmos w=4u l=0.13u ng=4
* dummy fingers, one at each end of the row
XD1 s b s b sg13_lv_nmos w=1u l=0.13u ng=1
XD2 s b s b sg13_lv_nmos w=1u l=0.13u ng=1
.ends dp_clk_gr
