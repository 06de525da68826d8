* divider_floor_default.sp with numeric nodeset values for ss 1.08 V

.param vref=0.6 qscale=1 clock=1

Xbias vref vbn vdd 0 elvane_bias
Vref vref 0 dc {vref}
Vdd vdd 0 dc {vdd}

* clock stopped: clock=1 holds CLK high (second latch holding), clock=-1 holds it low
Bdivider_c divider_c 0 v = v(vdd) - 0.15 + 0.15 * {clock}
Bdivider_c_n divider_c_n 0 v = v(vdd) - 0.15 - 0.15 * {clock}
Xdivider_driver divider_c divider_c_n divider_clk divider_clk_n vbn vdd 0 elvane_cmlbuf_2
Xdivider_first divider_q_n divider_q divider_clk divider_clk_n divider_m divider_m_n vbn vdd 0 elvane_cmllat_2
Xdivider_second divider_m divider_m_n divider_clk_n divider_clk divider_q divider_q_n vbn vdd 0 elvane_cmllat_2
Xdivider_load divider_q divider_q_n divider_z divider_z_n vbn vdd 0 elvane_cmlbuf_2

* the same divider again, its state set by a nodeset
Xset_driver divider_c divider_c_n set_clk set_clk_n vbn vdd 0 elvane_cmlbuf_2
Xset_first set_q_n set_q set_clk set_clk_n set_m set_m_n vbn vdd 0 elvane_cmllat_2
Xset_second set_m set_m_n set_clk_n set_clk set_q set_q_n vbn vdd 0 elvane_cmllat_2
Xset_load set_q set_q_n set_z set_z_n vbn vdd 0 elvane_cmlbuf_2
.nodeset v(set_q)=1.08 v(set_q_n)=0.78 v(set_m)=0.78 v(set_m_n)=1.08


.control
op
let plain_mv = 1000 * (v(divider_q) - v(divider_q_n))
let nodeset_mv = 1000 * (v(set_q) - v(set_q_n))
print plain_mv nodeset_mv
.endc

.end
