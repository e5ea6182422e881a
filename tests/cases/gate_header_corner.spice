* run at ss, 1.14 V, 125 C, res wcs, cap wcs, hbt wcs
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
* mos_tt_mismatch is named in this comment only
.option seed=1
.temp 125
.param vdd=1.14
