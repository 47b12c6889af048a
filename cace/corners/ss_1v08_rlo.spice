* Corner ss_1v08_rlo

* Models
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_bcs

* Supply and clock common mode
.param vdd=1.08
.param vicm=0.88
