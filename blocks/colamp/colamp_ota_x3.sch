v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {three colamp_ota columns, as tiled at the array pitch} -480 -420 0 0 0.4 0.4 {}
C {devices/ipin.sym} -480 -340 0 0 {name=p1 lab=inp1}
C {devices/ipin.sym} -480 -310 0 0 {name=p2 lab=inn1}
C {devices/opin.sym} -400 -280 0 0 {name=p3 lab=out1}
C {devices/ipin.sym} -480 -250 0 0 {name=p4 lab=vbn1}
C {devices/ipin.sym} -480 -220 0 0 {name=p5 lab=vcp1}
C {devices/ipin.sym} -480 -190 0 0 {name=p6 lab=vcn1}
C {devices/ipin.sym} -480 -160 0 0 {name=p7 lab=inp2}
C {devices/ipin.sym} -480 -130 0 0 {name=p8 lab=inn2}
C {devices/opin.sym} -400 -100 0 0 {name=p9 lab=out2}
C {devices/ipin.sym} -480 -70 0 0 {name=p10 lab=vbn2}
C {devices/ipin.sym} -480 -40 0 0 {name=p11 lab=vcp2}
C {devices/ipin.sym} -480 -10 0 0 {name=p12 lab=vcn2}
C {devices/ipin.sym} -480 20 0 0 {name=p13 lab=inp3}
C {devices/ipin.sym} -480 50 0 0 {name=p14 lab=inn3}
C {devices/opin.sym} -400 80 0 0 {name=p15 lab=out3}
C {devices/ipin.sym} -480 110 0 0 {name=p16 lab=vbn3}
C {devices/ipin.sym} -480 140 0 0 {name=p17 lab=vcp3}
C {devices/ipin.sym} -480 170 0 0 {name=p18 lab=vcn3}
C {devices/iopin.sym} -480 200 0 1 {name=p19 lab=vdd}
C {devices/iopin.sym} -480 230 0 1 {name=p20 lab=vss}
C {colamp/colamp_ota.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l1 sig_type=std_logic lab=inp1}
C {devices/lab_pin.sym} -80 40 0 0 {name=l2 sig_type=std_logic lab=inn1}
C {devices/lab_pin.sym} 100 0 0 1 {name=l3 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 20 80 3 0 {name=l4 sig_type=std_logic lab=vbn1}
C {devices/lab_pin.sym} 0 -80 1 0 {name=l5 sig_type=std_logic lab=vcp1}
C {devices/lab_pin.sym} 40 -80 1 0 {name=l6 sig_type=std_logic lab=vcn1}
C {devices/lab_pin.sym} -20 -80 1 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 80 3 0 {name=l8 sig_type=std_logic lab=vss}
C {colamp/colamp_ota.sym} 400 0 0 0 {name=x2}
C {devices/lab_pin.sym} 320 -40 0 0 {name=l9 sig_type=std_logic lab=inp2}
C {devices/lab_pin.sym} 320 40 0 0 {name=l10 sig_type=std_logic lab=inn2}
C {devices/lab_pin.sym} 500 0 0 1 {name=l11 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 420 80 3 0 {name=l12 sig_type=std_logic lab=vbn2}
C {devices/lab_pin.sym} 400 -80 1 0 {name=l13 sig_type=std_logic lab=vcp2}
C {devices/lab_pin.sym} 440 -80 1 0 {name=l14 sig_type=std_logic lab=vcn2}
C {devices/lab_pin.sym} 380 -80 1 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 80 3 0 {name=l16 sig_type=std_logic lab=vss}
C {colamp/colamp_ota.sym} 800 0 0 0 {name=x3}
C {devices/lab_pin.sym} 720 -40 0 0 {name=l17 sig_type=std_logic lab=inp3}
C {devices/lab_pin.sym} 720 40 0 0 {name=l18 sig_type=std_logic lab=inn3}
C {devices/lab_pin.sym} 900 0 0 1 {name=l19 sig_type=std_logic lab=out3}
C {devices/lab_pin.sym} 820 80 3 0 {name=l20 sig_type=std_logic lab=vbn3}
C {devices/lab_pin.sym} 800 -80 1 0 {name=l21 sig_type=std_logic lab=vcp3}
C {devices/lab_pin.sym} 840 -80 1 0 {name=l22 sig_type=std_logic lab=vcn3}
C {devices/lab_pin.sym} 780 -80 1 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 80 3 0 {name=l24 sig_type=std_logic lab=vss}
