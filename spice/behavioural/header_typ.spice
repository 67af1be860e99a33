* kit models at the typical corner, for the behavioural closure only
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.temp 25
