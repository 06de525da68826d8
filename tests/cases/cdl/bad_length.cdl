.SUBCKT elvane_secprot PAD CORE VDD VSS
XR1 PAD CORE VSS rsil w=2u l=27.4q
XD1 VSS CORE dantenna w=5u l=5u
XD2 CORE VDD dpantenna w=5u l=5u
.ENDS
