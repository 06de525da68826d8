* A 2 kohm load
.SUBCKT other A B
R1 A B 2k
.ENDS
