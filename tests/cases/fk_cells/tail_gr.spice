* tail_gr: LVS reference of the 1:4 tail mirror in its guard ring
* Mirror: sg13_lv_nmos, unit W = 2 um, L = 0.3 um, 2 fingers of 1 um a unit,
* reference 1 unit, output 4 units, placed O O R O O (common centroid),
* one dummy finger at each end (both diffusions on s, gate on b).
* The reference is diode-connected: its gate and the output's gate are dr.
* The bulk b is the ptap ring's port.
.subckt tail_gr dr do s b
XR dr dr s b sg13_lv_nmos w=2u l=0.3u ng=2
XO do dr s b sg13_lv_nmos w=8u l=0.3u ng=8
XD1 s b s b sg13_lv_nmos w=1u l=0.3u ng=1
XD2 s b s b sg13_lv_nmos w=1u l=0.3u ng=1
.ends tail_gr
