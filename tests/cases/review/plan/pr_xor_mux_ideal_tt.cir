Plan review: XOR and mux with the plan's ideal loads and ideal 300 mV drive, tt, 1.20 V
.lib cornerMOSlv.lib mos_tt
.include ../r2_1_cells.inc

* XOR, A upper, B lower, ideal 1.5 kohm loads
.subckt xor a an b bn y yn vbn vdd wpair=4u wtail=8u ngtail=2 rload=1.5k
RL1 vdd y {rload}
RL2 vdd yn {rload}
XM1 y a s1 0 sg13_lv_nmos w={wpair} l=0.13u
XM2 yn an s1 0 sg13_lv_nmos w={wpair} l=0.13u
XM3 yn a s2 0 sg13_lv_nmos w={wpair} l=0.13u
XM4 y an s2 0 sg13_lv_nmos w={wpair} l=0.13u
XM5 s1 b tail 0 sg13_lv_nmos w={wpair} l=0.13u
XM6 s2 bn tail 0 sg13_lv_nmos w={wpair} l=0.13u
VT tail tailx 0
XM7 tailx vbn 0 0 sg13_lv_nmos w={wtail} l=0.5u ng={ngtail}
.ends

* 2:1 mux, select lower, data pairs upper
.subckt mux i0 i0n i1 i1n s sn y yn vbn vdd wpair=4u wtail=8u ngtail=2 rload=1.5k
RL1 vdd y {rload}
RL2 vdd yn {rload}
XM1 yn i0 s1 0 sg13_lv_nmos w={wpair} l=0.13u
XM2 y i0n s1 0 sg13_lv_nmos w={wpair} l=0.13u
XM3 yn i1 s2 0 sg13_lv_nmos w={wpair} l=0.13u
XM4 y i1n s2 0 sg13_lv_nmos w={wpair} l=0.13u
XM5 s1 s tail 0 sg13_lv_nmos w={wpair} l=0.13u
XM6 s2 sn tail 0 sg13_lv_nmos w={wpair} l=0.13u
VT tail tailx 0
XM7 tailx vbn 0 0 sg13_lv_nmos w={wtail} l=0.5u ng={ngtail}
.ends

VDD vdd 0 1.20
VH h 0 1.20
VL l 0 {1.20-0.3}
XRF vbn vdd replica_stack
* XOR with A and B high, mux selecting I0 high while I1 is low
XX h l h l x xn vbn vdd xor
XMX h l l h h l m mn vbn vdd mux
XL h l h l q qn vbn vdd latch
XB h l y yn vbn vdd buffer
* buffer driven by 275 mV, the plan's own tt 125 C output
VL2 l2 0 {1.20-0.275}
XB2 h l2 y2 yn2 vbn vdd buffer

.control
foreach temperature -40 27 125
  option temp=$temperature
  op
  echo "tt T $temperature"
  print i(v.xx.vt) x-xn i(v.xmx.vt) m-mn i(v.xl.vt) q-qn i(v.xb.vt) y-yn y2-yn2
end
.endc
.end
