* Current through a load and another cell, each from its own netlist
X1 a 0 load
X2 a 0 other
V1 a 0 dc {vdd}

.control
op
let both_ua = -i(v1) * 1e6
print both_ua
.endc
.end
