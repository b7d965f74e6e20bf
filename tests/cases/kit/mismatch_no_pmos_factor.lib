* Test case: mismatch parameters with the PMOS current factor left out
.param sg13g2_hv_nmos_delvto_mm  = 0.007
.param sg13g2_hv_nmos_factuo_mm  = 0.005
.param sg13g2_hv_pmos_delvto_mm  = 0.0045
