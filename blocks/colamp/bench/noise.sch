v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input-referred noise of colamp in the amplify phase, 1 kHz to 10 MHz} -600 -660 0 0 0.4 0.4 {}
T {The 1 TH inductor gives the summing node its DC path
and is open at every frequency the sweep looks at.} 480 -260 0 0 0.25 0.25 {}
T {Vpix is the noise input. noise_sum.py refers every source
to the column line through v(out)/v(in) and integrates it.} -600 -400 0 0 0.25 0.25 {}
C {colamp/colamp.sym} 300 -120 0 0 {name=xdut}
C {devices/lab_pin.sym} 200 -160 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l2 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 200 -80 0 0 {name=l3 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 400 -160 0 1 {name=l4 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 300 -200 3 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 300 -40 0 0 {name=l7 lab=GND}
C {devices/capa.sym} 480 -130 0 0 {name=Cload
m=1
value=2p
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 -160 0 1 {name=l8 sig_type=std_logic lab=out}
C {devices/gnd.sym} 480 -100 0 0 {name=l9 lab=GND}
C {devices/ind.sym} 620 -130 0 0 {name=Lbig
m=1
value=1T
footprint=1206
device=inductor}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l10 sig_type=std_logic lab=xdut.x}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l11 sig_type=std_logic lab=out}
C {devices/vsource.sym} -560 -260 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -560 -290 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -560 -230 0 0 {name=l13 lab=GND}
C {devices/vsource.sym} -440 -260 0 0 {name=Vref value=1.35 savecurrent=false}
C {devices/lab_pin.sym} -440 -290 0 0 {name=l14 sig_type=std_logic lab=vref}
C {devices/gnd.sym} -440 -230 0 0 {name=l15 lab=GND}
C {devices/vsource.sym} -320 -260 0 0 {name=Vrst value=0 savecurrent=false}
C {devices/lab_pin.sym} -320 -290 0 0 {name=l16 sig_type=std_logic lab=rst}
C {devices/gnd.sym} -320 -230 0 0 {name=l17 lab=GND}
C {devices/vsource.sym} -560 -60 0 0 {name=Vpix value="dc \{vdd\} ac 1" savecurrent=false}
C {devices/lab_pin.sym} -560 -90 0 0 {name=l18 sig_type=std_logic lab=vpix}
C {devices/gnd.sym} -560 -30 0 0 {name=l19 lab=GND}
C {devices/vsource.sym} -440 -60 0 0 {name=Vsel value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -440 -90 0 0 {name=l20 sig_type=std_logic lab=sel}
C {devices/gnd.sym} -440 -30 0 0 {name=l21 lab=GND}
C {devices/vsource.sym} -320 -60 0 0 {name=Vrstn value=0 savecurrent=false}
C {devices/lab_pin.sym} -320 -90 0 0 {name=l22 sig_type=std_logic lab=rst_n}
C {devices/gnd.sym} -320 -30 0 0 {name=l23 lab=GND}
C {devices/isource.sym} -200 -60 0 0 {name=Ibias value=4u}
C {devices/lab_pin.sym} -200 -90 0 0 {name=l24 sig_type=std_logic lab=vpix}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l25 sig_type=std_logic lab=bias}
C {pixel3t/pixel3t.sym} 0 160 0 0 {name=xpix}
C {devices/lab_pin.sym} -100 140 0 0 {name=l26 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} -100 180 0 0 {name=l27 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 0 80 3 1 {name=l28 sig_type=std_logic lab=vpix}
C {devices/gnd.sym} 0 240 0 0 {name=l29 lab=GND}
C {devices/lab_pin.sym} 100 160 0 1 {name=l30 sig_type=std_logic lab=in}
C {pixel3t/column_load.sym} 260 320 0 0 {name=xload}
C {devices/lab_pin.sym} 260 240 3 1 {name=l31 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 160 320 0 0 {name=l32 sig_type=std_logic lab=bias}
C {devices/gnd.sym} 260 400 0 0 {name=l33 lab=GND}
C {devices/capa.sym} 400 230 0 0 {name=Ccol
m=1
value=2p
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 200 0 1 {name=l34 sig_type=std_logic lab=in}
C {devices/gnd.sym} 400 260 0 0 {name=l35 lab=GND}
C {devices/code_shown.sym} -600 -560 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value=".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8"}
C {devices/code_shown.sym} 1100 -700 0 0 {name=CONTROL only_toplevel=true
value="
.control
set num_threads=1
* the offset limit from limits.spice; a deck without it is void
let limit_mv = 0
let limit_mv = offset_limit_mv
if limit_mv le 0
  echo error: no offset_limit_mv from limits.spice
end

op
let offset_mv = 1e3*(v(out) - v(vref))
echo op_amp_mv = $&offset_mv
if abs(offset_mv) > limit_mv
  echo error: out - vref is $&offset_mv mV at the amplify operating point
end

* column line to output, the same grid as the noise run
ac dec 100 1k 10meg
let column_gain = mag(v(out)/v(in))
let column_frequency = real(frequency)
set transfer_run = $curplot

* one summary a point keeps every source's spectrum in noise1
noise v(out) vpix dec 100 1k 10meg 1
setplot noise1
let column_gain = \{$transfer_run\}.column_gain
let column_frequency = \{$transfer_run\}.column_frequency
set filetype=ascii
write noise_spectra.raw
.endc
"}
C {devices/code_shown.sym} -600 -480 0 0 {name=LIMITS only_toplevel=true
format="tcleval( @value )"
value=".include [xschem get current_dirname]/limits.spice"}
