* Synthetic tail_gr for tests/pair_meas.test: a kit diode as the reference, an ideal output of 4.09 times its current
.subckt tail_gr dr do s b
Vsense dr dri 0
XR dri dr s b sg13_lv_nmos w=2u l=0.3u ng=2
Fo do s Vsense 4.09
.ends tail_gr
