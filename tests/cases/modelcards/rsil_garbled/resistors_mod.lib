* rsil with a garbled end resistance
.subckt rsil 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0
+kappa=1.85
+ps=0.18e-6
+weff=w+0.01e-6
+leff=(b+1)*l+(2/kappa*weff+ps)*b
+rzspec=4.5e-6e
+lhead=0.86e-6
+cax=90e-18
+cpx=25e-18
+a0=0.5*(leff+lhead)*w
+p0=leff+lhead+w
+rz=rzspec/w
NR1 1 bn 2 dt rmod_rsil L=leff W=weff
.model rmod_rsil r3_cmc
+rsh=rsh_rsil
+xw=0.01
+rc=rz
+ca=cax
+cp=cpx
+tc1=3100e-6
+tc2=0.3e-6
+tc1rc=3100e-6
+tc2rc=0.3e-6
.ends rsil
