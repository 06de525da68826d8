* Stand-in elvane_bias of known start-up: a diode-connected tail like the cells' own takes vref_gain
* times VREF over 3 kohm, scaled by VDD over 1.2 V while VDD ramps. Two bumps of 0.1 us change it by
* the shares bump1_size and bump2_size, and after 1 us it takes the share tran_share of its DC value.
* A bump of 10 ns changes it by the share peak_size, for the step response.
.param vref_gain=1 bump1_at=2u bump1_size=0 bump2_at=3u bump2_size=0 tran_share=1 peak_at=1 peak_size=0
.SUBCKT elvane_bias VREF VBN VDD VSS
XMT VBN VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=10
Bset VDD VBN i = {vref_gain} * v(VREF, VSS) / 3k * min(v(VDD, VSS) / 1.2, 1)
+ * (1 + {bump1_size} * (time > {bump1_at}) * (time < {bump1_at + 0.1u})
+ + {bump2_size} * (time > {bump2_at}) * (time < {bump2_at + 0.1u})
+ + {peak_size} * (time > {peak_at}) * (time < {peak_at + 10n}))
+ * (time > 1u ? {tran_share} : 1)
.ENDS
