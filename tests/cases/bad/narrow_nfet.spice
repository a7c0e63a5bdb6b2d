* nfet of W = 0.25 um, below the kit's bins
* intoc-error: --input vin --output out: could not find a valid modelname
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
vdd vdd 0 1.8
vin in 0 dc 0.75
rd vdd out 36k
xm1 out in 0 0 sky130_fd_pr__nfet_01v8 w=0.25 l=0.15
