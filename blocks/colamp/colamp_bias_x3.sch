v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {three colamp_bias columns, as tiled at the array pitch} -480 -420 0 0 0.4 0.4 {}
C {devices/opin.sym} -400 -340 0 0 {name=p1 lab=vbn1}
C {devices/opin.sym} -400 -310 0 0 {name=p2 lab=vcp1}
C {devices/opin.sym} -400 -280 0 0 {name=p3 lab=vcn1}
C {devices/opin.sym} -400 -250 0 0 {name=p4 lab=vbn2}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=vcp2}
C {devices/opin.sym} -400 -190 0 0 {name=p6 lab=vcn2}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=vbn3}
C {devices/opin.sym} -400 -130 0 0 {name=p8 lab=vcp3}
C {devices/opin.sym} -400 -100 0 0 {name=p9 lab=vcn3}
C {devices/iopin.sym} -480 -70 0 1 {name=p10 lab=vdd}
C {devices/iopin.sym} -480 -40 0 1 {name=p11 lab=vss}
C {colamp/colamp_bias.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} 80 -40 0 1 {name=l1 sig_type=std_logic lab=vbn1}
C {devices/lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=vcp1}
C {devices/lab_pin.sym} 80 40 0 1 {name=l3 sig_type=std_logic lab=vcn1}
C {devices/lab_pin.sym} 0 -80 1 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 80 3 0 {name=l5 sig_type=std_logic lab=vss}
C {colamp/colamp_bias.sym} 400 0 0 0 {name=x2}
C {devices/lab_pin.sym} 480 -40 0 1 {name=l6 sig_type=std_logic lab=vbn2}
C {devices/lab_pin.sym} 480 0 0 1 {name=l7 sig_type=std_logic lab=vcp2}
C {devices/lab_pin.sym} 480 40 0 1 {name=l8 sig_type=std_logic lab=vcn2}
C {devices/lab_pin.sym} 400 -80 1 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 80 3 0 {name=l10 sig_type=std_logic lab=vss}
C {colamp/colamp_bias.sym} 800 0 0 0 {name=x3}
C {devices/lab_pin.sym} 880 -40 0 1 {name=l11 sig_type=std_logic lab=vbn3}
C {devices/lab_pin.sym} 880 0 0 1 {name=l12 sig_type=std_logic lab=vcp3}
C {devices/lab_pin.sym} 880 40 0 1 {name=l13 sig_type=std_logic lab=vcn3}
C {devices/lab_pin.sym} 800 -80 1 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 80 3 0 {name=l15 sig_type=std_logic lab=vss}
