* x to fb: 0.31 + 0.2 + 0.15 = 0.66 fF, written in both orders and three notations
.subckt caps in x fb vss
X0 x fb sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X1 x in sky130_fd_pr__cap_mim_m3_1 l=7 w=7
Cw0 x fb 3.1e-16
Cw1 fb x 0.2f
Cw2 x fb 150e-18
Cw3 x in 4e-15
Cw4 fb vss 2e-15
Cw5 vss x 1e-16
Rsubstrate vss 0 1m
.ends caps
