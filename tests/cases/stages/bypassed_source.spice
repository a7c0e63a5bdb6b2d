* common-source VCCS stage, 10 kohm source resistor bypassed by 1 uF, 10 kohm and 1 pF at the drain
* intoc: --input vin --output out --mid-band 100k
vin in 0 dc 0
gm out s in s 1m
rs s 0 10k
cs s 0 1u
rl out 0 10k
cl out 0 1p
