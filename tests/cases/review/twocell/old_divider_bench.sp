* benches/cmllat_2_divider.sp as it stood before this change, for its cost: toggle rate of a divide-by-two of two latches, fed by elvane_bias

* Bias and supply
Xbias vref vbn vdd 0 elvane_bias
Vref vref 0 dc 0.6
Vdd vdd 0 dc {vdd}

* A latch driven at its settled states, D from low to high with CLK high, for the DC
* differential swing that the divider must reach
Vreference_state reference_state 0 dc 1
Breference_d reference_d 0 v = v(vdd) - 0.15 + 0.15 * v(reference_state)
Breference_d_n reference_d_n 0 v = v(vdd) - 0.15 - 0.15 * v(reference_state)
Vreference_c reference_c 0 dc {vdd}
Vreference_c_n reference_c_n 0 dc {vdd - 0.3}
Xreference_data reference_d reference_d_n reference_dd reference_dd_n vbn vdd 0 elvane_cmlbuf_2
Xreference_clock reference_c reference_c_n reference_clk reference_clk_n vbn vdd 0 elvane_cmlbuf_2
Xreference reference_dd reference_dd_n reference_clk reference_clk_n reference_q reference_q_n vbn vdd 0 elvane_cmllat_2
Xreference_load reference_q reference_q_n reference_z reference_z_n vbn vdd 0 elvane_cmlbuf_2

* Divide-by-two: the second latch is transparent while CLK is low, and its output comes back
* to the first crossed. The .ic holds it in one state while each transient finds its operating
* point, because with the clock held the divider could otherwise settle on its symmetric,
* metastable solution and toggle with a growing swing.
Vdivider_state divider_state 0 dc 1 pulse(1 -1 0 10p 10p 490p 1n)
Bdivider_c divider_c 0 v = v(vdd) - 0.15 + 0.15 * v(divider_state)
Bdivider_c_n divider_c_n 0 v = v(vdd) - 0.15 - 0.15 * v(divider_state)
Xdivider_driver divider_c divider_c_n divider_clk divider_clk_n vbn vdd 0 elvane_cmlbuf_2
Xdivider_first divider_q_n divider_q divider_clk divider_clk_n divider_m divider_m_n vbn vdd 0 elvane_cmllat_2
Xdivider_second divider_m divider_m_n divider_clk_n divider_clk divider_q divider_q_n vbn vdd 0 elvane_cmllat_2
Xdivider_load divider_q divider_q_n divider_z divider_z_n vbn vdd 0 elvane_cmlbuf_2
.ic v(divider_q)={vdd} v(divider_q_n)={vdd - 0.3} v(divider_m)={vdd - 0.3} v(divider_m_n)={vdd}

* Without gmin stepping: it fails on the bias cell every time, and source stepping then finds the
* operating point in a tenth of the iterations
.option noinit gminsteps=0

.control

dc vreference_state -1 1 2
let full = (v(reference_q)[1] - v(reference_q_n)[1]) - (v(reference_q)[0] - v(reference_q_n)[0])
set full = "$&full"

* Toggle rate of the divider. The square wave drives its clock buffer for seven and a half periods.
* The divider output is sampled where its second latch closes, at the first rising crossing of the
* clock at the latches in each period-long window from half a period past a falling source edge.
* The run passes if the samples of the third window to the seventh alternate in sign and each differs
* from the one before by at least 90% of the latch's DC differential swing. Bisection on a log scale
* between 0.25 and 32 GHz in 8 steps, the last 1.9% wide, after a check that 0.25 GHz passes and
* 32 GHz fails.
set low = 0.25e9
set high = 32e9
set low_passes = 0
set high_passes = 0
set searching = 1
set step = 0
repeat 10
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
    let stop = 7.5 * period
    let resolution = period / 100
    set frequency = "$&frequency"
    set period = "$&period"
    alter @vdivider_state[pulse] = [ 1 -1 0 10p 10p $&width $&period ]
    tran $&resolution $&stop 0 $&resolution
    * Rising crossings found on neighbouring samples, without meas, which would print an error
    * for a window with none
    let count = length(time)
    let later = time[1, count - 1]
    let clock_now = v(divider_clk)[1, count - 1] - v(divider_clk_n)[1, count - 1]
    let clock_before = v(divider_clk)[0, count - 2] - v(divider_clk_n)[0, count - 2]
    let output_now = v(divider_q)[1, count - 1] - v(divider_q_n)[1, count - 1]
    let rising = (clock_before lt 0) and (clock_now ge 0)
    set passes = 1
    set previous = 0
    set window = 2
    repeat 5
      let inside = (later ge ($window + 0.5) * $period) and (later lt ($window + 1.5) * $period)
      let closing = vecmin(later + (1 - rising * inside))
      if closing gt 1
        set passes = 0
      else
        let sample = mean(output_now * (later eq closing)) * length(later)
        if $window gt 2
          if (sample * $previous ge 0) or (abs(sample - $previous) lt 0.9 * $full)
            set passes = 0
          end
        end
        set previous = "$&sample"
      end
      let next = $window + 1
      set window = "$&next"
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
  echo "No fmax_ghz: the divider does not divide with 90% of its swing at the lower bound of 0.25 GHz"
  let fmax_below_ghz = 0.25
  print fmax_below_ghz
end
if $high_passes eq 1
  echo "No fmax_ghz: the divider still divides with 90% of its swing at the upper bound of 32 GHz"
  let fmax_above_ghz = 32
  print fmax_above_ghz
end
.endc

.end
