* 1 A into the drain of an nfet whose gate is at 0 V
* intoc: --input vin --output out
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
vin g 0 dc 0
ibias 0 out 1
xm1 out g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
cl out 0 50f
