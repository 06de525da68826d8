Review case R2-1: stacked CML latch headroom, ss, 1.08 V, -40 C
.lib cornerMOSlv.lib mos_ss
.include r2_1_cells.inc
.temp -40

* supply and CML inputs
VDD vdd 0 1.08
VD d 0 1.08
VDN dn 0 0.78
VC clk 0 1.08
VCN clkn 0 0.78

* plan bias, replica held at 0.20 V
XRP vbnp replica_fixed vrep=0.2

* A: plan, clock unshifted
XA d dn clk clkn qa qna vbnp vdd latch

* B: plan, clock gates lowered by an ideal 0.2 V
VSB1 clk clkb 0.2
VSB2 clkn clknb 0.2
XB d dn clkb clknb qb qnb vbnp vdd latch

* C: plan, clock through NMOS source followers
XFC1 clk clkc vdd follower
XFC2 clkn clknc vdd follower
XC d dn clkc clknc qc qnc vbnp vdd latch

* D: latch tail twice as wide on the shared VBN
XD d dn clk clkn qd qnd vbnp vdd latch wtail=16u ngtail=4

* E: suggested fix, replica at 0.14 V, wide tail, wider pairs
XRE vbne replica_fixed vrep=0.14 wtail=32u ngtail=8
XE d dn clk clkn qe qne vbne vdd latch wpair=8u wclock=8u wtail=32u ngtail=8

* F: stacked replica, plan sizes, no followers
XRF vbnf vdd replica_stack
XF d dn clk clkn qf qnf vbnf vdd latch

* buffers on each bias
XGP d dn yp ynp vbnp vdd buffer
XGE d dn ye yne vbne vdd buffer wtail=32u ngtail=8
XGF d dn yf ynf vbnf vdd buffer

.control
op
echo "state D high, CLK high"
print vbnp vbne vbnf clkc clknc
print xa.cs xa.tail i(v.xa.vt) qa-qna
print xb.cs xb.tail i(v.xb.vt) qb-qnb
print xc.cs xc.tail i(v.xc.vt) qc-qnc
print xd.cs xd.tail i(v.xd.vt) qd-qnd
print xe.cs xe.tail i(v.xe.vt) qe-qne
print xf.cs xf.tail i(v.xf.vt) qf-qnf
print xgp.tail i(v.xgp.vt) yp-ynp
print xge.tail i(v.xge.vt) ye-yne
print xgf.tail i(v.xgf.vt) yf-ynf

* data at its crossing
alter VD = 0.93
alter VDN = 0.93
op
echo "state D crossing, CLK high"
print clkc
print xa.cs xa.tail i(v.xa.vt)
print xb.cs xb.tail i(v.xb.vt)
print xc.cs xc.tail i(v.xc.vt)
print xd.cs xd.tail i(v.xd.vt)
print xe.cs xe.tail i(v.xe.vt)
print xf.cs xf.tail i(v.xf.vt)
print xgp.tail i(v.xgp.vt)
print xge.tail i(v.xge.vt)
print xgf.tail i(v.xgf.vt)

* clock at its crossing
alter VD = 1.08
alter VDN = 0.78
alter VC = 0.93
alter VCN = 0.93
op
echo "state D high, CLK crossing"
print clkc
print xa.cs xa.tail i(v.xa.vt) qa-qna
print xb.cs xb.tail i(v.xb.vt) qb-qnb
print xc.cs xc.tail i(v.xc.vt) qc-qnc
print xd.cs xd.tail i(v.xd.vt) qd-qnd
print xe.cs xe.tail i(v.xe.vt) qe-qne
print xf.cs xf.tail i(v.xf.vt) qf-qnf
.endc
.end
