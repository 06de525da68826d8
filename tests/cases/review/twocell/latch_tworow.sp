* elvane_cmllat_2: latch per finger, track 10, hold 16, clocks 13 and 19, tail 10
.subckt elvane_cmllat_2 D D_N CLK CLK_N Q Q_N VBN VDD VSS
XRL1 VDD Q VDD rppd w=1u l=5.565u b=0
XRL2 VDD Q_N VDD rppd w=1u l=5.565u b=0
XM1 Q_N D track VSS sg13_lv_nmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u pre_layout=0 l=0.13u m=10
XM2 Q D_N track VSS sg13_lv_nmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u pre_layout=0 l=0.13u m=10
XM3 Q_N Q hold VSS sg13_lv_nmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u pre_layout=0 l=0.13u m=16
XM4 Q Q_N hold VSS sg13_lv_nmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u pre_layout=0 l=0.13u m=16
XMC1 track CLK tail VSS sg13_lv_nmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u pre_layout=0 l=0.13u m=13
XMC2 hold CLK_N tail VSS sg13_lv_nmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u pre_layout=0 l=0.13u m=19
XMT tail VBN VSS VSS sg13_lv_nmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u pre_layout=0 l=0.5u m=10
Cw0 CLK CLK_N 1.9381e-16
Cw1 CLK D 6.815e-17
Cw4 CLK VBN 4.7977e-16
Cw5 CLK VDD 5.6731e-16
Cw6 CLK VSS 1.1517e-15
Cw7 CLK tail 7.1021e-16
Cw8 CLK track 4.0496e-16
Cw11 CLK_N VBN 5.0631e-16
Cw12 CLK_N VDD 5.7541e-16
Cw13 CLK_N VSS 1.15912e-15
Cw14 CLK_N hold 4.0496e-16
Cw15 CLK_N tail 7.113e-16
Cw16 D D_N 3.4703e-16
Cw19 D VBN 5.412e-17
Cw20 D VDD 3.8567e-16
Cw21 D VSS 7.4415e-16
Cw22 D net_1_22_2_23 4.93e-17
Cw23 D track 2.5445e-16
Cw25 D_N VBN 5.732e-17
Cw26 D_N VDD 2.4524e-16
Cw27 D_N VSS 7.5042e-16
Cw28 D_N net_1_22_2_23 2.2405e-16
Cw29 D_N track 2.739e-16
Cw47 VBN VDD 1.09107e-15
Cw48 VBN VSS 4.79187e-15
Cw49 VBN hold 1.3425e-16
Cw50 VBN net_1_22_2_23 3.269e-17
Cw51 VBN net_49_375_2_23 3.307e-17
Cw52 VBN tail 1.002e-15
Cw53 VBN track 8.879e-17
Cw54 VDD VSS 1.96722e-15
Cw55 VDD hold 2.502e-17
Cw56 VDD net_1_22_2_23 9.4162e-16
Cw57 VDD net_49_375_2_23 9.4155e-16
Cw58 VDD tail 1.7697e-16
Cw59 VDD track 2.277e-17
Cw60 VSS hold 2.58523e-15
Cw61 VSS net_1_22_2_23 9.16e-17
Cw62 VSS net_49_375_2_23 8.624e-17
Cw63 VSS tail 1.50385e-15
Cw64 VSS track 1.66482e-15
Cw65 hold tail 3.10298e-15
Cw66 net_1_22_2_23 track 3.9e-18
Cw67 tail track 3.10298e-15
Cw2 CLK Q {9.383e-17 * qscale}
Cw3 CLK Q_N {6.5473e-16 * qscale}
Cw9 CLK_N Q {9.542e-17 * qscale}
Cw10 CLK_N Q_N {7.4223e-16 * qscale}
Cw17 D Q {7.826e-17 * qscale}
Cw18 D Q_N {5.2422e-16 * qscale}
Cw24 D_N Q {5.6543e-16 * qscale}
Cw30 Q Q_N {3.65858e-15 * qscale}
Cw31 Q VBN {5.8894e-16 * qscale}
Cw32 Q VDD {2.63275e-15 * qscale}
Cw33 Q VSS {3.66295e-15 * qscale}
Cw34 Q hold {4.73398e-15 * qscale}
Cw35 Q net_1_22_2_23 {1.6241e-16 * qscale}
Cw36 Q net_49_375_2_23 {2.7364e-16 * qscale}
Cw37 Q tail {4.6208e-16 * qscale}
Cw38 Q track {2.10143e-15 * qscale}
Cw39 Q_N VBN {5.3778e-16 * qscale}
Cw40 Q_N VDD {4.83787e-15 * qscale}
Cw41 Q_N VSS {2.18144e-15 * qscale}
Cw42 Q_N hold {4.7798e-15 * qscale}
Cw43 Q_N net_1_22_2_23 {3.27e-18 * qscale}
Cw44 Q_N net_49_375_2_23 {8.063e-17 * qscale}
Cw45 Q_N tail {6.204e-17 * qscale}
Cw46 Q_N track {2.01917e-15 * qscale}
Rfloat0 net_1_22_2_23 0 1e15
Rfloat1 net_49_375_2_23 0 1e15
.ends elvane_cmllat_2
