* three-stage nested-Miller amplifier, 500 pF load, open loop through 1 TH and 1 TF
* intoc: --input vs --output out
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param ccomp=35p
vdd vdd 0 1.8

* The common mode sits at 1.0 V because the cascoded tail needs about 0.35 V below the pair.
vcm inp 0 1.0
vs src 0 dc 1.0
cbig src inm 1T
lbig out inm 1T

* beta-multiplier reference
xr1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xr2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xr3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xr4 vbp vbn rs 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xr5 vbp vbn rs 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xr6 vbp vbn rs 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xr7 vbp vbn rs 0 sky130_fd_pr__nfet_01v8 w=4 l=1
rref rs 0 15k

* start-up
* Once the reference runs, xs3 is in triode and holds xs2 off.
xs1 su 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
xs2 vbp su 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xs3 su vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

* cascode bias
xb1 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xb2 vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1.5

* first stage
xt1 tc vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xt2 tail vbnc tc 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
xi1 d1 inm tail 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5
xi2 o1 inp tail 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5
xl1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
xl2 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5

* Stages two and three use minimum length to hold the open-loop gain near 86 dB,
* which keeps the dominant pole near 10 Hz.

* second stage, non-inverting
xa1 m2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
xa2 m2 m2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xa3 o2 m2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xa4 o2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1

* output stage
xo1 out o2 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15
xo2 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1

* nested compensation and load
cm1 out o1 {ccomp}
cm2 out o2 25p
cl out 0 500p
