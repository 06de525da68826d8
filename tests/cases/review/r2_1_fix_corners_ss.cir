Review case R2-1: latch and buffer bias over temperature, ss, 1.08 V
.lib cornerMOSlv.lib mos_ss
.include r2_1_cells.inc

* supply and CML inputs
VDD vdd 0 1.08
VD d 0 1.08
VDN dn 0 0.78
VC clk 0 1.08
VCN clkn 0 0.78

* A: plan, replica held at 0.20 V
XRA vbna replica_fixed vrep=0.2
XA d dn clk clkn qa qna vbna vdd latch
XGA d dn ya yna vbna vdd buffer

* E: suggested fix, replica at 0.14 V, wide tail, wider pairs
XRE vbne replica_fixed vrep=0.14 wtail=32u ngtail=8
XE d dn clk clkn qe qne vbne vdd latch wpair=8u wclock=8u wtail=32u ngtail=8
XGE d dn ye yne vbne vdd buffer wtail=32u ngtail=8

* E4: as E with the plan's 4 um pairs
XE4 d dn clk clkn qe4 qne4 vbne vdd latch wtail=32u ngtail=8

* F: stacked replica, plan sizes
XRF vbnf vdd replica_stack
XF d dn clk clkn qf qnf vbnf vdd latch
XGF d dn yf ynf vbnf vdd buffer

.control
foreach temperature -40 27 125
  option temp=$temperature

  alter VD = 1.08
  alter VDN = 0.78
  alter VC = 1.08
  alter VCN = 0.78
  op
  echo "T $temperature D high, CLK high"
  print xa.tail i(v.xa.vt) qa-qna xga.tail i(v.xga.vt) ya-yna
  print xe.tail i(v.xe.vt) qe-qne xge.tail i(v.xge.vt) ye-yne
  print xe4.tail i(v.xe4.vt) qe4-qne4
  print xf.tail i(v.xf.vt) qf-qnf xgf.tail i(v.xgf.vt) yf-ynf

  alter VD = 0.93
  alter VDN = 0.93
  op
  echo "T $temperature D crossing, CLK high"
  print xa.tail i(v.xa.vt) xga.tail i(v.xga.vt)
  print xe.tail i(v.xe.vt) xge.tail i(v.xge.vt)
  print xe4.tail i(v.xe4.vt)
  print xf.tail i(v.xf.vt) xgf.tail i(v.xgf.vt)

  alter VD = 1.08
  alter VDN = 0.78
  alter VC = 0.93
  alter VCN = 0.93
  op
  echo "T $temperature D high, CLK crossing"
  print xa.tail i(v.xa.vt) qa-qna
  print xe.tail i(v.xe.vt) qe-qne
  print xe4.tail i(v.xe4.vt) qe4-qne4
  print xf.tail i(v.xf.vt) qf-qnf
end
.endc
.end
