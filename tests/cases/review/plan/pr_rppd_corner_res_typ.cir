Plan review: rppd 1.5 kohm load, res_typ, over temperature
.lib cornerRES.lib res_typ
V1 a 0 0.3
XR1 a 0 0 rppd w=1u l=5.566u b=0
.control
foreach temperature -40 27 125
  option temp=$temperature
  op
  let r = 0.3/(-i(V1))
  echo "res_typ T $temperature"
  print r
end
.endc
.end
