* Corner sections of the made-up hv card for the dc bench's tests.

.LIB mos_tt
  .param sg13g2_hv_nmos_scale   = 1.0
  .param sg13g2_hv_nmos_cjorbot = 1.0
.ENDL mos_tt

.LIB mos_ss
  .param sg13g2_hv_nmos_scale   = 2.0
  .param sg13g2_hv_nmos_cjorbot = 1.08
.ENDL mos_ss

.LIB mos_garbled
  .param sg13g2_hv_nmos_scale   = one
.ENDL mos_garbled
