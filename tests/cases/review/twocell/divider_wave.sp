* divider of two latches on one clock buffer, waveform for the judge in divider.py

.param period=400p periods=18 vref=0.6 qscale=1

Xbias vref vbn vdd 0 elvane_bias
Vref vref 0 dc {vref}
Vdd vdd 0 dc {vdd}

* clock buffer driven by an ideal square wave, CLK high first
Vdivider_state divider_state 0 dc 1 pulse(1 -1 0 10p 10p {period / 2 - 10p} {period})
Bdivider_c divider_c 0 v = v(vdd) - 0.15 + 0.15 * v(divider_state)
Bdivider_c_n divider_c_n 0 v = v(vdd) - 0.15 - 0.15 * v(divider_state)
Xdivider_driver divider_c divider_c_n divider_clk divider_clk_n vbn vdd 0 elvane_cmlbuf_2

* divider and its load
Xdivider_first divider_q_n divider_q divider_clk divider_clk_n divider_m divider_m_n vbn vdd 0 elvane_cmllat_2
Xdivider_second divider_m divider_m_n divider_clk_n divider_clk divider_q divider_q_n vbn vdd 0 elvane_cmllat_2
Xdivider_load divider_q divider_q_n divider_z divider_z_n vbn vdd 0 elvane_cmlbuf_2
.ic v(divider_q)={vdd} v(divider_q_n)={vdd - 0.3} v(divider_m)={vdd - 0.3} v(divider_m_n)={vdd}

.option noinit gminsteps=0
.tran {period / 100} {period * periods} 0 {period / 100}

.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(divider_clk) v(divider_clk_n) v(divider_q) v(divider_q_n)
let points = length(time)
print points
.endc

.end
