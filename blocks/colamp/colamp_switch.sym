v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -40 0 -15 0 {}
L 4 -15 0 15 -15 {}
L 4 15 0 40 0 {}
L 4 -40 40 -40 60 {}
L 4 0 -60 0 -40 {}
L 4 20 40 20 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=x dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=fb dir=inout}
B 5 -42.5 57.5 -37.5 62.5 {name=rst dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=vss dir=inout}
T {x} -55 -20 0 0 0.2 0.2 {}
T {fb} 55 -20 0 1 0.2 0.2 {}
T {rst} -55 22 0 0 0.2 0.2 {}
T {vdd} 5 -38 0 0 0.2 0.2 {}
T {vss} 25 22 0 0 0.2 0.2 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
