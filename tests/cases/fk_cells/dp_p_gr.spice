* dp_p_gr LVS reference

* Pair of 2 um fingers, bulk b on the nwell, the ntap ring's port
.subckt dp_p_gr da db ga gb s b
XA da ga s b sg13_lv_pmos w=8u l=0.13u ng=4
XB db gb s b sg13_lv_pmos w=8u l=0.13u ng=4

* Dummy fingers, one at each end of the row
XD1 s b s b sg13_lv_pmos w=2u l=0.13u ng=1
XD2 s b s b sg13_lv_pmos w=2u l=0.13u ng=1
.ends dp_p_gr
