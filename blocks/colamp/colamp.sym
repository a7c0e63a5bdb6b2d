v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -40 100 -40 {}
L 4 80 20 100 20 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 50 -40 70 -40 {}
L 4 50 -20 70 -40 {}
L 4 50 -60 70 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=out dir=out}
B 5 97.5 17.5 102.5 22.5 {name=fb dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=vref dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=rst dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {in} -75 -46 0 0 0.2 0.2 {}
T {vref} -75 -6 0 0 0.2 0.2 {}
T {rst} -75 34 0 0 0.2 0.2 {}
T {out} 45 -46 0 1 0.2 0.2 {}
T {fb} 75 14 0 1 0.2 0.2 {}
T {vdd} 5 -58 0 0 0.2 0.2 {}
T {vss} 5 42 0 0 0.2 0.2 {}
T {colamp} -30 -10 0 0 0.25 0.25 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
