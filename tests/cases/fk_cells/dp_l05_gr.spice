* dp_l05_gr LVS reference

* Pair of 1 um fingers, bulk b on the ptap ring's port
.subckt dp_l05_gr da db ga gb s b
XA da ga s b sg13_lv_nmos w=4u l=0.5u ng=4
XB db gb s b sg13_lv_nmos w=4u l=0.5u ng=4

* Dummy fingers, two at each end of the row
XD1 s b s b sg13_lv_nmos w=1u l=0.5u ng=1
XD2 s b s b sg13_lv_nmos w=1u l=0.5u ng=1
XD3 s b s b sg13_lv_nmos w=1u l=0.5u ng=1
XD4 s b s b sg13_lv_nmos w=1u l=0.5u ng=1
.ends dp_l05_gr
