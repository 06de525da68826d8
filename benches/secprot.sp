* elvane_secprot: series resistance, pad capacitance and leakage

* Series resistance. PAD and CORE are forced 10 mV apart around 0.9 V, and PAD meets only the resistor,
* so the PAD source carries the resistor's current while the CORE source feeds the diodes.
Xrser pad_r core_r vdd 0 elvane_secprot
Vpad_r pad_r 0 dc 0.905
Vcore_r core_r 0 dc 0.895

* Pad capacitance and leakage, CORE left to the cell
Xpad pad core_open vdd 0 elvane_secprot
Vpad pad 0 dc 0.9 ac 1

Vdd vdd 0 dc {vdd}

.control
op
let rser_ohm = (v(pad_r) - v(core_r)) / (-i(vpad_r))
let leak_na = -i(vpad) * 1e9
print rser_ohm leak_na

ac lin 1 10meg 10meg
let cpad_ff = imag(-i(vpad)) / (2 * pi * 10e6) * 1e15
print cpad_ff
.endc

.end
