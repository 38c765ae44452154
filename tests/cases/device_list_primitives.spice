* SPICE primitives in a cell

.subckt ideal_parts a b
R1 a b 10k
C1 a b 1p
D1 a b dmodel
Q1 a b 0 qmodel
M1 a b 0 0 nmodel w=1u l=1u
V1 a 0 dc 1.2
E1 b 0 a 0 1
B1 b 0 v=v(a)*2
L1 a b 1n
I1 a 0 1u
F1 a 0 V1 2
G1 b 0 a 0 1m
H1 b 0 V1 1k
.ends
