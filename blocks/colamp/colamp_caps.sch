v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit 7 x 7 um, top plate on x} -40 -220 0 0 0.3 0.3 {}
T {Cin, 8 units} -60 -150 0 0 0.25 0.25 {}
T {Cf, 1 unit} 140 -150 0 0 0.25 0.25 {}
T {dummies, stack ends} 340 -150 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -200 0 1 {name=p1 lab=in}
C {devices/iopin.sym} -300 -170 0 1 {name=p2 lab=x}
C {devices/iopin.sym} -300 -140 0 1 {name=p3 lab=fb}
C {devices/iopin.sym} -300 -110 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -80 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -110 0 1 {name=l1 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l2 sig_type=std_logic lab=in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -80 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -110 0 1 {name=l3 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 200 -50 0 1 {name=l4 sig_type=std_logic lab=fb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -80 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 400 -110 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -50 0 1 {name=l6 sig_type=std_logic lab=vss}
