* typ_1p20V_25C_nominal, the sign-off's header with the kit's model files by bare name
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.option seed=1
.temp 25
.param vdd=1.2
.param vpw=0.0
.param vnw=1.2
