* lag network: one pole at (R1 + R2) C, one zero at R2 C
* intoc: --input vin --output out
vin in 0 dc 0
r1 in out 1k
r2 out n 1k
c1 n 0 1n
