v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rst inverter} -40 -260 0 0 0.3 0.3 {}
T {reset switch, PMOS at x = vref} 180 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -200 0 1 {name=p1 lab=x}
C {devices/iopin.sym} -300 -170 0 1 {name=p2 lab=fb}
C {devices/ipin.sym} -260 -140 0 0 {name=p3 lab=rst}
C {devices/iopin.sym} -300 -110 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -80 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -170 0 0 {name=MP
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -170 0 0 {name=l3 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l4 sig_type=std_logic lab=rstb}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l5 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l7 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 -120 0 0 {name=MS
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -150 0 1 {name=l9 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 270 -120 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -120 0 0 {name=l11 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 270 -90 0 1 {name=l12 sig_type=std_logic lab=x}
