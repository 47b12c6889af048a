* Mirror of ratio 4.09
.subckt tail_gr dr do s b
* Kit diode as the reference
Vsense dr dri 0
XR dri dr s b sg13_lv_nmos w=2u l=0.3u ng=2
* Ideal output current
Fo do s Vsense 4.09
.ends tail_gr
