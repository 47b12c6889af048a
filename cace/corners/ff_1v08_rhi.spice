* Corner ff_1v08_rhi

* Models
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_wcs

* Supply and clock common mode
.param vdd=1.08
.param vicm=0.88
