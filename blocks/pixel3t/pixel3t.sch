v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {A PMOS reset pulls the photodiode hard to vpix, with no lag.
Keep rst_n low while the reset level is read, because dark current
moves the photodiode node as soon as it floats.} 40 40 0 0 0.3 0.3 {}
N 40 -400 380 -400 {lab=vpix}
N 220 -400 220 -350 {lab=vpix}
N 380 -400 380 -270 {lab=vpix}
N 220 -320 260 -320 {lab=vpix}
N 40 -320 180 -320 {lab=rst_n}
N 220 -290 220 -240 {lab=pd}
N 220 -240 220 -210 {lab=pd}
N 220 -240 300 -240 {lab=pd}
N 300 -240 340 -240 {lab=pd}
N 380 -240 420 -240 {lab=vss}
N 380 -210 380 -170 {lab=sf}
N 380 -170 380 -130 {lab=sf}
N 380 -100 420 -100 {lab=vss}
N 40 -100 340 -100 {lab=sel}
N 380 -70 380 -40 {lab=col}
N 380 -40 520 -40 {lab=col}
C {devices/iopin.sym} 40 -400 0 1 {name=p1 lab=vpix}
C {devices/ipin.sym} 40 -320 0 0 {name=p2 lab=rst_n}
C {devices/ipin.sym} 40 -100 0 0 {name=p3 lab=sel}
C {devices/iopin.sym} 520 -40 0 0 {name=p4 lab=col}
C {devices/iopin.sym} 40 -20 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -320 0 0 {name=Mreset
L=0.5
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
C {devices/lab_pin.sym} 260 -320 0 1 {name=l1 sig_type=std_logic lab=vpix}
C {sky130_fd_pr/photodiode.sym} 220 -180 0 0 {name=Dpd
model=photodiode
area=64
perim=32
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -150 3 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 -240 0 0 {name=Mfollow
L=0.5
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
C {devices/lab_wire.sym} 300 -240 0 0 {name=l5 sig_type=std_logic lab=pd}
C {devices/lab_wire.sym} 380 -170 0 0 {name=l6 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 -100 0 0 {name=Mselect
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l4 sig_type=std_logic lab=vss}
