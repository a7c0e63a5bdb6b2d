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
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 40 0 60 {}
L 4 -20 -30 -20 -10 {}
L 4 -10 -30 -10 -10 {}
L 4 -60 -20 -20 -20 {}
L 4 -10 -20 60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=x dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=fb dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {in} -55 -15 0 0 0.2 0.2 {}
T {x} 55 -15 0 1 0.2 0.2 {}
T {fb} 55 10 0 1 0.2 0.2 {}
T {vss} 5 22 0 0 0.2 0.2 {}
T {8 Cu : Cu} -40 5 0 0 0.18 0.18 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
