* fast_slow
.lib cornerMOShv.lib mos_fs
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
