* Linear colamp for the op bench, with its supply currents and drain-source voltages set by .param
*
* The supply draws iamplify plus (ireset - iamplify) * v(rst) / 1.8 V, so 12 uA in reset and 9 uA in amplify:
*   idd_ua = 12
* xota's drains sit 0.645 V (pr) and 0.550 V (pl) above s in reset, and 0.2 V lower in amplify:
*   vds_min_v = 0.550
* out - vref is vos in amplify and vos + 5 mV in reset:
*   offset_mv = 0
* su sits at sureset in reset and suamplify in amplify:
*   su_v = 0.03

.param vos=0
.param ireset=12u
.param iamplify=9u
.param vdsr=0.645
.param vdsl=0.55
.param sureset=0.03
.param suamplify=0.02

.subckt colamp in out fb vref rst vdd vss
isupply vdd vss {iamplify}
greset vdd vss rst vss {(ireset - iamplify) / 1.8}
vos out shift {vos}
rshift shift vref 1
gshift vref shift rst vss {5m / 1.8}
xota rst vss colamp_ota
xbias rst vss colamp_bias
.ends

* the 0.2 V drop in amplify is a 1 ohm resistor whose current follows rst
.subckt colamp_ota rst vss
vs s vss 0.4
vr pr right {vdsr - 0.2}
rright right s 1
gright s right rst vss {0.2 / 1.8}
vl pl left {vdsl - 0.2}
rleft left s 1
gleft s left rst vss {0.2 / 1.8}
.ends

.subckt colamp_bias rst vss
vsu su lift {suamplify}
rlift lift vss 1
glift vss lift rst vss {(sureset - suamplify) / 1.8}
.ends

vvdd vdd 0 1.8
vref vref 0 1.35
vrst rst 0 1.8
vin in 0 0.85
xdut in out out vref rst vdd 0 colamp
