* Stand-in elvane_cmlbuf_2: a state moves with the time constant buffer_tau towards 1 with A above
* A_N, towards 0 below and to 0.5 at the crossing, and Y and Y_N move by 0.3 V below VDD with it
.param buffer_tau=30p
.SUBCKT elvane_cmlbuf_2 A A_N Y Y_N VBN VDD VSS
Bstate VSS STATE i = 1p * (0.5 + 0.5 * tanh(v(A, A_N) / 1m) - v(STATE, VSS)) / {buffer_tau}
Cstate STATE VSS 1p
BY Y VSS v = v(VDD, VSS) - 0.3 * (1 - v(STATE, VSS))
BY_N Y_N VSS v = v(VDD, VSS) - 0.3 * v(STATE, VSS)
.ENDS
