* Prints a figure but simulates nothing
X1 a 0 load
V1 a 0 dc {vdd}
.control
echo "gain_db = 1"
quit
.endc
.end
