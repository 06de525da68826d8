* finger multiplier check: one instance with m=10 against ten instances
Vg g 0 dc 0.9 ac 1
Vd1 d1 0 dc 0.6
Vd2 d2 0 dc 0.6
X1 d1 g 0 0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u l=0.13u m=10
X2a d2 g2 0 0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u l=0.13u
X2b d2 g2 0 0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u l=0.13u
X2c d2 g2 0 0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u l=0.13u
X2d d2 g2 0 0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u l=0.13u
X2e d2 g2 0 0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u l=0.13u
X2f d2 g2 0 0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u l=0.13u
X2g d2 g2 0 0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u l=0.13u
X2h d2 g2 0 0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u l=0.13u
X2i d2 g2 0 0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u l=0.13u
X2j d2 g2 0 0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u l=0.13u
Vg2 g2 0 dc 0.9 ac 1
.control
op
let i_m10 = -i(vd1)
let i_ten = -i(vd2)
print i_m10 i_ten
ac lin 1 1g 1g
let cg_m10_ff = 1e15 * imag(-i(vg)) / (2 * pi * 1e9)
let cg_ten_ff = 1e15 * imag(-i(vg2)) / (2 * pi * 1e9)
print cg_m10_ff cg_ten_ff
.endc
.end
