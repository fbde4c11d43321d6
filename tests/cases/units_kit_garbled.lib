* Stand-in for the kit's lv MOS mismatch parameters, one of them garbled
.param sg13g2_lv_nmos_delvto_mm  = 0.005
.param sg13g2_lv_nmos_factuo_mm  = 0.006
.param sg13g2_lv_nmos_dw_mm      = 5e-9
.param sg13g2_lv_nmos_dl_mm      = 3e-9

.param sg13g2_lv_pmos_delvto_mm  = 0.003
.param sg13g2_lv_pmos_factuo_mm  = 0.00x4
.param sg13g2_lv_pmos_dw_mm      = 4e-9
.param sg13g2_lv_pmos_dl_mm      = 2e-9
