* Stand-in elvane_cmllat_2 of known response. While open (CLK above CLK_N, or always with hold = 0)
* a state moves towards 1 or 0 as D is above or below D_N, with rise_tau or fall_tau, and otherwise
* stays, pulled weakly to the nearer of 0 and 1 so that DC has a solution.
* Q and Q_N sit swing_q and swing_q_n below VDD, times hold_scale while closed, and move with the
* state raised to the power shape_q and shape_q_n. The tail, through 3 kohm from VDD, draws
* tail_low to tail_high with the state while open, tail_hold while closed and tail_cross at the
* data crossing. The latch opens and closes open_delay after its clock crosses, through an RC of
* open_delay / ln 2 (none at open_delay = 0).
.param rise_tau=30p fall_tau=30p swing_q=0.3 swing_q_n=0.3 hold_scale=1 hold=1 sharpness=1m shape_q=1 shape_q_n=1
.param tail_low=200u tail_high=200u tail_hold=200u tail_cross=200u open_delay=0
.SUBCKT elvane_cmllat_2 D D_N CLK CLK_N Q Q_N VBN VDD VSS
BCLOCKED CLOCKED VSS v = v(CLK, CLK_N) > 0 ? 1 : 0
RDELAY CLOCKED DELAYED 1k
CDELAY DELAYED VSS {max(open_delay, 1e-15) / 0.6931 / 1k}
BOPEN OPEN VSS v = ((({open_delay} > 0) ? v(DELAYED, VSS) : v(CLOCKED, VSS)) > 0.5) || ({hold} < 0.5) ? 1 : 0
BTARGET TARGET VSS v = 0.5 + 0.5 * tanh(v(D, D_N) / {sharpness})
Bstate VSS STATE i = v(OPEN, VSS) > 0.5 ? 1p * (v(TARGET, STATE) / (v(TARGET, STATE) > 0 ? {rise_tau} : {fall_tau}))
+ : 1p * (v(STATE, VSS) > 0.5 ? 1 - v(STATE, VSS) : -v(STATE, VSS)) / 1u
Cstate STATE VSS 1p
BSCALE SCALE VSS v = v(OPEN, VSS) > 0.5 ? 1 : {hold_scale}
BQ Q VSS v = v(VDD, VSS) - {swing_q} * v(SCALE, VSS) * (1 - pwr(v(STATE, VSS), {shape_q}))
BQ_N Q_N VSS v = v(VDD, VSS) - {swing_q_n} * v(SCALE, VSS) * pwr(v(STATE, VSS), {shape_q_n})
RTAIL VDD TAIL 3k
BTAIL TAIL VSS i = v(OPEN, VSS) < 0.5 ? {tail_hold} : abs(v(D, D_N)) < 1m ? {tail_cross}
+ : {tail_low} + ({tail_high} - {tail_low}) * v(STATE, VSS)
.ENDS
