* elvane_cmllat_2: D rises, and CLK falls a gap later, on a fixed grid of gaps; waveforms for a second look at the setup
xdut d d_n clk clk_n q q_n vbn vdd vss elvane_cmllat_2
xbias bias_vref vbn bias_vdd vss elvane_bias
vbias_vref bias_vref 0 0.6
vbias_vdd bias_vdd 0 {vdd}
vvdd vdd 0 {vdd}
vvss vss 0 0

* both edges are straight ramps of 50 ps (20% to 80%), so each lasts 83.3 ps; D crosses its
* middle at 0.2 ns and CLK a gap later
.param gap=400p
vd d 0 pwl(0 {vdd - 0.3} {0.2n - 41.667p} {vdd - 0.3} {0.2n + 41.667p} {vdd})
vd_n d_n 0 pwl(0 {vdd} {0.2n - 41.667p} {vdd} {0.2n + 41.667p} {vdd - 0.3})
vclk clk 0 pwl(0 {vdd} {0.2n + gap - 41.667p} {vdd} {0.2n + gap + 41.667p} {vdd - 0.3})
vclk_n clk_n 0 pwl(0 {vdd - 0.3} {0.2n + gap - 41.667p} {vdd - 0.3} {0.2n + gap + 41.667p} {vdd})
cload_q q 0 1f
cload_q_n q_n 0 1f

.option noinit gminsteps=0
.control
set wr_singlescale
set wr_vecnames
set appendwrite
* the long gap first, then every whole ps from 30 to 60
foreach gap_s 400e-12 30e-12 31e-12 32e-12 33e-12 34e-12 35e-12 36e-12 37e-12 38e-12 39e-12 40e-12 41e-12 42e-12 43e-12 44e-12 45e-12 46e-12 47e-12 48e-12 49e-12 50e-12 51e-12 52e-12 53e-12 54e-12 55e-12 56e-12 57e-12 58e-12 59e-12 60e-12
  alterparam gap = $gap_s
  reset
  tran 0.25p 1.2n 0 2p
  wrdata setup_sweep.txt v(q) v(q_n)
  destroy all
end
quit
.endc
