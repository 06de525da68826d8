* The buffer chain of benches/cmlbuf_2.sp at a fixed list of square-wave frequencies
Xbias vref vbn vdd 0 elvane_bias
Vref vref 0 dc 0.6
Vdd vdd 0 dc {vdd}
Vstate state 0 dc 1 pulse(-1 1 0 10p 10p 490p 1n)
Ba a 0 v = v(vdd) - 0.15 + 0.15 * v(state)
Ba_n a_n 0 v = v(vdd) - 0.15 - 0.15 * v(state)
Xdriver a a_n d d_n vbn vdd 0 elvane_cmlbuf_2
Xdut d d_n y y_n vbn vdd 0 elvane_cmlbuf_2
Xload y y_n z z_n vbn vdd 0 elvane_cmlbuf_2

.option noinit

.control
dc vstate -1 1 2
wrdata grid_dc.txt v(y) v(y_n)
set index = 0
foreach frequency FREQUENCIES
  let period = 1 / $frequency
  let width = period / 2 - 10p
  let stop = 4 * period
  let resolution = period / 200
  alter @vstate[pulse] = [ -1 1 0 10p 10p $&width $&period ]
  tran $&resolution $&stop 0 $&resolution
  wrdata grid_$index v(y) v(y_n)
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
