* the stage of two_halves.spice as one instance with m=2, which ngspice applies to rd and cl only
* intoc-error: --input vin --output out --control g: subcircuit_m2.spice:12: m=2 on xa
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.subckt half g d vdd vss
rd vdd d 72k
cl d vss 25f
xm1 d g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
vdd vdd 0 1.8
vin in 0 dc 0.75
rsig in g 50k
xa g out vdd 0 half m=2
