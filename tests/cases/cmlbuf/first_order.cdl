* Stand-in elvane_cmlbuf_2 of known response: a comparator sets a state that moves to 1 with the time
* constant rise_tau while A is above A_N (below, with sense = -1) and to 0 with fall_tau otherwise.
* Y and Y_N move with it, by swing_y and swing_y_n below VDD. Its tail draws tail_low with the state at
* 0 and tail_high at 1, 200 uA by default, through 3 kohm from VDD.
.param rise_tau=30p fall_tau=30p swing_y=0.3 swing_y_n=0.3 sense=1 tail_low=200u tail_high=200u
.SUBCKT elvane_cmlbuf_2 A A_N Y Y_N VBN VDD VSS
Bstate VSS STATE i = {sense} * v(A, A_N) > 0 ? 1p * (1 - v(STATE, VSS)) / {rise_tau} : -1p * v(STATE, VSS) / {fall_tau}
Cstate STATE VSS 1p
BY Y VSS v = v(VDD, VSS) - {swing_y} * (1 - v(STATE, VSS))
BY_N Y_N VSS v = v(VDD, VSS) - {swing_y_n} * v(STATE, VSS)
RTAIL VDD TAIL 3k
BTAIL TAIL VSS i = {tail_low} + ({tail_high} - {tail_low}) * v(STATE, VSS)
.ENDS
