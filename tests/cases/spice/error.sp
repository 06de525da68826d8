* A vector that does not exist
X1 a 0 load
V1 a 0 dc {vdd}
.control
op
print v(nowhere)
.endc
.end
