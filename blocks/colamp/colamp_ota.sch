v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {recycling folded cascode, K = 3} -120 -560 0 0 0.4 0.4 {}
T {recycling mirrors (lvt)} -120 -480 0 0 0.25 0.25 {}
T {PMOS cascodes} 520 -280 0 0 0.25 0.25 {}
T {NMOS cascoded mirror} 520 -20 0 0 0.25 0.25 {}
T {input quad and tail} 720 260 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -360 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -220 -320 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -300 -280 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -300 -240 0 0 {name=p5 lab=vcp}
C {devices/ipin.sym} -300 -200 0 0 {name=p6 lab=vcn}
C {devices/iopin.sym} -300 -160 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 -120 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M4b
L=1
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l4 sig_type=std_logic lab=pl}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=M4a
L=1
W=24
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l7 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l8 sig_type=std_logic lab=fl}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M3a
L=1
W=24
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l11 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l12 sig_type=std_logic lab=fr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=M3b
L=1
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l15 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l16 sig_type=std_logic lab=pr}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=M5
L=0.5
W=4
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
C {devices/lab_pin.sym} 220 -280 0 1 {name=l17 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l19 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l20 sig_type=std_logic lab=ml}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=M6
L=0.5
W=4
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
C {devices/lab_pin.sym} 420 -280 0 1 {name=l21 sig_type=std_logic lab=fr}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l23 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l24 sig_type=std_logic lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M9
L=0.5
W=4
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
C {devices/lab_pin.sym} 220 -130 0 1 {name=l25 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l27 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l28 sig_type=std_logic lab=nl}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M10
L=0.5
W=4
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
C {devices/lab_pin.sym} 420 -130 0 1 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l31 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l32 sig_type=std_logic lab=nr}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=M7
L=1
W=4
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
C {devices/lab_pin.sym} 220 20 0 1 {name=l33 sig_type=std_logic lab=nl}
C {devices/lab_pin.sym} 220 50 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 50 0 0 {name=l35 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 220 80 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=M8
L=1
W=4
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
C {devices/lab_pin.sym} 420 20 0 1 {name=l37 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 420 50 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 50 0 0 {name=l39 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 420 80 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M2b
L=0.5
W=10
nf=2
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
C {devices/lab_pin.sym} 20 220 0 1 {name=l41 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} 20 250 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 250 0 0 {name=l43 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 280 0 1 {name=l44 sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=M1a
L=0.5
W=10
nf=2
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
C {devices/lab_pin.sym} 220 220 0 1 {name=l45 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 220 250 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 250 0 0 {name=l47 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 280 0 1 {name=l48 sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M2a
L=0.5
W=10
nf=2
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
C {devices/lab_pin.sym} 420 220 0 1 {name=l49 sig_type=std_logic lab=fr}
C {devices/lab_pin.sym} 420 250 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 250 0 0 {name=l51 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 280 0 1 {name=l52 sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M1b
L=0.5
W=10
nf=2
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
C {devices/lab_pin.sym} 620 220 0 1 {name=l53 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 620 250 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 250 0 0 {name=l55 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 620 280 0 1 {name=l56 sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M0
L=4
W=4
nf=1
mult=15
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 0 1 {name=l57 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 320 400 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 400 0 0 {name=l59 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 430 0 1 {name=l60 sig_type=std_logic lab=vss}
