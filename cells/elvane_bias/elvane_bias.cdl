* elvane_bias: tail bias for a CML row, VBN set so that a stacked replica carries 0.3 V / R_L
.SUBCKT elvane_bias VREF VBN VDD VSS
*.PININFO VREF:I VBN:O VDD:B VSS:B
* reference, VREF across four rppd units through MPF; every rppd lies over the NWell, so its body is VDD
XRR1 R R1 VDD rppd w=0.5u l=2.78u b=0
XRR2 R1 R2 VDD rppd w=0.5u l=2.78u b=0
XRR3 R2 R3 VDD rppd w=0.5u l=2.78u b=0
XRR4 R3 VSS VDD rppd w=0.5u l=2.78u b=0
XMPF R G1 VDD VDD sg13_lv_pmos w=12u l=0.3u ng=12
* amplifier holding R at VREF
XMA1 G1D R A1S VSS sg13_lv_nmos w=4u l=0.5u ng=5
XMA2 G1 VREF A1S VSS sg13_lv_nmos w=4u l=0.5u ng=5
XMA3 G1D G1D VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XMA4 G1 G1D VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XMA5 A1S VBN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=2
* G1 compensation, which keeps the reference loop stable with the wiring on R
XCG VDD G1 VDD VDD sg13_lv_pmos w=8u l=4u ng=8
* copy of the reference current across two units, so T = VDD - VREF / 2
XMPC D G1 VDD VDD sg13_lv_pmos w=12u l=0.3u ng=12
XMND D D VSS VSS sg13_lv_nmos w=4u l=1u ng=5
XMNM T D VSS VSS sg13_lv_nmos w=4u l=1u ng=5
XRT1 VDD T1 VDD rppd w=0.5u l=2.78u b=0
XRT2 T1 T VDD rppd w=0.5u l=2.78u b=0
* replica half-circuit: a load of the cells' own rppd over a data device, a clock device and a tail
XRX VDD X VDD rppd w=1u l=5.565u b=0
XMD X VDD N1 VSS sg13_lv_nmos w=8u l=0.13u ng=10
XMC N1 VDD N2 VSS sg13_lv_nmos w=8u l=0.13u ng=10
XMT N2 VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=10
* symmetrical OTA holding X at T, output VBN
XMB1 P1 X A2S VSS sg13_lv_nmos w=2u l=0.5u ng=4
XMB2 P2 T A2S VSS sg13_lv_nmos w=2u l=0.5u ng=4
XMB3 P1 P1 VDD VDD sg13_lv_pmos w=8u l=1u ng=8
XMB4 P2 P2 VDD VDD sg13_lv_pmos w=8u l=1u ng=8
XMB6 Q P2 VDD VDD sg13_lv_pmos w=8u l=1u ng=8
XMB7 VBN P1 VDD VDD sg13_lv_pmos w=8u l=1u ng=8
XMB8 Q Q VSS VSS sg13_lv_nmos w=1u l=1u ng=2
XMB9 VBN Q VSS VSS sg13_lv_nmos w=1u l=1u ng=2
XMB5 A2S VBN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=2
* VBN compensation, the loop's dominant pole
XCV VSS VBN VSS VSS sg13_lv_nmos w=8u l=4u ng=10
* start-up: S is held high until VBN comes up, and pulls VBN out of the zero-current state
XMS1 VDD S VBN VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XMS2 S VBN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=2
XMS3 S VSS VDD VDD sg13_lv_pmos w=0.15u l=5u ng=1
.ENDS
