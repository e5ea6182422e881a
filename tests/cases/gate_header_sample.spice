* run at tt, 1.2 V, 27 C
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/models/cornerMOShv.lib mos_tt_mismatch
.lib /kit/models/cornerRES.lib res_typ_mismatch
.lib /kit/models/cornerCAP.lib cap_typ_mismatch
.lib /kit/models/cornerHBT.lib hbt_typ_mismatch
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=3
.temp 27
.param vdd=1.2
