* A netlist cut short
.SUBCKT elvane_cmlbuf_2 A A_N Y Y_N VBN VDD VSS
XM1 Y_N A TAIL VSS sg13_lv_nmos w=8u l=0.13u
