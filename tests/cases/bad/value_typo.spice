* a resistor of 200k typed with the letter O, which ngspice reads as 2 ohm
* intoc-error: --input vin --output out: value_typo.spice:4: r1 has the value 2o0k, which is not a number (ngspice would read 2)
vin in 0 dc 0
r1 in out 2O0k
c1 out 0 1n
