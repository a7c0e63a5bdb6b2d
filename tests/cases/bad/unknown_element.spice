* common-emitter stage with a bipolar transistor, which intoc does not read
* intoc-error: --input vin --output c: unknown_element.spice:7: unknown element q1
.model npn npn
vcc vcc 0 5
vin b 0 dc 0.7
rc vcc c 1k
q1 c b e npn
re e 0 100
