* a device continued on a second line
.SUBCKT two A B
XR1 A B 0 rsil
+ w=1u l=5.5u
XR2 A B 0 rsil w=0.5e-6 l=700n
.ENDS
