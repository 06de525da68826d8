* elvane_cmllat_2: divide-by-two of two latches, fed by elvane_bias, driven by elvane/divider.py

* Bias and supply
Xbias vref vbn vdd 0 elvane_bias
Vref vref 0 dc 0.6
Vdd vdd 0 dc {vdd}

* Divide-by-two: the second latch is transparent while CLK is low, and its output comes back
* to the first crossed. elvane/divider.py sets the clock's period before each transient.
* Stopped, the clock is high, so the second latch holds.
Vdivider_state divider_state 0 dc 1 pulse(1 -1 0 10p 10p 490p 1n)
Bdivider_c divider_c 0 v = v(vdd) - 0.15 + 0.15 * v(divider_state)
Bdivider_c_n divider_c_n 0 v = v(vdd) - 0.15 - 0.15 * v(divider_state)
Xdivider_driver divider_c divider_c_n divider_clk divider_clk_n vbn vdd 0 elvane_cmlbuf_2
Xdivider_first divider_q_n divider_q divider_clk divider_clk_n divider_m divider_m_n vbn vdd 0 elvane_cmllat_2
Xdivider_second divider_m divider_m_n divider_clk_n divider_clk divider_q divider_q_n vbn vdd 0 elvane_cmllat_2
Xdivider_load divider_q divider_q_n divider_z divider_z_n vbn vdd 0 elvane_cmlbuf_2

* With the clock held the divider also has a symmetric, metastable operating point, which
* source stepping finds. The .ic holds the state with Q high while the first operating point is
* found, and elvane/divider.py then gives every node's settled value as a nodeset.
.ic v(divider_q)={vdd} v(divider_q_n)={vdd - 0.3} v(divider_m)={vdd - 0.3} v(divider_m_n)={vdd}

* Without gmin stepping: it fails on the bias cell every time, and source stepping then finds the
* operating point in a tenth of the iterations
.option noinit gminsteps=0

.end
