v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier, 8:1} -40 -420 0 0 0.3 0.3 {}
T {start-up} 380 -420 0 0 0.3 0.3 {}
T {cascode gate biases} 780 -420 0 0 0.3 0.3 {}
T {res_high_po, ten segments in series} -320 80 0 0 0.25 0.25 {}
C {devices/opin.sym} -300 -380 0 0 {name=p1 lab=vbn}
C {devices/opin.sym} -300 -350 0 0 {name=p2 lab=vcp}
C {devices/opin.sym} -300 -320 0 0 {name=p3 lab=vcn}
C {devices/iopin.sym} -300 -290 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -260 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MB3
L=16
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
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l4 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MB4
L=16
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
C {devices/lab_pin.sym} 220 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l7 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l8 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MB2
L=4
W=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l9 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l12 sig_type=std_logic lab=rs}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=MB1
L=4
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
C {devices/lab_pin.sym} 220 -180 0 1 {name=l13 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 0 0 0 {name=R1
L=18
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -300 -30 0 1 {name=l17 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} -320 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -300 30 0 1 {name=l19 sig_type=std_logic lab=r1}
C {sky130_fd_pr/res_high_po_0p35.sym} -240 0 0 0 {name=R2
L=18
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -240 -30 0 1 {name=l20 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} -260 0 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -240 30 0 1 {name=l22 sig_type=std_logic lab=r2}
C {sky130_fd_pr/res_high_po_0p35.sym} -180 0 0 0 {name=R3
L=18
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l23 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} -200 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 30 0 1 {name=l25 sig_type=std_logic lab=r3}
C {sky130_fd_pr/res_high_po_0p35.sym} -120 0 0 0 {name=R4
L=18
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -120 -30 0 1 {name=l26 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} -140 0 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -120 30 0 1 {name=l28 sig_type=std_logic lab=r4}
C {sky130_fd_pr/res_high_po_0p35.sym} -60 0 0 0 {name=R5
L=18
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -60 -30 0 1 {name=l29 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} -80 0 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 30 0 1 {name=l31 sig_type=std_logic lab=r5}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R6
L=18
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l32 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} -20 0 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 30 0 1 {name=l34 sig_type=std_logic lab=r6}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 0 0 0 {name=R7
L=18
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l35 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 40 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 30 0 1 {name=l37 sig_type=std_logic lab=r7}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 0 0 0 {name=R8
L=18
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l38 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 100 0 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 30 0 1 {name=l40 sig_type=std_logic lab=r8}
C {sky130_fd_pr/res_high_po_0p35.sym} 180 0 0 0 {name=R9
L=18
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l41 sig_type=std_logic lab=r8}
C {devices/lab_pin.sym} 160 0 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 30 0 1 {name=l43 sig_type=std_logic lab=r9}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 0 0 0 {name=R10
L=18
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 -30 0 1 {name=l44 sig_type=std_logic lab=r9}
C {devices/lab_pin.sym} 220 0 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 30 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MS1
L=20
W=0.42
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
C {devices/lab_pin.sym} 420 -330 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l49 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l50 sig_type=std_logic lab=su}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=MS3
L=2
W=4
nf=4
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
C {devices/lab_pin.sym} 420 -180 0 1 {name=l51 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l53 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=MS2
L=1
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
C {devices/lab_pin.sym} 620 -180 0 1 {name=l55 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l57 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MC1
L=8
W=2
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
C {devices/lab_pin.sym} 820 -330 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l61 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l62 sig_type=std_logic lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=MC2
L=2
W=1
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
C {devices/lab_pin.sym} 820 -180 0 1 {name=l63 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l65 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l66 sig_type=std_logic lab=nc}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MC3
L=8
W=1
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l67 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 820 0 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l69 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 820 30 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MC6
L=8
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
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l73 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l74 sig_type=std_logic lab=pc}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=MC5
L=2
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
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l75 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l77 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l78 sig_type=std_logic lab=vcp}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MC4
L=4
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
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l79 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l81 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l82 sig_type=std_logic lab=vss}
