* Holds its own copy of the cell
.SUBCKT load A B
R1 A B 2k
.ENDS
X1 a 0 load
V1 a 0 dc {vdd}
.control
op
.endc
.end
