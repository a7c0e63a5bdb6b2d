* Two-pole linear loop with a hand-calculated phase margin, in place of colamp
*
* Loop gain T(s) = beta*A1*A2 / ((1 + s/w1)(1 + s/w2)), broken by the bench's probe at out
*   A1 = gm1*R1 = 1m * 1meg = 1000, f1 = 1/(2 pi R1 C1) = 1.000 kHz
*   the second stage sees R2 || (Rf + Rg) = 50k, so A2 = gm2 * 50k = 5
*   f2 = 1/(2 pi * 50k * (C2 + Cload)) = 636.6 kHz
*   beta = Rg/(Rf + Rg) = 0.1, so T(0) = 500
* |T| = 1 at 418.0 kHz, where PM = 180 - atan(418.0/1.0) - atan(418.0/636.6) = 56.85 deg
* The loading of out by Rf + Rg is what the current injection must account for.

.param vos=0

.subckt colamp in out fb vref rst vdd vss
vos x xc {vos}
g1 vref n1 vref xc 1m
r1 n1 vref 1meg
c1 n1 vref 159.155p
g2 vref out n1 vref 0.1m
r2 out vref 100k
c2 out vref 3p
rf fb x 90k
rg x vref 10k
rin in vss 1meg
.ends

vdd vdd 0 1.8
vref vref 0 1.35
vrst rst 0 dc 0
vin in 0 0.8
xdut in out fb vref rst vdd 0 colamp
cload out 0 2p
vprobe fb out dc 0 ac 1
iprobe 0 out dc 0 ac 0
lbig xdut.x fb 1T
