* elvane_cmllat_2 stores Q high, then D falls while CLK is low: the held swing and the inner nodes
Xbias vref vbn vdd 0 elvane_bias
Vref vref 0 dc 0.6
Vdd vdd 0 dc {vdd}
Vs state 0 pwl(0 1 1n 1 1.05n -1)
Vc cstate 0 pwl(0 1 0.5n 1 0.55n -1)
Ba a 0 v = v(vdd) - 0.15 + 0.15 * v(state)
Ba_n a_n 0 v = v(vdd) - 0.15 - 0.15 * v(state)
Bc c 0 v = v(vdd) - 0.15 + 0.15 * v(cstate)
Bc_n c_n 0 v = v(vdd) - 0.15 - 0.15 * v(cstate)
Xdd a a_n d d_n vbn vdd 0 elvane_cmlbuf_2
Xdc c c_n k k_n vbn vdd 0 elvane_cmlbuf_2
Xdut d d_n k k_n q q_n vbn vdd 0 elvane_cmllat_2
Xl1 q q_n z z_n vbn vdd 0 elvane_cmlbuf_2
.option noinit gminsteps=0
.control
tran 1p 3n
meas tran q1 find v(q) at=0.45n
meas tran qn1 find v(q_n) at=0.45n
meas tran q2 find v(q) at=0.95n
meas tran qn2 find v(q_n) at=0.95n
meas tran q3 find v(q) at=2.9n
meas tran qn3 find v(q_n) at=2.9n
meas tran tr find v(xdut.track) at=2.9n
meas tran ho find v(xdut.hold) at=2.9n
meas tran ta find v(xdut.tail) at=2.9n
meas tran kk find v(k) at=2.9n
meas tran kn find v(k_n) at=2.9n
meas tran dd find v(d) at=2.9n
meas tran dn find v(d_n) at=2.9n
.endc
.end
