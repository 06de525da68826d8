* A figure that is no number
X1 a 0 load
V1 a 0 dc {vdd}
.control
op
echo "gain_db = high"
.endc
.end
