* a capacitor between other nets whose value is no number
.subckt caps in x fb vss
Cw0 x fb 3.1e-16
Cw1 in vss 2.0e-1x5
.ends caps
