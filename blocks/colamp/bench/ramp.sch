v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vdd and rst rise together from 0 V over the time ramp, and vref and in are held from t = 0.
The reference current is read as the bias resistor's voltage over the chain's value, which the
replica segment gives at the corner and temperature in hand.} 900 -290 0 0 0.3 0.3 {}
N 40 -460 40 -430 {lab=vdd}
N 40 -370 40 -340 {lab=GND}
N 200 -460 200 -430 {lab=vref}
N 200 -370 200 -340 {lab=GND}
N 360 -460 360 -430 {lab=rst}
N 360 -370 360 -340 {lab=GND}
N 520 -460 520 -430 {lab=in}
N 520 -370 520 -340 {lab=GND}
N 660 -440 700 -440 {lab=in}
N 660 -400 700 -400 {lab=vref}
N 660 -360 700 -360 {lab=rst}
N 800 -520 800 -480 {lab=vdd}
N 800 -320 800 -300 {lab=GND}
N 900 -440 960 -440 {lab=out}
N 960 -440 1040 -440 {lab=out}
N 900 -380 960 -380 {lab=out}
N 960 -440 960 -380 {lab=out}
N 1200 -460 1200 -430 {lab=rep}
N 1200 -370 1200 -340 {lab=GND}
N 1360 -460 1360 -430 {lab=rep}
N 1360 -370 1360 -340 {lab=GND}
N 1320 -400 1340 -400 {lab=GND}
C {devices/vsource.sym} 40 -400 0 0 {name=Vvdd value="pwl(0 0 \{ramp\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 40 -460 3 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 40 -340 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 200 -400 0 0 {name=Vref value=1.35 savecurrent=false}
C {devices/lab_pin.sym} 200 -460 3 1 {name=l3 sig_type=std_logic lab=vref}
C {devices/gnd.sym} 200 -340 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} 360 -400 0 0 {name=Vrst value="pwl(0 0 \{ramp\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 360 -460 3 1 {name=l5 sig_type=std_logic lab=rst}
C {devices/gnd.sym} 360 -340 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 520 -400 0 0 {name=Vin value=0.85 savecurrent=false}
C {devices/lab_pin.sym} 520 -460 3 1 {name=l7 sig_type=std_logic lab=in}
C {devices/gnd.sym} 520 -340 0 0 {name=l8 lab=GND}
C {colamp/colamp.sym} 800 -400 0 0 {name=xdut}
C {devices/lab_pin.sym} 660 -440 0 0 {name=l9 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 660 -400 0 0 {name=l10 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 660 -360 0 0 {name=l11 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 800 -520 3 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 800 -300 0 0 {name=l13 lab=GND}
C {devices/lab_pin.sym} 1040 -440 0 1 {name=l14 sig_type=std_logic lab=out}
C {devices/vsource.sym} 1200 -400 0 0 {name=Vrep value=10m savecurrent=false}
C {devices/lab_pin.sym} 1200 -460 3 1 {name=l15 sig_type=std_logic lab=rep}
C {devices/gnd.sym} 1200 -340 0 0 {name=l16 lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 -400 0 0 {name=Rrep
L=18
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 -460 3 1 {name=l17 sig_type=std_logic lab=rep}
C {devices/gnd.sym} 1360 -340 0 0 {name=l18 lab=GND}
C {devices/gnd.sym} 1320 -400 1 0 {name=l19 lab=GND}
C {devices/code_shown.sym} 40 -260 0 0 {name=control only_toplevel=false value="
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param ramp=1u
* the control block reads the ramp through .csparam, so that the value sign-off sets reaches it
.csparam ramp=\{ramp\}
.control
set num_threads=1

* the ramp and a 20 us window after it, in steps of at most 1/4000 of the run
let stop = ramp + 20u
let step = stop / 4000
tran $&step $&stop 0 $&step

* reference current, from ten replica segments as in colamp_bias
let chain = 10 * v(rep) / -i(vrep)
let iref = v(xdut.xbias.rs) / chain
let last = length(time) - 1
let t_end = time[last]
let iref_end = iref[last]
let iref_end_ua = iref_end * 1e6

* time from the ramp's end until the reference rises through 0.1 uA for good.
* The last rise is taken, so that a pass during the ramp which falls back does not count.
if iref_end gt 1e-7
  meas tran t_cross when iref=1e-7 rise=last
  let cross_us = t_cross * 1e6
  let t_us = (t_cross - ramp) * 1e6
  if t_us lt 0
    let t_us = 0
  end
  print cross_us
end
if iref_end le 1e-7
  let t_us = 20
  echo ramp: the reference is below 0.1 uA 20 us after the ramp
end
print iref_end_ua t_us

* a run that stops early, or whose supply does not start from 0 V, is void
if t_end lt stop * 0.999
  echo error: the transient stops at $&t_end s
end
let vdd_start = v(vdd)[0]
if vdd_start gt 1m
  echo error: the supply starts at $&vdd_start V
end
.endc
"}
