* common-source stage written as two instances of one half stage
* intoc: --input vin --output out --control g
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.subckt half g d vdd vss
rd vdd d 72k
cl d vss 25f
xm1 d g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
vdd vdd 0 1.8
vin in 0 dc 0.75
rsig in g 50k
xa g out vdd 0 half
xb g out vdd 0 half
