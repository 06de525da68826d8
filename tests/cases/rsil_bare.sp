* Bare rsil resistance, 10 mV across each
Xlong long 0 rsil_long
Xshort short 0 rsil_short
Xbent bent 0 rsil_bent
Vlong long 0 dc 10m
Vshort short 0 dc 10m
Vbent bent 0 dc 10m

.control
op
let long_ohm = 10m / (-i(vlong))
let short_ohm = 10m / (-i(vshort))
let bent_ohm = 10m / (-i(vbent))
print long_ohm short_ohm bent_ohm
.endc
.end
