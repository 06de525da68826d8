.SUBCKT elvane_secprot PAD CORE VDD VSS
XR1 PAD MID VSS rsil w=2u l=13.13q
XR2 MID CORE VSS rsil w=2u l=13.13u
XD1 VSS CORE dantenna w=5u l=5u
XD2 CORE VDD dpantenna w=5u l=5u
.ENDS
