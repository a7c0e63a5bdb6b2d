* five-transistor OTA, open loop: 1 TH from out to the inverting input, AC input through 1 TF
* intoc: --input vs --output out
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
vdd vdd 0 1.8
vcm inp 0 0.9
vbn bn 0 0.7
vs src 0 dc 0.9
cbig src inm 1T
lbig out inm 1T
xm1 d1 inp tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
xm2 out inm tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
xm4 out d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
xm5 tail bn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
cl out 0 1p
