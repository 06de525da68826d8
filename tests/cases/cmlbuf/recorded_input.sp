* elvane_cmlbuf_2 driven by the recorded output of its driver, in place of the driver
Xbias vref vbn vdd 0 elvane_bias
Vref vref 0 dc 0.6
Vdd vdd 0 dc {vdd}
Vd d 0 pwl(RECORDED_D)
Vd_n d_n 0 pwl(RECORDED_D_N)
Xdut d d_n y y_n vbn vdd 0 elvane_cmlbuf_2
Xload y y_n z z_n vbn vdd 0 elvane_cmlbuf_2

.option noinit

.control
tran 1p 0.62n 0 1p
wrdata recorded.txt v(d) v(d_n) v(y) v(y_n)
.endc
.end
