v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xload"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 -100 0 -80 0 {}
L 4 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=col dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=bias dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {col} 5 -58 0 0 0.2 0.2 {}
T {bias} -75 -6 0 0 0.2 0.2 {}
T {vss} 5 42 0 0 0.2 0.2 {}
T {column_load} -45 -32 0 0 0.2 0.2 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
