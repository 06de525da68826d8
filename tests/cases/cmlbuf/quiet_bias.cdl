* Stand-in elvane_bias for stand-in buffers that ignore VBN
.SUBCKT elvane_bias VREF VBN VDD VSS
RVBN VREF VBN 1k
.ENDS
