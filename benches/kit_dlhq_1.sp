* sg13g2_dlhq_1: GATE to Q delay and standing power, for the comparison with elvane_cmllat_2

* The edges' 20% to 80% time, set by the characteriser to the CLK slew of the latch's own bench.
* Edges are straight ramps, so each lasts slew / 0.6.
.param slew=40p
.param edge={slew / 0.6}

Vdd vdd 0 dc {vdd}

* From D low while transparent: GATE falls at 1 ns, D rises at 2 ns, GATE rises at 3 ns (Q rises),
* falls at 4 ns, D falls at 5 ns, and GATE rises at 6 ns (Q falls)
Vgate gate 0 dc {vdd} pwl(0 {vdd} 1n {vdd} {1n + edge} 0 3n 0 {3n + edge} {vdd} 4n {vdd} {4n + edge} 0
+ 6n 0 {6n + edge} {vdd})
Vd d 0 dc 0 pwl(0 0 2n 0 {2n + edge} {vdd} 5n {vdd} {5n + edge} 0)

* Cell under test on its own supply, with a fanout of one more of its kind
Vdut_vdd dut_vdd 0 dc {vdd}
Xdut q d gate dut_vdd 0 sg13g2_dlhq_1
Xload load_q q 0 vdd 0 sg13g2_dlhq_1

* Two more, each on its own supply, for the standing power of each stored level. DC sweeps through
* the states let Newton jump to the other level as GATE crosses mid-rail, and the supply current
* after an edge takes tens of ns to settle to the leakage. So each state is an operating point of
* its own: the inputs are held, and .ic sets the stored level while the operating point is found.
Vheld_gate held_gate 0 dc {vdd}
Vheld_d held_d 0 dc {vdd}
Vhigh_vdd high_vdd 0 dc {vdd}
Xhigh high_q held_d held_gate high_vdd 0 sg13g2_dlhq_1
Xhigh_load high_load_q high_q 0 vdd 0 sg13g2_dlhq_1
Vlow_vdd low_vdd 0 dc {vdd}
Xlow low_q held_d held_gate low_vdd 0 sg13g2_dlhq_1
Xlow_load low_load_q low_q 0 vdd 0 sg13g2_dlhq_1
.ic v(xhigh.qint)={vdd} v(xlow.qint)=0

.control
* GATE to Q, at 50% of VDD
tran 1p 7n 0 1p
let supply_voltage = v(vdd)[0]
set supply_voltage = "$&supply_voltage"
let half = $supply_voltage / 2
let gate_rise_1 = 1
let gate_rise_2 = 1
let q_rise_1 = 0
let q_fall_1 = 0
meas tran gate_rise_1 when v(gate)=half rise=1
meas tran gate_rise_2 when v(gate)=half rise=2
meas tran q_rise_1 when v(q)=half rise=1
meas tran q_fall_1 when v(q)=half fall=1
let gate_q_rise_ps = 1e12 * (q_rise_1 - gate_rise_1)
let gate_q_fall_ps = 1e12 * (q_fall_1 - gate_rise_2)
let delays = vector(2)
let delays[0] = gate_q_rise_ps
let delays[1] = gate_q_fall_ps
let gate_q_ps = vecmax(delays)
if (vecmin(delays) le 0) or (gate_q_ps ge 1000)
  echo "No delay: the output crossings do not follow the GATE edges"
else
  print gate_q_rise_ps gate_q_fall_ps gate_q_ps
end

* The ramp's own 20% to 80% time, which must equal slew
let level_20 = 0.2 * $supply_voltage
let level_80 = 0.8 * $supply_voltage
meas tran gate_at_20 when v(gate)=level_20 rise=1
meas tran gate_at_80 when v(gate)=level_80 rise=1
let gate_slew_ps = 1e12 * (gate_at_80 - gate_at_20)
print gate_slew_ps

* Standing power: the largest supply current of six settled states times VDD. State k holds GATE
* and D at the k-th levels below and reads the copy that stores the k-th level, 2 ns after its
* operating point, when that copy must still hold it: transparent with D high and with D low, then
* low held with D agreeing and with D moved, then high held with D agreeing and with D moved.
set gate_levels = ( 1 1 0 0 0 0 )
set data_levels = ( 1 0 0 1 1 0 )
set stored_levels = ( 1 0 0 0 1 1 )
set largest = 0
set holding = 1
set state = 1
repeat 6
  let gate_level = $gate_levels[$state] * $supply_voltage
  let data_level = $data_levels[$state] * $supply_voltage
  alter vheld_gate = $&gate_level
  alter vheld_d = $&data_level
  tran 10p 2n 0 10p
  * the run's last sample, without meas, whose result lines would repeat a name
  let last = length(time) - 1
  set last = "$&last"
  if $stored_levels[$state] eq 1
    let current = -i(vhigh_vdd)[$last]
    if v(high_q)[$last] lt 0.9 * $supply_voltage
      set holding = 0
    end
  else
    let current = -i(vlow_vdd)[$last]
    if v(low_q)[$last] gt 0.1 * $supply_voltage
      set holding = 0
    end
  end
  if current gt $largest
    set largest = "$&current"
  end
  let next = $state + 1
  set state = "$&next"
end
if $holding eq 0
  echo "No standing_nw: a copy does not hold its stored level"
else
  let standing_nw = 1e9 * $supply_voltage * $largest
  print standing_nw
end
.endc

.end
