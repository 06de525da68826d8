* Two analyses, the second at 50 C
X1 a 0 load
V1 a 0 dc {vdd}
.control
option temp=27
op
option temp=50
op
.endc
.end
