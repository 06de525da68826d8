* The same latch with its data at the crossing: the tail node, a figure of its own deck
Xbias vref vbn vdd 0 elvane_bias
Vref vref 0 dc 0.6
Vdd vdd 0 dc {vdd}
Va a 0 dc {vdd - 0.15}
Xdriver a a d d_n vbn vdd 0 elvane_cmlbuf_2
Vclk_n clk_n 0 dc {vdd - 0.3}
Xlatch d d_n vdd clk_n q q_n vbn vdd 0 elvane_cmllat_2

.option noinit gminsteps=0

.control
op
let vtail_v = v(xlatch.tail)
print vtail_v
.endc
.end
