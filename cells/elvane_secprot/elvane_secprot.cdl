* elvane_secprot: secondary protection between a pad and the first CML stage
.SUBCKT elvane_secprot PAD CORE VDD VSS
*.PININFO PAD:B CORE:B VDD:B VSS:B
* 100 ohm at the typical corner in two runs, each 7 ohm/sq over 13.13/2.02 squares plus two 2.25 ohm ends
XR1 PAD MID VSS rsil w=2u l=13.13u
XR2 MID CORE VSS rsil w=2u l=13.13u
XD1 VSS CORE dantenna w=5u l=5u
XD2 CORE VDD dpantenna w=5u l=5u
.ENDS
