* Synthetic cell for tests/pair_meas.test (not a layout reference): a plain pair of kit devices,
* sg13_lv_nmos W 4 um L 0.13 um, 4 fingers, no dummies, with a planted gate-A offset of 5 mV:
* Vpl, in series with A's gate, sets A's own gate gai at v(ga) + (5 mV).
.subckt dp_clk_gr da db ga gb s b
Vpl gai ga dc 5m
XA da gai s b sg13_lv_nmos w=4u l=0.13u ng=4
XB db gb s b sg13_lv_nmos w=4u l=0.13u ng=4
.ends dp_clk_gr
