* a node reached through capacitors only
* intoc-error: --input vin --output out: no DC path to ground at node z
vin in 0 dc 0
r1 in out 10k
c1 out z 1p
c2 z 0 1p
