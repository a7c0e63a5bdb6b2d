v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 -60 80 {}
L 4 -60 -80 80 0 {}
L 4 -60 80 80 0 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 80 0 100 0 {}
L 4 -20 -80 -20 -57 {}
L 4 0 -80 0 -46 {}
L 4 20 -80 20 -34 {}
L 4 40 -80 40 -23 {}
L 4 -20 57 -20 80 {}
L 4 20 34 20 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=inn dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 17.5 77.5 22.5 82.5 {name=vbn dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vcp dir=in}
B 5 37.5 -82.5 42.5 -77.5 {name=vcn dir=in}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=vss dir=inout}
T {+} -55 -52 0 0 0.3 0.3 {}
T {-} -55 28 0 0 0.3 0.3 {}
T {vdd} -35 -100 0 0 0.15 0.15 {}
T {vcp} -5 -100 0 0 0.15 0.15 {}
T {vcn} 35 -100 0 0 0.15 0.15 {}
T {vss} -35 85 0 0 0.15 0.15 {}
T {vbn} 15 85 0 0 0.15 0.15 {}
T {@name} 60 -60 0 0 0.2 0.2 {}
