v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xpix"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 80 0 100 0 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 97.5 -2.5 102.5 2.5 {name=col dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=sel dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=rst_n dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vpix dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {sel} -75 -26 0 0 0.2 0.2 {}
T {rst_n} -75 14 0 0 0.2 0.2 {}
T {col} 75 -6 0 1 0.2 0.2 {}
T {vpix} 5 -58 0 0 0.2 0.2 {}
T {vss} 5 42 0 0 0.2 0.2 {}
T {pixel3t} -35 -10 0 0 0.25 0.25 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
