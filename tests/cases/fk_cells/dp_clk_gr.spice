* dp_clk_gr LVS reference

* Pair in ABBA order with shared drains, bulk b on the ptap ring's port
.subckt dp_clk_gr da db ga gb s b
XA da ga s b sg13_lv_nmos w=4u l=0.13u ng=4
XB db gb s b sg13_lv_nmos w=4u l=0.13u ng=4

* Dummy fingers, one at each end of the row
XD1 s b s b sg13_lv_nmos w=1u l=0.13u ng=1
XD2 s b s b sg13_lv_nmos w=1u l=0.13u ng=1
.ends dp_clk_gr
