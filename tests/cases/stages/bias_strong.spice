* output node of 100 ns, and a 1 us bias node that reaches it as strongly as the input does
* intoc: --input vin --output out
vin in 0 dc 0
gmain out 0 in 0 1m
rout out 0 100k
cout out 0 1p
gbias 0 bias in 0 1u
rbias bias 0 1meg
cbias bias 0 1p
gcouple out 0 bias 0 1m
