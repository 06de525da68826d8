* latch swing, tail and delays, as benches/cmllat_2.sp with VREF a parameter

* Bias and supply
.param vref=0.6 qscale=1
Xbias vref vbn vdd 0 elvane_bias
Vref vref 0 dc {vref}
Vdd vdd 0 dc {vdd}

* Data and clock states from -1 (low) to 1 (high), set by one phase. Whole phases are settled
* states, which the DC sweeps step through and the delay run visits in time:
*   0  transparent, D high            6  hold, Q high
*   1  transparent, D at its crossing  7  hold, Q high, D moved low
*   2  transparent, D low             8  transparent, D low (CLK to Q falling)
*   3  hold, Q low                    9  transparent, D high (D to Q rising)
*   4  hold, Q low, D moved high     10  transparent, D low (D to Q falling)
*   5  transparent, D high (CLK to Q rising)
* A state moves between phases k + 0.3 and k + 0.7. The delay run moves the phase across that
* span in 10 ps every 300 ps, which the extracted latch needs to settle after its last edge, and
* in between to the start of the next span, so that every bend of a state is a breakpoint.
Vphase phase 0 dc 2 pwl(0 2 300p 2.3 310p 2.7 600p 3.3 610p 3.7 900p 4.3 910p 4.7 1200p 5.3 1210p 5.7
+ 1500p 6.3 1510p 6.7 1800p 7.3 1810p 7.7 2100p 8.3 2110p 8.7 2400p 9.3 2410p 9.7)
Bdata_state data_state 0 v = pwl(v(phase), 0,1, 0.3,1, 0.7,0, 1.3,0, 1.7,-1, 3.3,-1, 3.7,1, 6.3,1, 6.7,-1,
+ 8.3,-1, 8.7,1, 9.3,1, 9.7,-1, 10,-1)
Bclock_state clock_state 0 v = pwl(v(phase), 0,1, 2.3,1, 2.7,-1, 4.3,-1, 4.7,1, 5.3,1, 5.7,-1, 7.3,-1,
+ 7.7,1, 10,1)
Ba a 0 v = v(vdd) - 0.15 + 0.15 * v(data_state)
Ba_n a_n 0 v = v(vdd) - 0.15 - 0.15 * v(data_state)
Bc c 0 v = v(vdd) - 0.15 + 0.15 * v(clock_state)
Bc_n c_n 0 v = v(vdd) - 0.15 - 0.15 * v(clock_state)

* Drivers, latch under test on its own VSS source, and a load of one buffer
Xdata_driver a a_n d d_n vbn vdd 0 elvane_cmlbuf_2
Xclock_driver c c_n clk clk_n vbn vdd 0 elvane_cmlbuf_2
Xdut d d_n clk clk_n q q_n vbn vdd dut_vss elvane_cmllat_2
Vdut_vss dut_vss 0 dc 0
Xload q q_n z z_n vbn vdd 0 elvane_cmlbuf_2

* Without gmin stepping: it fails on the bias cell every time, and source stepping then finds the
* operating point in a tenth of the iterations
.option noinit gminsteps=0

.control

* Low stored: phases 0 to 4, 16 points a phase. Levels are kept as variables, which outlast the plot.
dc vphase 0 4 0.0625
let q_track_high = v(q)[0]
let q_n_track_high = v(q_n)[0]
let q_track_low = v(q)[32]
let q_n_track_low = v(q_n)[32]
let q_hold_low = v(q)[48]
let q_n_hold_low = v(q_n)[48]
let q_moved_low = v(q)[64]
let q_n_moved_low = v(q_n)[64]
let tail_track_high = i(vdut_vss)[0]
let tail_crossing = i(vdut_vss)[16]
let tail_track_low = i(vdut_vss)[32]
let tail_hold_low = i(vdut_vss)[48]
let tail_moved_low = i(vdut_vss)[64]
let vtail_v = v(xdut.tail)[16]
* clock levels at the latch, for its slew
let clock_high = v(clk)[32] - v(clk_n)[32]
let clock_low = v(clk)[48] - v(clk_n)[48]
set q_track_high = "$&q_track_high"
set q_n_track_high = "$&q_n_track_high"
set q_track_low = "$&q_track_low"
set q_n_track_low = "$&q_n_track_low"
set q_hold_low = "$&q_hold_low"
set q_n_hold_low = "$&q_n_hold_low"
set q_moved_low = "$&q_moved_low"
set q_n_moved_low = "$&q_n_moved_low"
set tail_track_high = "$&tail_track_high"
set tail_crossing = "$&tail_crossing"
set tail_track_low = "$&tail_track_low"
set tail_hold_low = "$&tail_hold_low"
set tail_moved_low = "$&tail_moved_low"
set vtail_v = "$&vtail_v"
set clock_high = "$&clock_high"
set clock_low = "$&clock_low"

