* Corner tt_1v20

* Models
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ

* Supply and clock common mode
.param vdd=1.2
.param vicm=1.0
