two-level subcircuit against ngspice names
.global vcc
.model mos1 nmos level=1

.subckt inner a b
r1 a n1 1k
c1 n1 b 1p
l1 n1 n2 1n
m1 n2 a b gnd mos1 w=1u l=1u
e1 n3 gnd a b 2
g1 n3 b a b 1m
r3 n3 vcc 1k
i1 n2 b 1u
.ends

.subckt outer p q
x2 p mid inner
r2 mid q 2k
.ends

vs in 0 1
vc vcc 0 2
x1 in 0 outer
x3 in out outer
rout out 0 1k
.control
set num_threads=1
op
listing e
.endc
.end
