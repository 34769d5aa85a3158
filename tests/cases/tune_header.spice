* ss_hot_bcs
.lib /pdk/models/cornerMOSlv.lib mos_ss
.lib /pdk/models/cornerMOShv.lib mos_ss
.lib /pdk/models/cornerRES.lib res_bcs
.lib /pdk/models/cornerCAP.lib cap_bcs
.option seed=1 reltol=1e-4 method=gear noopiter
.temp 85
.param vdd=1.08
