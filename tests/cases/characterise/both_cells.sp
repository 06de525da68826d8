* A buffer's tail on the bias cell's VBN, both from their own netlists
Xbias vref vbn vdd 0 elvane_bias
Vref vref 0 dc 0.6
Vdd vdd 0 dc {vdd}
Xbuffer vdd a_n y y_n vbn vdd buffer_vss elvane_cmlbuf_2
Va_n a_n 0 dc {vdd - 0.3}
Vbuffer_vss buffer_vss 0 dc 0

.control
op
let vbn_v = v(vbn)
let itail_ua = 1e6 * i(vbuffer_vss)
print vbn_v itail_ua
.endc
.end
