* common-emitter stage of "The node the bandwidth belongs to": 1 mA, 5 kohm load, Cpi 20 pF, Cmu 2 pF
* one parameter set for every figure of the essay: ic/vt is gm, rpi pins the 144.7 from 1 kohm
.param ic=1m vt=25.85m rpi=3.88k ro=80k
vcc vcc 0 5
vs b 0 dc 0
rpi b 0 {rpi}
cpi b 0 20p
cmu b c 2p
gq c 0 b 0 {ic/vt}
ro c 0 {ro}
rl vcc c 5k
.end
