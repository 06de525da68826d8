* elvane_cmlbuf_2: CML buffer with rppd loads and a tail on VBN
.SUBCKT elvane_cmlbuf_2 A A_N Y Y_N VBN VDD VSS
*.PININFO A:I A_N:I Y:O Y_N:O VBN:I VDD:B VSS:B
* loads in the NWell, 1.5 kohm at res_typ and 27 C, length on the 5 nm drawing grid
XRL1 VDD Y VDD rppd w=1u l=5.565u b=0
XRL2 VDD Y_N VDD rppd w=1u l=5.565u b=0
* pair, Y follows A
XM1 Y_N A TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=10
XM2 Y A_N TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=10
* tail
XMT TAIL VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=10
.ENDS
