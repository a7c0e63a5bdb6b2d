* common-source stage from 10 kohm, two nfet 2/0.15 on out, each with its 34 ohm drain resistance
* intoc: --input vin --output out --control g
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
vdd vdd 0 1.8
vin in 0 dc 0.75
rsig in g 10k
rd vdd out 18k
xm1 out g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xm2 out g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
cl out 0 100f
