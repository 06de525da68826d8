* rppd whose card takes the sheet resistance of rsil
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0
+kappa=1.85
+ps=0.18e-6
+weff=w+0.006e-6
+leff=(b+1)*l+(2/kappa*weff+ps)*b
+rzspec=35e-6
+lhead=0.86e-6
+cax=90e-18
+cpx=25e-18
+a0=0.5*(leff+lhead)*w
+p0=leff+lhead+w
+rz=rzspec/w
NR1 1 bn 2 dt res_rppd L=leff W=weff
.model res_rppd r3_cmc
+rsh=rsh_rsil
+xw=0.006
+rc=rz
+ca=cax
+cp=cpx
+tc1=170e-6
+tc2=0.4e-6
+tc1rc=-950e-6
.ends rppd
