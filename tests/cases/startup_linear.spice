* Linear stand-in for colamp's bias reference, for the startup bench
*
* Inside xbias the current ilive * (1 - v(pg) / 1.8 V) + leak flows into ten res_high_po_0p35
* segments of 18 um, as in colamp_bias, so the bench reads it back through its replica.
* The bench's .ic holds pg at 1.8 V until release, then pg falls to ground with tau = 500 ns:
*   iref(t) = leak + ilive * (1 - exp(-t / tau))
* ilive = 0.4 uA passes 0.1 uA at tau * ln(0.4 / 0.3) = 143.84 ns:
*   t_us = 0.14384
* ilive = 0.101 uA passes it at tau * ln(101) = 2.3075 us, and 0.099 uA never does:
*   t_us = 20, the whole window
* The chain's own capacitance delays v(rs) by about 0.5 ns, well inside 1% here.
* leak sets the current at release, and a run above 1 nA is void.
* With pg renamed, the .ic holds nothing, iref starts at ilive and the run is void.

.param ilive=0.4u
.param leak=0

.subckt colamp in out fb vref rst vdd vss
rvbn vbn vss 1meg
xbias vss reference
.ends

.subckt reference vss
rpg pg vss 500k
cpg pg vss 1p
bref vss rs i = {ilive} * (1 - v(pg) / 1.8) + {leak}
xr1 r1 rs vss sky130_fd_pr__res_high_po_0p35 L=18 mult=1 m=1
xr2 r2 r1 vss sky130_fd_pr__res_high_po_0p35 L=18 mult=1 m=1
xr3 r3 r2 vss sky130_fd_pr__res_high_po_0p35 L=18 mult=1 m=1
xr4 r4 r3 vss sky130_fd_pr__res_high_po_0p35 L=18 mult=1 m=1
xr5 r5 r4 vss sky130_fd_pr__res_high_po_0p35 L=18 mult=1 m=1
xr6 r6 r5 vss sky130_fd_pr__res_high_po_0p35 L=18 mult=1 m=1
xr7 r7 r6 vss sky130_fd_pr__res_high_po_0p35 L=18 mult=1 m=1
xr8 r8 r7 vss sky130_fd_pr__res_high_po_0p35 L=18 mult=1 m=1
xr9 r9 r8 vss sky130_fd_pr__res_high_po_0p35 L=18 mult=1 m=1
xr10 vss r9 vss sky130_fd_pr__res_high_po_0p35 L=18 mult=1 m=1
.ends
