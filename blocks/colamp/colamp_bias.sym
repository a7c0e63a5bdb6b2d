v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vbn dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=vcp dir=out}
B 5 77.5 37.5 82.5 42.5 {name=vcn dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vbn} 55 -46 0 1 0.2 0.2 {}
T {vcp} 55 -6 0 1 0.2 0.2 {}
T {vcn} 55 34 0 1 0.2 0.2 {}
T {vdd} 5 -58 0 0 0.2 0.2 {}
T {vss} 5 42 0 0 0.2 0.2 {}
T {bias} -50 -10 0 0 0.25 0.25 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
