v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The column holds the signal level while rst is high. After rst falls, the pixel reset
at 3.5 us raises the column by 125 mV and steps the output down by about 1 V. Two first runs scale iphoto to that step.
The measure times in the control block follow these edges and must move with them.} 640 -820 0 0 0.3 0.3 {}
N 40 -760 40 -730 {lab=vdd}
N 40 -670 40 -640 {lab=GND}
N 200 -760 200 -730 {lab=vpix}
N 200 -670 200 -640 {lab=GND}
N 360 -760 360 -730 {lab=vref}
N 360 -670 360 -640 {lab=GND}
N 520 -760 520 -730 {lab=sel}
N 520 -670 520 -640 {lab=GND}
N 40 -540 40 -510 {lab=rst}
N 40 -450 40 -420 {lab=GND}
N 40 -300 40 -270 {lab=rst_n}
N 40 -210 40 -180 {lab=GND}
N 40 -60 40 -30 {lab=xpix.pd}
N 40 30 40 60 {lab=GND}
N 520 -540 520 -510 {lab=vpix}
N 520 -450 520 -420 {lab=bias}
N 640 -380 660 -380 {lab=sel}
N 640 -340 660 -340 {lab=rst_n}
N 760 -460 760 -440 {lab=vpix}
N 760 -280 760 -260 {lab=GND}
N 860 -360 900 -360 {lab=in}
N 900 -360 1060 -360 {lab=in}
N 1060 -360 1130 -360 {lab=in}
N 1130 -360 1200 -360 {lab=in}
N 900 -360 900 -280 {lab=in}
N 780 -200 800 -200 {lab=bias}
N 900 -120 900 -100 {lab=GND}
N 1060 -360 1060 -330 {lab=in}
N 1060 -270 1060 -250 {lab=GND}
N 1160 -320 1200 -320 {lab=vref}
N 1160 -280 1200 -280 {lab=rst}
N 1300 -440 1300 -400 {lab=vdd}
N 1300 -240 1300 -220 {lab=GND}
N 1400 -360 1440 -360 {lab=out}
N 1440 -360 1520 -360 {lab=out}
N 1520 -360 1600 -360 {lab=out}
N 1400 -300 1440 -300 {lab=out}
N 1440 -300 1440 -360 {lab=out}
N 1520 -360 1520 -330 {lab=out}
N 1520 -270 1520 -250 {lab=GND}
C {devices/vsource.sym} 40 -700 0 0 {name=Vvdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 40 -760 3 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 40 -640 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 200 -700 0 0 {name=Vpix value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 200 -760 3 1 {name=l3 sig_type=std_logic lab=vpix}
C {devices/gnd.sym} 200 -640 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} 360 -700 0 0 {name=Vref value=1.35 savecurrent=false}
C {devices/lab_pin.sym} 360 -760 3 1 {name=l5 sig_type=std_logic lab=vref}
C {devices/gnd.sym} 360 -640 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 520 -700 0 0 {name=Vsel value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 520 -760 3 1 {name=l7 sig_type=std_logic lab=sel}
C {devices/gnd.sym} 520 -640 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} 40 -480 0 0 {name=Vrst value="pwl(0 \{vdd\} 2.5u \{vdd\} 2.51u 0)" savecurrent=false}
C {devices/lab_pin.sym} 40 -540 3 1 {name=l9 sig_type=std_logic lab=rst}
C {devices/gnd.sym} 40 -420 0 0 {name=l10 lab=GND}
C {devices/vsource.sym} 40 -240 0 0 {name=Vrst_n value="pwl(0 0 0.2u 0 0.21u \{vdd\} 3.5u \{vdd\} 3.51u 0)" savecurrent=false}
C {devices/lab_pin.sym} 40 -300 3 1 {name=l11 sig_type=std_logic lab=rst_n}
C {devices/gnd.sym} 40 -180 0 0 {name=l12 lab=GND}
C {devices/isource.sym} 40 0 0 0 {name=Iphoto value="pwl(0 0 0.3u 0 0.31u \{iphoto\} 1.3u \{iphoto\} 1.31u 0)"}
C {devices/lab_pin.sym} 40 -60 3 1 {name=l13 sig_type=std_logic lab=xpix.pd}
C {devices/gnd.sym} 40 60 0 0 {name=l14 lab=GND}
C {devices/isource.sym} 520 -480 0 0 {name=Ibias value=4u}
C {devices/lab_pin.sym} 520 -540 3 1 {name=l15 sig_type=std_logic lab=vpix}
C {devices/lab_pin.sym} 520 -420 3 0 {name=l16 sig_type=std_logic lab=bias}
C {pixel3t/pixel3t.sym} 760 -360 0 0 {name=xpix}
C {devices/lab_pin.sym} 640 -380 0 0 {name=l17 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 640 -340 0 0 {name=l18 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 760 -460 3 1 {name=l19 sig_type=std_logic lab=vpix}
C {devices/gnd.sym} 760 -260 0 0 {name=l20 lab=GND}
C {pixel3t/column_load.sym} 900 -200 0 0 {name=xload}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l21 sig_type=std_logic lab=bias}
C {devices/gnd.sym} 900 -100 0 0 {name=l22 lab=GND}
C {devices/capa.sym} 1060 -300 0 0 {name=Ccol
m=1
value=2p
footprint=1206
device="ceramic capacitor"}
C {devices/gnd.sym} 1060 -250 0 0 {name=l23 lab=GND}
C {devices/lab_wire.sym} 1130 -360 0 0 {name=l24 sig_type=std_logic lab=in}
C {colamp/colamp.sym} 1300 -320 0 0 {name=xdut}
C {devices/lab_pin.sym} 1160 -320 0 0 {name=l25 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1160 -280 0 0 {name=l26 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1300 -440 3 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 1300 -220 0 0 {name=l28 lab=GND}
C {devices/capa.sym} 1520 -300 0 0 {name=Cload
m=1
value=2p
footprint=1206
device="ceramic capacitor"}
C {devices/gnd.sym} 1520 -250 0 0 {name=l29 lab=GND}
C {devices/lab_pin.sym} 1600 -360 0 1 {name=l30 sig_type=std_logic lab=out}
C {devices/code_shown.sym} 640 -40 0 0 {name=control only_toplevel=false value="
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param iscale=1
.param iphoto=\{4.4n*iscale\}
.control
set num_threads=1
tran 1n 10u 0 1n

* scale the photocurrent for a 125 mV column step at this corner
* The follower compresses levels near the reset level, so the step is not proportional to
* the photocurrent, and under mismatch two proportional passes can stay 6% off.
* The second pass takes the secant through the first two runs instead.
meas tran trial1_in_start_v find v(in) at=3.49u
meas tran trial1_in_end_v find v(in) at=10u
let step = trial1_in_end_v - trial1_in_start_v
let scale = 0.125 / step
set first_step = $&step
set second_scale = $&scale
alterparam iscale = $&scale
reset
tran 1n 10u 0 1n
meas tran trial2_in_start_v find v(in) at=3.49u
meas tran trial2_in_end_v find v(in) at=10u
let step = trial2_in_end_v - trial2_in_start_v
let scale = $second_scale
if abs(step - $first_step) gt 1u
  let scale = $second_scale + (0.125 - step) * ($second_scale - 1) / (step - $first_step)
end
alterparam iscale = $&scale
reset
tran 1n 10u 0 1n

* levels around the pixel reset
meas tran in_start_v find v(in) at=3.49u
meas tran out_start_v find v(out) at=3.49u
meas tran in_end_v find v(in) at=10u
meas tran out_end_v find v(out) at=10u
let gain = (out_start_v - out_end_v) / (in_end_v - in_start_v)

* settling to 1 mV of the final value
let reset_edge = 3.5u
let outside = (time gt reset_edge) * (abs(v(out) - out_end_v) gt 1m)
let settle_us = (vecmax(outside * time) - reset_edge) * 1e6
print gain settle_us

* a run without its 125 mV step, or without a settling edge, is void
let column_step = in_end_v - in_start_v
if abs(column_step / 0.125 - 1) gt 0.02
  echo error: the column step is $&column_step V, not 125 mV
end
if vecmax(outside) eq 0
  echo error: the output never left 1 mV of its final value
end
.endc
"}
