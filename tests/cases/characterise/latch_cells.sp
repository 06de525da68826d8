* A latch's tail on the bias cell's VBN, its data from a buffer, each from its own netlist
Xbias vref vbn vdd 0 elvane_bias
Vref vref 0 dc 0.6
Vdd vdd 0 dc {vdd}
Va_n a_n 0 dc {vdd - 0.3}
Xdriver vdd a_n d d_n vbn vdd 0 elvane_cmlbuf_2
Vclk_n clk_n 0 dc {vdd - 0.3}
Xlatch d d_n vdd clk_n q q_n vbn vdd latch_vss elvane_cmllat_2
Vlatch_vss latch_vss 0 dc 0

.option noinit gminsteps=0

.control
op
let itail_ua = 1e6 * i(vlatch_vss)
let swing_mv = 1000 * (v(q) - v(q_n))
print itail_ua swing_mv
.endc
.end
