* res_typ has a garbled sheet resistance, res_wcs none, res_bcs no end
.LIB res_typ
  .param rsh_rsil  = 7,0
.ENDL res_typ

.LIB res_wcs
  .param rsh_rppd  = 286.0
.ENDL res_wcs

.LIB res_bcs
  .param rsh_rsil  = 6.02
