* the summing node of summing_node.spice with a 0 V current probe between x and Cf
* intoc: --input vin --output out --control x
.param gm=126u ro=44meg
vin in 0 dc 0
cin in x 800f
cp x 0 60f
vprobe x xf 0
cf xf out 100f
* DC path for the operating point only
lbig x out 1T
gota out 0 x 0 {gm}
rout out 0 {ro}
cl out 0 2p
