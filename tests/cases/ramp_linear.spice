* Linear stand-in for colamp's bias reference, for the ramp bench
*
* Inside xbias a drive rises from 0 to 1 V while vdd climbs the last onset / ramp of its ramp,
* which is the onset = 1 us before the ramp's end at either ramp (onset must not exceed the ramp),
* and a lag with tau = 2 us follows it. The current ilive * v(lag) flows into ten res_high_po_0p35
* segments of 18 um, as in colamp_bias, so the bench reads it back through its replica.
* After the ramp's end
*   iref(ramp + s) = ilive * (1 - k * exp(-s / tau)), k = (tau / onset) * (1 - exp(-onset / tau)) = 0.78694
* so the reference passes 0.1 uA at s = tau * ln(k / (1 - 0.1 uA / ilive)) after the ramp's end:
*   ilive = 0.12 uA:    t_us = 3.1043, iref_end_ua = 0.119996 at s = 20 us
*   ilive = 0.101 uA:   t_us = 8.7510
*   ilive = 0.099 uA never passes, so t_us = 20, the whole window
*   ilive = 0.43012 uA: t_us = 0.05
* Within the onset
*   iref(ramp - onset + u) = ilive * (u - tau * (1 - exp(-u / tau))) / onset
* so ilive = 0.51608 uA passes 50 ns before the ramp's end, and t_us = 0.
* kick adds a pulse of current from 0.4 to 0.6 of the ramp, which passes 0.1 uA and falls back
* while the lag is still low. The bench must then take the later rise, or the window.
* The chain's own capacitance delays v(rs) by about 0.5 ns.

.param ilive=0.12u
.param tau=2u
.param onset=1u
.param kick=0

.subckt colamp in out fb vref rst vdd vss
xbias vdd vss reference
.ends

.subckt reference vdd vss
bdrive drive vss v = max(0, min(1, 1 - (1 - v(vdd) / {vdd}) * {ramp} / {onset}))
rlag drive lag {tau / 1p}
clag lag vss 1p
bref vss rs i = {ilive} * v(lag)
ikick vss rs pwl(0 0 {0.4 * ramp} 0 {0.5 * ramp} {kick} {0.6 * ramp} 0)
xr1 r1 rs vss sky130_fd_pr__res_high_po_0p35 L=18
xr2 r2 r1 vss sky130_fd_pr__res_high_po_0p35 L=18
xr3 r3 r2 vss sky130_fd_pr__res_high_po_0p35 L=18
xr4 r4 r3 vss sky130_fd_pr__res_high_po_0p35 L=18
xr5 r5 r4 vss sky130_fd_pr__res_high_po_0p35 L=18
xr6 r6 r5 vss sky130_fd_pr__res_high_po_0p35 L=18
xr7 r7 r6 vss sky130_fd_pr__res_high_po_0p35 L=18
xr8 r8 r7 vss sky130_fd_pr__res_high_po_0p35 L=18
xr9 r9 r8 vss sky130_fd_pr__res_high_po_0p35 L=18
xr10 vss r9 vss sky130_fd_pr__res_high_po_0p35 L=18
.ends