* High stored: phases 5 to 7
dc vphase 5 7 0.0625
let q_hold_high = v(q)[16]
let q_n_hold_high = v(q_n)[16]
let q_moved_high = v(q)[32]
let q_n_moved_high = v(q_n)[32]

* Swing, the least of Q and Q_N over the transparent state, the hold state and the hold state with
* D moved against it
let track = vector(2)
let track[0] = $q_track_high - $q_track_low
let track[1] = $q_n_track_low - $q_n_track_high
let hold = vector(4)
let hold[0] = q_hold_high - $q_hold_low
let hold[1] = $q_n_hold_low - q_n_hold_high
let hold[2] = q_moved_high - $q_moved_low
let hold[3] = $q_n_moved_low - q_n_moved_high
let track_swing_mv = 1000 * vecmin(track)
let hold_swing_mv = 1000 * vecmin(hold)
if track_swing_mv lt hold_swing_mv
  let swing_mv = track_swing_mv
else
  let swing_mv = hold_swing_mv
end
* and the largest, which the 330 mV ceiling judges
if vecmax(track) gt vecmax(hold)
  let swing_max_mv = 1000 * vecmax(track)
else
  let swing_max_mv = 1000 * vecmax(hold)
end

* Tail, the largest settled current of the six states. While transparent, data and clock devices
* are fully on over the tail, the stack that the replica in elvane_bias copies, so the larger of the
* two transparent currents is the one that the bias sets. The tail node sits lowest at the data
* crossing while transparent, where the sizing rule asks for 95% of that current at ss, -40 C.
let tail = vector(6)
let tail[0] = $tail_track_high
let tail[1] = $tail_track_low
let tail[2] = $tail_hold_low
let tail[3] = $tail_moved_low
let tail[4] = i(vdut_vss)[16]
let tail[5] = i(vdut_vss)[32]
let itail_ua = 1e6 * vecmax(tail)
let tail_keep_pct = 100 * $tail_crossing / vecmax(tail[0, 1])
let vtail_v = $vtail_v
print swing_mv swing_max_mv track_swing_mv hold_swing_mv itail_ua vtail_v tail_keep_pct

* Delays through phases 2 to 10, at the differential crossings of the latch's own pins
tran 2p 2.7n 0 2p
let clock = v(clk) - v(clk_n)
let data = v(d) - v(d_n)
let output = v(q) - v(q_n)
* A measure that finds no crossing keeps these values, which give no delay below, so that a dead
* cell still has its swing judged
let clock_rise_1 = 1
let clock_rise_2 = 1
let data_rise_2 = 1
let data_fall_2 = 1
let output_rise_1 = 0
let output_fall_1 = 0
let output_rise_2 = 0
let output_fall_2 = 0
meas tran clock_rise_1 when clock=0 rise=1
meas tran clock_rise_2 when clock=0 rise=2
meas tran data_rise_2 when data=0 rise=2
meas tran data_fall_2 when data=0 fall=2
meas tran output_rise_1 when output=0 rise=1
meas tran output_fall_1 when output=0 fall=1
meas tran output_rise_2 when output=0 rise=2
meas tran output_fall_2 when output=0 fall=2
let clk_q_rise_ps = 1e12 * (output_rise_1 - clock_rise_1)
let clk_q_fall_ps = 1e12 * (output_fall_1 - clock_rise_2)
let d_q_rise_ps = 1e12 * (output_rise_2 - data_rise_2)
let d_q_fall_ps = 1e12 * (output_fall_2 - data_fall_2)
let delays = vector(4)
let delays[0] = clk_q_rise_ps
let delays[1] = clk_q_fall_ps
let delays[2] = d_q_rise_ps
let delays[3] = d_q_fall_ps
let delay_ps = vecmax(delays[0, 1])
let d_q_ps = vecmax(delays[2, 3])
* Each output crossing must follow its own input edge within the 300 ps before the next one. A latch
* that opens on the wrong clock level moves Q on the D edge before its clock edge, which fails here.
* A dead cell's output measures fail, which the bench's may_fail allows, and the bench echoes no
* Error line of its own, so that signoff judges the rows as missed.
if (vecmin(delays) le 0) or (delay_ps ge 300) or (d_q_ps ge 300)
  echo "No delay: the output crossings do not follow the clock and data edges"
else
  print clk_q_rise_ps clk_q_fall_ps delay_ps d_q_rise_ps d_q_fall_ps d_q_ps
end

* CLK slew at the latch, 20% to 80% of its settled swing on the rising edge
let clock_20 = $clock_low + 0.2 * ($clock_high - $clock_low)
let clock_80 = $clock_low + 0.8 * ($clock_high - $clock_low)
meas tran clock_at_20 when clock=clock_20 rise=1
meas tran clock_at_80 when clock=clock_80 rise=1
let clk_slew_ps = 1e12 * (clock_at_80 - clock_at_20)
print clk_slew_ps

.endc

.end
