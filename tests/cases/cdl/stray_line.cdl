.SUBCKT elvane_secprot PAD CORE VDD VSS
XR1 PAD CORE VSS rsil w=2u l=27.4u
.include other.cdl
.ENDS
