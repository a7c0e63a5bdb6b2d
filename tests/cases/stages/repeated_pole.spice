* two equal RC sections with a unity buffer between them
* intoc: --input vin --output out
vin in 0 dc 0
r1 in a 1k
c1 a 0 1n
ebuf b 0 a 0 1
r2 b out 1k
c2 out 0 1n
