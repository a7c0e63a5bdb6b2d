* a capacitor between other nets with its value missing
.subckt caps in x fb vss
Cw0 x fb 3.1e-16
Cw1 in vss
.ends caps
