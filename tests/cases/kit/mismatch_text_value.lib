* Test case: a mismatch parameter written as a word
.param sg13g2_hv_nmos_delvto_mm  = seven
.param sg13g2_hv_nmos_factuo_mm  = 0.005
.param sg13g2_hv_pmos_delvto_mm  = 0.0045
.param sg13g2_hv_pmos_factuo_mm  = 0.004
