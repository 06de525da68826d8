.LIB res_typ
  .param rsh_rsil = 7.0
  .param rsh_rppd = 260.0
.ENDL res_typ
