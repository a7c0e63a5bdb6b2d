* common-emitter stage as VCCS elements, 1 mA, 5 kohm load, Cpi 20 pF, Cmu 2 pF, beta 100
* intoc: --input vs --output c --control b --source-resistance 1k
.param gm={1m/25.85m} rpi=2.585k ro=100k
vcc vcc 0 5
vs b 0 dc 0
rpi b 0 {rpi}
cpi b 0 20p
cmu b c 2p
gq c 0 b 0 {gm}
ro c 0 {ro}
rl vcc c 5k
