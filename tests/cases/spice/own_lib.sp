* Loads a library of its own
.lib mine.lib typ
X1 a 0 load
V1 a 0 dc {vdd}
.control
op
.endc
.end
