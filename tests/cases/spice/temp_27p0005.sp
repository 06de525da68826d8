* Runs at 27.0005 C
.param vdd=9
.temp 27.0005
X1 a 0 load
V1 a 0 dc {vdd}
Btemp t 0 V=temper

.control
op
let supply_v = v(a)
let temp_c = v(t)
let load_ua = -i(v1) * 1e6
print supply_v temp_c load_ua
.endc
.end
