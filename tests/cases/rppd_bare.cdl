* Bare kit rppd resistors: the buffer's load, the bias cell's unit and a bent one
.SUBCKT rppd_load A B
XR1 A B 0 rppd w=1u l=5.565u b=0
.ENDS
.SUBCKT rppd_unit A B
XR1 A B 0 rppd w=0.5u l=2.78u b=0
.ENDS
.SUBCKT rppd_bent A B
XR1 A B 0 rppd w=1u l=10u b=1
.ENDS
