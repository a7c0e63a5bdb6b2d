* a parameter expression left open
* intoc-error: --input vin --output out: unclosed_brace.spice:5: unclosed '{' in r1
.param rload=1k
vin in 0 dc 0
r1 in out {rload
c1 out 0 1n
