v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {three colamp columns, as tiled at the array pitch} -480 -520 0 0 0.4 0.4 {}
C {devices/ipin.sym} -480 -460 0 0 {name=p1 lab=in1}
C {devices/opin.sym} -400 -430 0 0 {name=p2 lab=out1}
C {devices/ipin.sym} -480 -400 0 0 {name=p3 lab=fb1}
C {devices/ipin.sym} -480 -370 0 0 {name=p4 lab=vref1}
C {devices/ipin.sym} -480 -340 0 0 {name=p5 lab=rst1}
C {devices/ipin.sym} -480 -310 0 0 {name=p6 lab=in2}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=out2}
C {devices/ipin.sym} -480 -250 0 0 {name=p8 lab=fb2}
C {devices/ipin.sym} -480 -220 0 0 {name=p9 lab=vref2}
C {devices/ipin.sym} -480 -190 0 0 {name=p10 lab=rst2}
C {devices/ipin.sym} -480 -160 0 0 {name=p11 lab=in3}
C {devices/opin.sym} -400 -130 0 0 {name=p12 lab=out3}
C {devices/ipin.sym} -480 -100 0 0 {name=p13 lab=fb3}
C {devices/ipin.sym} -480 -70 0 0 {name=p14 lab=vref3}
C {devices/ipin.sym} -480 -40 0 0 {name=p15 lab=rst3}
C {devices/iopin.sym} -480 -10 0 1 {name=p16 lab=vdd}
C {devices/iopin.sym} -480 20 0 1 {name=p17 lab=vss}
C {colamp/colamp.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l1 sig_type=std_logic lab=in1}
C {devices/lab_pin.sym} -100 0 0 0 {name=l2 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} -100 40 0 0 {name=l3 sig_type=std_logic lab=rst1}
C {devices/lab_pin.sym} 100 -40 0 1 {name=l4 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 100 20 0 1 {name=l5 sig_type=std_logic lab=fb1}
C {devices/lab_pin.sym} 0 -80 1 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 80 3 0 {name=l7 sig_type=std_logic lab=vss}
C {colamp/colamp.sym} 400 0 0 0 {name=x2}
C {devices/lab_pin.sym} 300 -40 0 0 {name=l8 sig_type=std_logic lab=in2}
C {devices/lab_pin.sym} 300 0 0 0 {name=l9 sig_type=std_logic lab=vref2}
C {devices/lab_pin.sym} 300 40 0 0 {name=l10 sig_type=std_logic lab=rst2}
C {devices/lab_pin.sym} 500 -40 0 1 {name=l11 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 500 20 0 1 {name=l12 sig_type=std_logic lab=fb2}
C {devices/lab_pin.sym} 400 -80 1 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 80 3 0 {name=l14 sig_type=std_logic lab=vss}
C {colamp/colamp.sym} 800 0 0 0 {name=x3}
C {devices/lab_pin.sym} 700 -40 0 0 {name=l15 sig_type=std_logic lab=in3}
C {devices/lab_pin.sym} 700 0 0 0 {name=l16 sig_type=std_logic lab=vref3}
C {devices/lab_pin.sym} 700 40 0 0 {name=l17 sig_type=std_logic lab=rst3}
C {devices/lab_pin.sym} 900 -40 0 1 {name=l18 sig_type=std_logic lab=out3}
C {devices/lab_pin.sym} 900 20 0 1 {name=l19 sig_type=std_logic lab=fb3}
C {devices/lab_pin.sym} 800 -80 1 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 80 3 0 {name=l21 sig_type=std_logic lab=vss}
