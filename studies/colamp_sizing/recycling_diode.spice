* headroom of the input devices that feed the recycling diodes: lvt against standard PMOS
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/colamp.spice

* colamp_ota with standard-threshold recycling mirrors, otherwise the same
.subckt ota_standard inp inn out vbn vcp vcn vdd vss
XM1a fl inp s vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2
XM1b pr inp s vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2
XM2a fr inn s vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2
XM2b pl inn s vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2
XM0 s vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 m=13
XM3b pr pr vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
XM3a fr pr vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=24 nf=6
XM4b pl pl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
XM4a fl pl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=24 nf=6
XM5 ml vcp fl vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4
XM6 out vcp fr vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4
XM9 ml vcn nl vss sky130_fd_pr__nfet_01v8 L=0.5 W=4
XM7 nl ml vss vss sky130_fd_pr__nfet_01v8 L=1 W=4
XM10 out vcn nr vss sky130_fd_pr__nfet_01v8 L=0.5 W=4
XM8 nr ml vss vss sky130_fd_pr__nfet_01v8 L=1 W=4
.ends

* both OTAs as followers at 1.35 V, on one bias
vdd vdd 0 1.8
vref vref 0 1.35
xbias vbn vcp vcn vdd 0 colamp_bias
xlvt vref out_lvt out_lvt vbn vcp vcn vdd 0 colamp_ota
xstd vref out_std out_std vbn vcp vcn vdd 0 ota_standard

.control
set num_threads=1
op
let vds_lvt = v(xlvt.pr) - v(xlvt.s)
let vds_standard = v(xstd.pr) - v(xstd.s)
print vds_lvt vds_standard
.endc
.end
