v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 80 -200 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -200 {}
L 4 -100 -160 -80 -160 {}
L 4 -100 -140 -80 -140 {}
L 4 100 -120 80 -120 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 100 0 80 0 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 100 120 80 120 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 -100 160 -80 160 {}
L 4 0 -220 0 -200 {}
L 4 0 200 0 220 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=inp1 dir=in}
B 5 -102.5 -142.5 -97.5 -137.5 {name=inn1 dir=in}
B 5 97.5 -122.5 102.5 -117.5 {name=out1 dir=out}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vbn1 dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vcp1 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vcn1 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp2 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn2 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out2 dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbn2 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vcp2 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vcn2 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=inp3 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=inn3 dir=in}
B 5 97.5 117.5 102.5 122.5 {name=out3 dir=out}
B 5 -102.5 117.5 -97.5 122.5 {name=vbn3 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=vcp3 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=vcn3 dir=in}
B 5 -2.5 -222.5 2.5 -217.5 {name=vdd dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
T {inp1} -75 -166 0 0 0.15 0.15 {}
T {inn1} -75 -146 0 0 0.15 0.15 {}
T {vbn1} -75 -126 0 0 0.15 0.15 {}
T {vcp1} -75 -106 0 0 0.15 0.15 {}
T {vcn1} -75 -86 0 0 0.15 0.15 {}
T {inp2} -75 -46 0 0 0.15 0.15 {}
T {inn2} -75 -26 0 0 0.15 0.15 {}
T {vbn2} -75 -6 0 0 0.15 0.15 {}
T {vcp2} -75 14 0 0 0.15 0.15 {}
T {vcn2} -75 34 0 0 0.15 0.15 {}
T {inp3} -75 74 0 0 0.15 0.15 {}
T {inn3} -75 94 0 0 0.15 0.15 {}
T {vbn3} -75 114 0 0 0.15 0.15 {}
T {vcp3} -75 134 0 0 0.15 0.15 {}
T {vcn3} -75 154 0 0 0.15 0.15 {}
T {out1} 75 -126 0 1 0.15 0.15 {}
T {out2} 75 -6 0 1 0.15 0.15 {}
T {out3} 75 114 0 1 0.15 0.15 {}
T {vdd} 5 -196 0 0 0.15 0.15 {}
T {vss} 5 184 0 0 0.15 0.15 {}
T {colamp_ota x3} -40 -10 0 0 0.2 0.2 {}
T {@name} 85 -215 0 0 0.2 0.2 {}
