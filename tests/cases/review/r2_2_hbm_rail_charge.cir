Review case R2-2: HBM-like pulse into a bare rail capacitance, no clamp
* 1.3 A peak after a 10 ns linear rise, then 150 ns decay, into VDD with VSS grounded

.param ipeak=1.3 trise=10n tdecay=150n
.func ihbm(t) {t < trise ? ipeak*t/trise : ipeak*exp(-(t - trise)/tdecay)}

* bench rail capacitance
B100 0 vdd100 I = ihbm(time)
C100 vdd100 0 100p

* about what the lane holds by itself
B20 0 vdd20 I = ihbm(time)
C20 vdd20 0 20p

.control
tran 1p 3n
meas tran t100 when v(vdd100)=2.0 rise=1
meas tran t20 when v(vdd20)=2.0 rise=1

* the case's formula, VDD = 0.065 nC t^2 / C with t in ns
let formula100 = sqrt(2.0*100e-12/0.065e-9)*1e-9
let formula20 = sqrt(2.0*20e-12/0.065e-9)*1e-9
print t100 formula100 t20 formula20
.endc
.end
