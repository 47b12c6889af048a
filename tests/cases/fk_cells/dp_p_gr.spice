* dp_p_gr: LVS reference for the sample cell "p-type diff pair inside its guard ring"
* (fk core step 1; written from the cell's description, apart from the generator).
* Pair: sg13_lv_pmos, each device W = 8 um total, L = 0.13 um, 4 fingers of 2 um,
* one dummy finger at each end.
* Dummies: both diffusion terminals on s, gate on b, finger width 2 um.
* The bulk b is the guard ring's port: the nwell, tied by an ntap ring, as design review R3 asks:
* the primitive does not tie its own bulk; the ring does.
.subckt dp_p_gr da db ga gb s b
XA da ga s b sg13_lv_pmos w=8u l=0.13u ng=4
XB db gb s b sg13_lv_pmos w=8u l=0.13u ng=4
* dummy fingers, one at each end of the row
XD1 s b s b sg13_lv_pmos w=2u l=0.13u ng=1
XD2 s b s b sg13_lv_pmos w=2u l=0.13u ng=1
.ends dp_p_gr
