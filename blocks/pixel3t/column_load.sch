v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 -180 140 -180 {lab=bias}
N 140 -180 140 -150 {lab=bias}
N 140 -180 230 -180 {lab=bias}
N 230 -180 230 -120 {lab=bias}
N 180 -120 230 -120 {lab=bias}
N 230 -120 280 -120 {lab=bias}
N 320 -240 320 -150 {lab=col}
N 320 -240 420 -240 {lab=col}
N 140 -90 140 -40 {lab=vss}
N 320 -90 320 -40 {lab=vss}
N 40 -40 320 -40 {lab=vss}
N 100 -120 140 -120 {lab=vss}
N 320 -120 360 -120 {lab=vss}
C {devices/iopin.sym} 40 -180 0 1 {name=p1 lab=bias}
C {devices/iopin.sym} 420 -240 0 0 {name=p2 lab=col}
C {devices/iopin.sym} 40 -40 0 1 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 -120 0 1 {name=Mdiode
L=2
W=2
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
C {devices/lab_pin.sym} 100 -120 0 0 {name=l1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -120 0 0 {name=Msink
L=2
W=2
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
C {devices/lab_pin.sym} 360 -120 0 1 {name=l2 sig_type=std_logic lab=vss}
