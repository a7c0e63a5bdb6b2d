* a node held by a 1 TH inductor alone, with no capacitance
* intoc-error: --input vin --output out: node y has no DC path and no capacitance
vin in 0 dc 0
r1 in out 10k
c1 out 0 1p
lbig y out 1T
gy out 0 y 0 1u
