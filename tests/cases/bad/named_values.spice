* resistor values named by a model and by a bare parameter, neither of them a typo
* intoc: --input vin --output out
.param rload=2k
.model rpoly r rsh=100
vin in 0 dc 0
r1 in out rpoly l=10u w=1u
r2 out 0 rload
c1 out 0 1n
