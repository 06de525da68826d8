* Bare kit rsil resistors, for the end resistance and the bend formula
.SUBCKT rsil_long A B
XR1 A B 0 rsil w=2u l=27.56u
.ENDS
.SUBCKT rsil_short A B
XR1 A B 0 rsil w=1u l=2u
.ENDS
.SUBCKT rsil_bent A B
XR1 A B 0 rsil w=1u l=10u b=1
.ENDS
