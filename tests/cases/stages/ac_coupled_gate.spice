* common-source VCCS stage behind a 1 nF coupling capacitor and a 1 Mohm gate bias resistor
* intoc: --input vin --output out --mid-band 100k
vin in 0 dc 0
cc in g 1n
rb g 0 1meg
gm out 0 g 0 1m
rl out 0 10k
cl out 0 1p
