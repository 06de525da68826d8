Plan review: rppd 1.5 kohm load calibration over resistor corner and temperature
.lib cornerRES.lib res_typ
.param lr=5.6u
V1 a 0 0.3
XR1 a 0 0 rppd w=1u l={lr} b=0
.control
foreach len 5.4u 5.5u 5.6u 5.7u
  alterparam lr = $len
  reset
  op
  let r = 0.3/(-i(V1))
  echo "l $len"
  print r
end
.endc
.end
