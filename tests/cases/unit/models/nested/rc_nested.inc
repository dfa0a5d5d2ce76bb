* innermost file of the include chain
.subckt rcnet in out
R1 in out 1k
C1 out 0 1p
.ends
