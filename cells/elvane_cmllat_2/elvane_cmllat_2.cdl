* elvane_cmllat_2: CML D-latch, transparent while CLK is high, rppd loads and a tail on VBN, two rows high
.SUBCKT elvane_cmllat_2 D D_N CLK CLK_N Q Q_N VBN VDD VSS
*.PININFO D:I D_N:I CLK:I CLK_N:I Q:O Q_N:O VBN:I VDD:B VSS:B
* loads in the NWell, as in elvane_cmlbuf_2
XRL1 VDD Q VDD rppd w=1u l=5.565u b=0
XRL2 VDD Q_N VDD rppd w=1u l=5.565u b=0
* track pair: Q follows D while CLK is high
XM1 Q_N D TRACK VSS sg13_lv_nmos w=8u l=0.13u ng=10
XM2 Q D_N TRACK VSS sg13_lv_nmos w=8u l=0.13u ng=10
* hold pair, cross-coupled
XM3 Q_N Q HOLD VSS sg13_lv_nmos w=12.8u l=0.13u ng=16
XM4 Q Q_N HOLD VSS sg13_lv_nmos w=12.8u l=0.13u ng=16
* clock pair, the hold side wider so that the tail node stays high while the cell holds
XMC1 TRACK CLK TAIL VSS sg13_lv_nmos w=10.4u l=0.13u ng=13
XMC2 HOLD CLK_N TAIL VSS sg13_lv_nmos w=15.2u l=0.13u ng=19
* tail, drawn as the replica's tail in elvane_bias
XMT TAIL VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=10
.ENDS
