* Pair with 0.3 fF on da
.subckt dp_clk_gr da db ga gb s b
XA da ga s b sg13_lv_nmos w=4u l=0.13u ng=4
XB db gb s b sg13_lv_nmos w=4u l=0.13u ng=4
Cx da b 0.3f
.ends dp_clk_gr
