* first-order low-pass, 1 kOhm into 1 pF
.subckt rcnet in out
R1 in out 1k
C1 out 0 1p
.ends
