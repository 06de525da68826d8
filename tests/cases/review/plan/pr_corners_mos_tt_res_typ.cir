Plan review: plan cells with rppd loads, mos_tt res_typ, VDD 1.2 V
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include pr_cells_rppd.inc

VDD vdd 0 1.2
VD d0 0 1.2
VDN dn0 0 0.9
VC c0 0 1.2
VCN cn0 0 0.9
Xm0rep vbnm0 vdd repstack mode=0
Xm0bd1 d0 dn0 m0d1 m0dn1 vbnm0 vdd bufferr
Xm0bd2 m0d1 m0dn1 m0d2 m0dn2 vbnm0 vdd bufferr
Xm0bd3 m0d2 m0dn2 m0d3 m0dn3 vbnm0 vdd bufferr
Xm0bd4 m0d3 m0dn3 m0d4 m0dn4 vbnm0 vdd bufferr
Xm0bc1 c0 cn0 m0c1 m0cn1 vbnm0 vdd bufferr
Xm0bc2 m0c1 m0cn1 m0c2 m0cn2 vbnm0 vdd bufferr
Xm0bc3 m0c2 m0cn2 m0c3 m0cn3 vbnm0 vdd bufferr
Xm0bc4 m0c3 m0cn3 m0c4 m0cn4 vbnm0 vdd bufferr
Xm0lat m0d3 m0dn3 m0c3 m0cn3 m0q m0qn vbnm0 vdd latchr
Xm0xor m0d3 m0dn3 m0c3 m0cn3 m0x m0xn vbnm0 vdd xorr
Xm1rep vbnm1 vdd repstack mode=1
Xm1bd1 d0 dn0 m1d1 m1dn1 vbnm1 vdd bufferr
Xm1bd2 m1d1 m1dn1 m1d2 m1dn2 vbnm1 vdd bufferr
Xm1bd3 m1d2 m1dn2 m1d3 m1dn3 vbnm1 vdd bufferr
Xm1bd4 m1d3 m1dn3 m1d4 m1dn4 vbnm1 vdd bufferr
Xm1bc1 c0 cn0 m1c1 m1cn1 vbnm1 vdd bufferr
Xm1bc2 m1c1 m1cn1 m1c2 m1cn2 vbnm1 vdd bufferr
Xm1bc3 m1c2 m1cn2 m1c3 m1cn3 vbnm1 vdd bufferr
Xm1bc4 m1c3 m1cn3 m1c4 m1cn4 vbnm1 vdd bufferr
Xm1lat m1d3 m1dn3 m1c3 m1cn3 m1q m1qn vbnm1 vdd latchr
Xm1xor m1d3 m1dn3 m1c3 m1cn3 m1x m1xn vbnm1 vdd xorr
.control
foreach temperature -40 27 125
  option temp=$temperature
  alter VD = 1.2
  alter VDN = 0.9
  alter VC = 1.2
  alter VCN = 0.9
  op
  echo "STATE $temperature high"
  print i(v.xm0rep.vr) vbnm0 i(v.xm0bd1.vt) i(v.xm0bd4.vt) xm0bd4.tail m0d1-m0dn1 m0d4-m0dn4 i(v.xm0lat.vt) xm0lat.tail m0q-m0qn i(v.xm0xor.vt) xm0xor.tail m0x-m0xn i(v.xm1rep.vr) vbnm1 i(v.xm1bd1.vt) i(v.xm1bd4.vt) xm1bd4.tail m1d1-m1dn1 m1d4-m1dn4 i(v.xm1lat.vt) xm1lat.tail m1q-m1qn i(v.xm1xor.vt) xm1xor.tail m1x-m1xn
  alter VD = 1.05
  alter VDN = 1.05
  op
  echo "STATE $temperature dcross"
  print i(v.xm0rep.vr) vbnm0 i(v.xm0bd1.vt) i(v.xm0bd4.vt) xm0bd4.tail m0d1-m0dn1 m0d4-m0dn4 i(v.xm0lat.vt) xm0lat.tail m0q-m0qn i(v.xm0xor.vt) xm0xor.tail m0x-m0xn i(v.xm1rep.vr) vbnm1 i(v.xm1bd1.vt) i(v.xm1bd4.vt) xm1bd4.tail m1d1-m1dn1 m1d4-m1dn4 i(v.xm1lat.vt) xm1lat.tail m1q-m1qn i(v.xm1xor.vt) xm1xor.tail m1x-m1xn
  alter VC = 1.05
  alter VCN = 1.05
  op
  echo "STATE $temperature bothcross"
  print i(v.xm0rep.vr) vbnm0 i(v.xm0bd1.vt) i(v.xm0bd4.vt) xm0bd4.tail m0d1-m0dn1 m0d4-m0dn4 i(v.xm0lat.vt) xm0lat.tail m0q-m0qn i(v.xm0xor.vt) xm0xor.tail m0x-m0xn i(v.xm1rep.vr) vbnm1 i(v.xm1bd1.vt) i(v.xm1bd4.vt) xm1bd4.tail m1d1-m1dn1 m1d4-m1dn4 i(v.xm1lat.vt) xm1lat.tail m1q-m1qn i(v.xm1xor.vt) xm1xor.tail m1x-m1xn
end
.endc
.end
