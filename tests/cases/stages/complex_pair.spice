* series RLC low-pass, Q = 3.16
* intoc: --input vin --output out
vin in 0 dc 0
r1 in a 10
l1 a out 1u
c1 out 0 1n
