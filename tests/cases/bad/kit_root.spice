* the lesson's stage with its library named under $PDK_ROOT
* intoc-error: --input vin --output out: is missing or unreadable
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
vdd vdd 0 1.8
vin in 0 dc 0.75
rsig in g 100k
rd vdd out 36k
xm1 out g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
cl out 0 50f
