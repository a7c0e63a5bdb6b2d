v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {three colamp_caps columns, as tiled at the array pitch} -480 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -480 -340 0 1 {name=p1 lab=in1}
C {devices/iopin.sym} -480 -310 0 1 {name=p2 lab=x1}
C {devices/iopin.sym} -480 -280 0 1 {name=p3 lab=fb1}
C {devices/iopin.sym} -480 -250 0 1 {name=p4 lab=in2}
C {devices/iopin.sym} -480 -220 0 1 {name=p5 lab=x2}
C {devices/iopin.sym} -480 -190 0 1 {name=p6 lab=fb2}
C {devices/iopin.sym} -480 -160 0 1 {name=p7 lab=in3}
C {devices/iopin.sym} -480 -130 0 1 {name=p8 lab=x3}
C {devices/iopin.sym} -480 -100 0 1 {name=p9 lab=fb3}
C {devices/iopin.sym} -480 -70 0 1 {name=p10 lab=vss}
C {colamp/colamp_caps.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l1 sig_type=std_logic lab=in1}
C {devices/lab_pin.sym} 80 -20 0 1 {name=l2 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 80 20 0 1 {name=l3 sig_type=std_logic lab=fb1}
C {devices/lab_pin.sym} 0 60 3 0 {name=l4 sig_type=std_logic lab=vss}
C {colamp/colamp_caps.sym} 400 0 0 0 {name=x2}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l5 sig_type=std_logic lab=in2}
C {devices/lab_pin.sym} 480 -20 0 1 {name=l6 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 480 20 0 1 {name=l7 sig_type=std_logic lab=fb2}
C {devices/lab_pin.sym} 400 60 3 0 {name=l8 sig_type=std_logic lab=vss}
C {colamp/colamp_caps.sym} 800 0 0 0 {name=x3}
C {devices/lab_pin.sym} 720 -20 0 0 {name=l9 sig_type=std_logic lab=in3}
C {devices/lab_pin.sym} 880 -20 0 1 {name=l10 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 880 20 0 1 {name=l11 sig_type=std_logic lab=fb3}
C {devices/lab_pin.sym} 800 60 3 0 {name=l12 sig_type=std_logic lab=vss}
