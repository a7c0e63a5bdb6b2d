* x to fb: 0.599 + 0.4 = 0.999 fF
.subckt caps in x fb vss
X0 x fb sky130_fd_pr__cap_mim_m3_1 l=7 w=7
Cw0 x fb 5.99e-16
Cw1 fb x 4e-16
Cw2 x in 1e-15
.ends caps
