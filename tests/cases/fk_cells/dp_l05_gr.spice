* dp_l05_gr: LVS reference for the sample cell "n-type diff pair, L = 0.5 um, inside its guard ring"
* (fk core step 1; written from the cell's description, apart from the generator).
* Pair: sg13_lv_nmos, each device W = 4 um total, L = 0.5 um, 4 fingers of 1 um,
* two dummy fingers at each end.
* Dummies: both diffusion terminals on s, gate on b, finger width 1 um.
* The bulk b is the guard ring's port (ptap ring on the p-substrate), as design review R3 asks:
* the primitive does not tie its own bulk; the ring does.
.subckt dp_l05_gr da db ga gb s b
XA da ga s b sg13_lv_nmos w=4u l=0.5u ng=4
XB db gb s b sg13_lv_nmos w=4u l=0.5u ng=4
* dummy fingers, two at each end of the row
XD1 s b s b sg13_lv_nmos w=1u l=0.5u ng=1
XD2 s b s b sg13_lv_nmos w=1u l=0.5u ng=1
XD3 s b s b sg13_lv_nmos w=1u l=0.5u ng=1
XD4 s b s b sg13_lv_nmos w=1u l=0.5u ng=1
.ends dp_l05_gr
