* Corner ss_1v08_rlo with mismatch

* Models with mismatch
* The deck's .option seed draws the sample.
.lib cornerMOSlv.lib mos_ss_mismatch
.lib cornerRES.lib res_bcs_mismatch

* Supply and clock common mode
.param vdd=1.08
.param vicm=0.88
