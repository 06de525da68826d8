* sg13g2_dlhq_1 standing power by two DC sweeps through the settled states. Newton can jump to the
* other stored level as GATE crosses mid-rail (it does at tt, -40 C), so the deck prints the levels
* that it held as well.
Vdd vdd 0 dc {vdd}

* GATE and D from 0 to 1 by phase: 0 transparent with D high, 2 transparent with D low, 3 low held,
* 4 low held with D moved, 5 transparent with D high, 6 high held, 7 high held with D moved
Vphase phase 0 dc 0
Bd d 0 v = v(vdd) * pwl(v(phase), 0,1, 1.3,1, 1.7,0, 3.3,0, 3.7,1, 6.3,1, 6.7,0, 8,0)
Bgate gate 0 v = v(vdd) * pwl(v(phase), 0,1, 2.3,1, 2.7,0, 4.3,0, 4.7,1, 5.3,1, 5.7,0, 8,0)
Vdut_vdd dut_vdd 0 dc {vdd}
Xdut q d gate dut_vdd 0 sg13g2_dlhq_1
Xload load_q q 0 vdd 0 sg13g2_dlhq_1

.control
dc vphase 0 4 0.0078125
let supply = -i(vdut_vdd)
let low_states = vector(4)
let low_states[0] = supply[0]
let low_states[1] = supply[256]
let low_states[2] = supply[384]
let low_states[3] = supply[512]
let largest_low = vecmax(low_states)
let low_held = v(q)[512]
set largest_low = "$&largest_low"
set low_held = "$&low_held"
dc vphase 5 7 0.0078125
let supply = -i(vdut_vdd)
let high_states = vector(2)
let high_states[0] = supply[128]
let high_states[1] = supply[256]
let largest_high = vecmax(high_states)
let low_held_v = $low_held
let high_held_v = v(q)[256]
if $largest_low gt largest_high
  let supply_na = 1e9 * $largest_low
else
  let supply_na = 1e9 * largest_high
end
print supply_na low_held_v high_held_v
.endc
.end
