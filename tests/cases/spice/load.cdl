* A 1 kohm load
.SUBCKT load A B
R1 A B 1k
.ENDS
