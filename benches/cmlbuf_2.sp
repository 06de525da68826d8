* elvane_cmlbuf_2: swing, tail, delay and toggle rate in a chain fed by elvane_bias

* Bias and supply
Xbias vref vbn vdd 0 elvane_bias
Vref vref 0 dc 0.6
Vdd vdd 0 dc {vdd}

* Ideal differential input, from vdd - 0.3 to vdd. The state runs from -1 (A low) to 1 (A high).
Vstate state 0 dc 1 pulse(-1 1 20p 10p 10p 290p 1n)
Ba a 0 v = v(vdd) - 0.15 + 0.15 * v(state)
Ba_n a_n 0 v = v(vdd) - 0.15 - 0.15 * v(state)

* Driver, cell under test on its own VSS source, and a load of one buffer
Xdriver a a_n d d_n vbn vdd 0 elvane_cmlbuf_2
Xdut d d_n y y_n vbn vdd dut_vss elvane_cmlbuf_2
Vdut_vss dut_vss 0 dc 0
Xload y y_n z z_n vbn vdd 0 elvane_cmlbuf_2

* Without gmin stepping: it fails on the bias cell every time, and source stepping then finds the
* operating point in a tenth of the iterations
.option noinit gminsteps=0

.control

* DC at A low, at the crossing and at A high
dc vstate -1 1 1
* Swing, the smaller of Y and Y_N
let swing_y = v(y)[2] - v(y)[0]
let swing_y_n = v(y_n)[0] - v(y_n)[2]
if swing_y lt swing_y_n
  let swing_mv = 1000 * swing_y
else
  let swing_mv = 1000 * swing_y_n
end
* Tail current, the larger of the two states
if i(vdut_vss)[0] gt i(vdut_vss)[2]
  let itail_ua = 1e6 * i(vdut_vss)[0]
else
  let itail_ua = 1e6 * i(vdut_vss)[2]
end
* The tail sits lowest with both inputs at the driver's crossing
let vtail_v = v(xdut.tail)[1]
print swing_mv itail_ua vtail_v
* DC differential peak to peak, the reference of the toggle rate
let full = (v(y)[2] - v(y_n)[2]) - (v(y)[0] - v(y_n)[0])
set full = "$&full"

* Delay, one rising and one falling input edge 300 ps apart, differential crossings
tran 1p 0.62n 0 1p
let input = v(d) - v(d_n)
let output = v(y) - v(y_n)
* A measure that finds no crossing keeps these values, which give no delay below, so that a dead
* cell still has its swing judged
let input_rise = 1
let input_fall = 1
let output_rise = 0
let output_fall = 0
meas tran input_rise when input=0 rise=1
meas tran output_rise when output=0 rise=1
meas tran input_fall when input=0 fall=1
meas tran output_fall when output=0 fall=1
let delay_rise_ps = 1e12 * (output_rise - input_rise)
let delay_fall_ps = 1e12 * (output_fall - input_fall)
if delay_rise_ps gt delay_fall_ps
  let delay_ps = delay_rise_ps
else
  let delay_ps = delay_fall_ps
end
* A crossing before its input edge, or too late to belong to it, gives no delay. The bench prints no
* Error line for a fault of the cell, so that signoff judges the rows as missed and not as broken.
if (delay_rise_ps le 0) or (delay_fall_ps le 0) or (delay_ps ge 250)
  echo "No delay: the output crossings do not follow the input edges"
else
  print delay_rise_ps delay_fall_ps delay_ps
end

* Toggle rate. The square wave drives the driver with 10 ps edges for two periods, and the second
* period's differential peak to peak at Y must reach 90% of the DC one. The first period starts from
* the DC state, which has died away to 0.3% at the 90% point of a first-order stage. Bisection on a
* log scale between 1 and 32 GHz in 7 steps, after a check that 1 GHz passes and 32 GHz fails.
set low = 1e9
set high = 32e9
set low_passes = 0
set high_passes = 0
set searching = 1
set step = 0
repeat 9
  if $step eq 2
    if ($low_passes eq 0) or ($high_passes eq 1)
      set searching = 0
    end
  end
  if $searching eq 1
    if $step eq 0
      let frequency = $low
    else
      if $step eq 1
        let frequency = $high
      else
        let frequency = sqrt($low * $high)
      end
    end
    let period = 1 / frequency
    let width = period / 2 - 10p
    let stop = 2 * period
    let resolution = period / 100
    set frequency = "$&frequency"
    set period = "$&period"
    alter @vstate[pulse] = [ -1 1 0 10p 10p $&width $&period ]
    tran $&resolution $&stop 0 $&resolution
    let output = v(y) - v(y_n)
    * Samples of the first period are moved 10 V out of the way of the max and the min
    let window = time ge $period
    let ratio = (vecmax(output - 10 * (1 - window)) - vecmin(output + 10 * (1 - window))) / $full
    if ratio ge 0.9
      set passes = 1
    else
      set passes = 0
    end
    if $step eq 0
      set low_passes = $passes
    else
      if $step eq 1
        set high_passes = $passes
      else
        if $passes eq 1
          set low = "$frequency"
        else
          set high = "$frequency"
        end
      end
    end
  end
  let next = $step + 1
  set step = "$&next"
end
* A search that does not bracket the toggle rate prints the bound that it passed, by another name
if $searching eq 1
  let fmax_ghz = $low / 1e9
  print fmax_ghz
end
if $low_passes eq 0
  echo "No fmax_ghz: the output does not reach 90% of its swing at the lower bound of 1 GHz"
  let fmax_below_ghz = 1
  print fmax_below_ghz
end
if $high_passes eq 1
  echo "No fmax_ghz: the output still reaches 90% of its swing at the upper bound of 32 GHz"
  let fmax_above_ghz = 32
  print fmax_above_ghz
end
.endc

.end
