* Stand-in elvane_cmlbuf_2 of known response: a comparator sets a state that moves to 1 with the time
* constant rise_tau while A is above A_N (below, with sense = -1) and to 0 with fall_tau otherwise.
* Y and Y_N move with it, by swing_y and swing_y_n below VDD. Its tail is a 200 uA source held 0.6 V
* below VDD.
.param rise_tau=30p fall_tau=30p swing_y=0.3 swing_y_n=0.3 sense=1
.SUBCKT elvane_cmlbuf_2 A A_N Y Y_N VBN VDD VSS
Bstate VSS STATE i = {sense} * v(A, A_N) > 0 ? 1p * (1 - v(STATE, VSS)) / {rise_tau} : -1p * v(STATE, VSS) / {fall_tau}
Cstate STATE VSS 1p
BY Y VSS v = v(VDD, VSS) - {swing_y} * (1 - v(STATE, VSS))
BY_N Y_N VSS v = v(VDD, VSS) - {swing_y_n} * v(STATE, VSS)
RTAIL VDD TAIL 3k
ITAIL TAIL VSS 200u
.ENDS
