* tail_gr LVS reference

* 1:4 mirror in the order O O R O O, bulk b on the ring's port
* The reference is diode-connected, so both gates are on dr.
.subckt tail_gr dr do s b
XR dr dr s b sg13_lv_nmos w=2u l=0.3u ng=2
XO do dr s b sg13_lv_nmos w=8u l=0.3u ng=8

* Dummy fingers, one at each end of the row
XD1 s b s b sg13_lv_nmos w=1u l=0.3u ng=1
XD2 s b s b sg13_lv_nmos w=1u l=0.3u ng=1
.ends tail_gr
