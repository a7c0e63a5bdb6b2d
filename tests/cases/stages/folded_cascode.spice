* folded-cascode OTA, NMOS pair, PMOS cascodes, cascoded NMOS mirror, 2 pF load, open loop
* intoc: --input vs --output out
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
vdd vdd 0 1.8
vcm inp 0 0.9
vs src 0 dc 0.9
cbig src inm 1T
lbig out inm 1T

* beta-multiplier reference
xr1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xr2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xr3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xr4 vbp vbn rs 0 sky130_fd_pr__nfet_01v8 w=16 l=1
rref rs 0 15k

* start-up
* Once the reference runs, xs3 is in triode and holds xs2 off.
xs1 su 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
xs2 vbp su 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xs3 su vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

* cascode gate bias
xb1 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xb2 vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2
xb3 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1.5
xb4 vbpc vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1

* input pair
xt1 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1
xi1 f1 inp tail 0 sky130_fd_pr__nfet_01v8 w=16 l=1
xi2 f2 inm tail 0 sky130_fd_pr__nfet_01v8 w=16 l=1

* folding sources and cascodes
xp1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1
xp2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1
xc1 ma vbpc f1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
xc2 out vbpc f2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5

* cascoded mirror load
xn3 ma vbnc s1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
xn1 s1 ma 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2
xn4 out vbnc s2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
xn2 s2 ma 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2

cl out 0 2p
