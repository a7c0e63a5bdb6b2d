v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The 1 TH inductor gives the summing node a DC path for the amplify-phase .op.
It is a short at DC, so it changes nothing in the reset phase.} 900 -290 0 0 0.3 0.3 {}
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
N 960 -380 1120 -380 {lab=out}
N 960 -440 960 -380 {lab=out}
N 1120 -470 1120 -440 {lab=xdut.x}
C {devices/vsource.sym} 40 -400 0 0 {name=Vvdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 40 -460 3 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 40 -340 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 200 -400 0 0 {name=Vref value=1.35 savecurrent=false}
C {devices/lab_pin.sym} 200 -460 3 1 {name=l3 sig_type=std_logic lab=vref}
C {devices/gnd.sym} 200 -340 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} 360 -400 0 0 {name=Vrst value=\{vdd\} savecurrent=false}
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
C {devices/ind.sym} 1120 -410 0 0 {name=Lx
m=1
value=1T
footprint=1206
device=inductor}
C {devices/lab_pin.sym} 1120 -470 3 1 {name=l15 sig_type=std_logic lab=xdut.x}
C {devices/code_shown.sym} 40 -260 0 0 {name=control only_toplevel=false value="
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.control
set num_threads=1
* the offset limit from limits.spice; a deck without it is void
let limit_mv = 0
let limit_mv = offset_limit_mv
if limit_mv le 0
  echo error: no offset_limit_mv from limits.spice
end

* reset phase
op
let idd_reset = -i(vvdd)
let vds_right = v(xdut.xota.pr) - v(xdut.xota.s)
let vds_left = v(xdut.xota.pl) - v(xdut.xota.s)
let vds_min_v = (vds_right + vds_left - abs(vds_right - vds_left)) / 2
let su_reset = v(xdut.xbias.su)

* amplify phase
alter vrst dc=0
op
let idd_amplify = -i(vvdd)
let offset_mv = (v(out) - v(vref)) * 1e3
let su_amplify = v(xdut.xbias.su)

* figures
let idd_reset = op1.idd_reset
let idd_ua = (idd_reset + idd_amplify + abs(idd_reset - idd_amplify)) / 2 * 1e6
let vds_min_v = op1.vds_min_v
let su_reset = op1.su_reset
let su_v = (su_reset + su_amplify + abs(su_reset - su_amplify)) / 2
print idd_ua offset_mv vds_min_v su_v
if abs(offset_mv) gt limit_mv
  echo error: amplify-phase output is $&offset_mv mV from vref
end
.endc
"}
C {devices/code_shown.sym} 900 -200 0 0 {name=LIMITS only_toplevel=true
format="tcleval( @value )"
value=".include [xschem get current_dirname]/limits.spice"}
