* common-source stage of "Poles, zeros and the Miller effect": nfet 2/0.15, 36 kohm, 100 kohm source, 50 fF, 20 fF gate to drain
* intoc lesson moves cf to ground or removes it, and sets vin to the bias it finds
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
vdd vdd 0 1.8
vin in 0 dc 0.7815
rsig in g 100k
rd vdd out 36k
xm1 out g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
cl out 0 50f
cf g out 20f
.end
