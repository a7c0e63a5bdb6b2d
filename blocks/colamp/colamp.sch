v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {summing node x} 120 -250 0 0 0.3 0.3 {}
N 100 -200 140 -200 {lab=x}
N 140 -200 140 -120 {lab=x}
N 140 -120 220 -120 {lab=x}
N 140 -120 140 -20 {lab=x}
N 140 -20 180 -20 {lab=x}
C {devices/ipin.sym} -420 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -340 -270 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -420 -240 0 0 {name=p3 lab=fb}
C {devices/ipin.sym} -420 -210 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -420 -180 0 0 {name=p5 lab=rst}
C {devices/iopin.sym} -420 -150 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -420 -120 0 1 {name=p7 lab=vss}
C {colamp/colamp_caps.sym} 20 -180 0 0 {name=xcaps}
C {devices/lab_pin.sym} -60 -200 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 100 -160 0 1 {name=l2 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 -200 0 1 {name=l4 sig_type=std_logic lab=x}
C {colamp/colamp_ota.sym} 300 -160 0 0 {name=xota}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l5 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 400 -160 0 1 {name=l7 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l8 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 300 -240 0 1 {name=l9 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 340 -240 0 1 {name=l10 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l12 sig_type=std_logic lab=vss}
C {colamp/colamp_switch.sym} 260 -20 0 0 {name=xsw}
C {devices/lab_pin.sym} 340 -20 0 1 {name=l15 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 220 40 0 0 {name=l16 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 260 -80 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 40 0 1 {name=l18 sig_type=std_logic lab=vss}
C {colamp/colamp_bias.sym} 560 -160 0 0 {name=xbias}
C {devices/lab_pin.sym} 640 -200 0 1 {name=l19 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 640 -160 0 1 {name=l20 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 640 -120 0 1 {name=l21 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 560 -240 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 -80 0 1 {name=l23 sig_type=std_logic lab=vss}
