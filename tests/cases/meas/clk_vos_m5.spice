* Pair with -5 mV offset on A
.subckt dp_clk_gr da db ga gb s b
* Offset in series with gate A
Vpl gai ga dc -5m
XA da gai s b sg13_lv_nmos w=4u l=0.13u ng=4
XB db gb s b sg13_lv_nmos w=4u l=0.13u ng=4
.ends dp_clk_gr
