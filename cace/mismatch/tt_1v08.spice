* Corner tt_1v08 with mismatch

* Models with mismatch
* The deck's .option seed draws the sample.
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch

* Supply and clock common mode
.param vdd=1.08
.param vicm=0.88
