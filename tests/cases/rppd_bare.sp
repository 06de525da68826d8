* Bare rppd resistance, 10 mV across each
Xload load 0 rppd_load
Xunit unit 0 rppd_unit
Xbent bent 0 rppd_bent
Vload load 0 dc 10m
Vunit unit 0 dc 10m
Vbent bent 0 dc 10m

.control
op
let load_ohm = 10m / (-i(vload))
let unit_ohm = 10m / (-i(vunit))
let bent_ohm = 10m / (-i(vbent))
print load_ohm unit_ohm bent_ohm
.endc
.end
