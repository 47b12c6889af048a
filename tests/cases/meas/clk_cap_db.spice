* Synthetic cell for tests/pair_meas.test (not a layout reference): a plain pair of kit devices,
* sg13_lv_nmos W 4 um L 0.13 um, 4 fingers, no dummies, with a planted 0.3 fF capacitor from db to b.
.subckt dp_clk_gr da db ga gb s b
XA da ga s b sg13_lv_nmos w=4u l=0.13u ng=4
XB db gb s b sg13_lv_nmos w=4u l=0.13u ng=4
Cx db b 0.3f
.ends dp_clk_gr
