* elvane_bias: unit tail current, VBN, start-up after a VDD ramp and the loop's step response

* Bias with an ideal reference, and VDD ramped from 0 over 1 us
Xbias vref vbn vdd 0 elvane_bias
Vref vref 0 dc 0.6 pwl(0 0.6 1 0.6)
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* Unit tail under a data and a clock device, with a load like the buffer's. The devices have the
* cells' ten fingers, because the kit's model gives 0.8 um fingers less current than one 8 um finger.
Xunit_load vdd unit_drain vdd rppd w=1u l=5.565u b=0
Xunit_data unit_drain vdd unit_n1 0 sg13_lv_nmos w=8u l=0.13u ng=10
Xunit_clock unit_n1 vdd unit_n2 0 sg13_lv_nmos w=8u l=0.13u ng=10
Vunit unit_n2 unit_tail dc 0
Xunit_tail unit_tail vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=10

* Two buffers on VBN with their inputs held, A high
Bheld a_n 0 v = max(v(vdd) - 0.3, 0)
Xbuffer1 vdd a_n y1 y1_n vbn vdd 0 elvane_cmlbuf_2
Xbuffer2 vdd a_n y2 y2_n vbn vdd 0 elvane_cmlbuf_2

* Without gmin stepping: it fails on the bias cell every time, and source stepping then finds the
* operating point in a tenth of the iterations
.option noinit gminsteps=0

.control

* DC at the corner's VDD
op
let itail_ua = 1e6 * i(vunit)
let vbn_v = v(vbn)
print itail_ua vbn_v
set operating = "$&itail_ua"
let supply = v(vdd)
set supply = "$&supply"

tran 5n 4u 0 5n
let current = 1e6 * i(vunit)

* Start-up. The final value is the mean over 3.9 to 4 us, and start_us is the last sample outside
* 10% of it, so it reads at most one step (5 ns) early.
meas tran final avg current from=3.9u to=4u
let outside = abs(current - final) gt 0.1 * abs(final)
let start_us = 1e6 * vecmax(time * outside)
* A tail stuck at zero current settles too, so the end of the ramp must meet the DC operating point.
* A tail that fails gets no start_us and no Error line, so that signoff judges the row as missed.
if final lt 1
  echo "No start_us: the tail carries no current after the ramp"
else
  if abs(final - $operating) gt 0.1 * final
    echo "No start_us: after the ramp the tail carries $&final uA, not the $operating uA of the operating point"
  else
    if start_us gt 3.5
      echo "No start_us: the tail current has not settled 0.5 us before the end of the ramp run"
    else
      print start_us
    end
  end
end

* Step response to VREF from 0.60 to 0.55 V at 5 ns, from the operating point. The step is taken
* downwards because above about 0.63 V the reference amplifier runs out of headroom when hot. The
* loop settles within about 100 ns at the slow corner and 125 C, and the after value is the mean over
* the last 30 ns.
alter @vdd[pwl] = [ 0 $supply 1 $supply ]
alter @vref[pwl] = [ 0 0.6 5n 0.6 6n 0.55 ]
tran 0.2n 155n 0 0.2n
let current = 1e6 * i(vunit)
meas tran start avg current from=0 to=5n
meas tran after avg current from=125n to=155n
meas tran late avg current from=95n to=125n
meas tran lowest min current from=5n to=155n
meas tran highest max current from=5n to=155n
let step_ua = after - start
print step_ua
* The design equation makes the step 8% of the current, and a tail that moves by a fifth of that does
* not follow VREF. The overshoot is taken past the settled value in the step's own direction.
if abs(step_ua) lt 0.016 * start
  echo "No overshoot_pct: the tail moved by $&step_ua uA after the VREF step, too little to judge"
else
  if abs(after - late) gt 0.02 * abs(step_ua)
    echo "No overshoot_pct: the tail current has not settled 120 ns after the VREF step"
  else
    if step_ua lt 0
      let overshoot_pct = 100 * (after - lowest) / abs(step_ua)
    else
      let overshoot_pct = 100 * (highest - after) / abs(step_ua)
    end
    print overshoot_pct
  end
end
.endc

.end
