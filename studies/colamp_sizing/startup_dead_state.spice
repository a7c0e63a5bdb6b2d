* bias reference started from its dead state, with its start-up branch and with it held off
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../build/netlist/colamp.spice
.temp -40

vdd vdd 0 1.8
xon vbn_on vcp_on vcn_on vdd 0 colamp_bias
xoff vbn_off vcp_off vcn_off vdd 0 colamp_bias

* start-up node of the second copy held at ground
vhold xoff.su 0 0

* both begin with no current
.ic v(xon.pg)=1.8 v(vbn_on)=0 v(xon.su)=0 v(vcn_on)=0 v(vcp_on)=1.8
.ic v(xoff.pg)=1.8 v(vbn_off)=0 v(vcn_off)=0 v(vcp_off)=1.8

.control
set num_threads=1
tran 10n 100u uic
meas tran i_ref_started_5us find @m.xon.xmb1.msky130_fd_pr__nfet_01v8[id] at=5u
meas tran i_ref_held_off_5us find @m.xoff.xmb1.msky130_fd_pr__nfet_01v8[id] at=5u
meas tran i_ref_held_off_20us find @m.xoff.xmb1.msky130_fd_pr__nfet_01v8[id] at=20u
meas tran i_ref_held_off_100us find @m.xoff.xmb1.msky130_fd_pr__nfet_01v8[id] at=100u
.endc
.save @m.xon.xmb1.msky130_fd_pr__nfet_01v8[id] @m.xoff.xmb1.msky130_fd_pr__nfet_01v8[id]
.end
