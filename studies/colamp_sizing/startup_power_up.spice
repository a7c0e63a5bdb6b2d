* bias reference after a 1 ms supply ramp, with its start-up branch held off
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/colamp.spice

vdd vdd 0 pwl(0 0 1m 1.8)
xoff vbn vcp vcn vdd 0 colamp_bias
vhold xoff.su 0 0

.control
set num_threads=1
tran 1u 1.1m
meas tran i_ref_ramp_held_off find @m.xoff.xmb1.msky130_fd_pr__nfet_01v8[id] at=1.1m
.endc
.save @m.xoff.xmb1.msky130_fd_pr__nfet_01v8[id]
.end
