* series RLC low-pass (Q = 3.16), a unity buffer, then a 20 ns RC section
* intoc: --input vin --output out
vin in 0 dc 0
r1 in a 10
l1 a b 1u
c1 b 0 1n
ebuf c 0 b 0 1
r2 c out 1k
c2 out 0 20p
