* Corner tt_1v08

* Models
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ

* Supply and clock common mode
.param vdd=1.08
.param vicm=0.88
