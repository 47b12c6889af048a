* tail_gr: LVS reference of the 1:4 tail mirror in its ring

* Unit W 2 um, L 0.3 um, 2 fingers; O O R O O; one dummy finger each end.
* The reference is diode-connected, so both gates are dr; b is the ring's port.
.subckt tail_gr dr do s b
XR dr dr s b sg13_lv_nmos w=2u l=0.3u ng=2
XO do dr s b sg13_lv_nmos w=8u l=0.3u ng=8
XD1 s b s b sg13_lv_nmos w=1u l=0.3u ng=1
XD2 s b s b sg13_lv_nmos w=1u l=0.3u ng=1
.ends tail_gr
