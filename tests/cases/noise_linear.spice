* Linear colamp with one noise resistor as the OTA's input noise, and a resistor for the pixel
*
* Only rn and rpix are noisy. Referred to the column line, rn appears multiplied by the
* capacitive divider (Cin + Cf + Cp)/Cin = (800f + 100f + 100f)/800f = 1.25, flat over the band:
*   sqrt(4kT * rn * (10 MHz - 1 kHz)) = sqrt(1.6576e-20 * 18.12k * 9.999e6) = 54.80 uV
*   in_uv = 1.25 * 54.80 uV = 68.50 uV
* The pixel's share is rpix alone: sqrt(4kT * 1k * 9.999e6) = 12.87 uV.
* The loop crosses over near 1 MHz, so the output noise divided by the gain of 8 is far lower.

.param vos=0

.subckt colamp in out fb vref rst vdd vss
cin in x 800f
cf x fb 100f
cp x vss 100f
rn x xn 18.12k
vos xn xc {vos}
gota vss out vref xc 126u
ro out vref 10meg noisy=0
.ends

vdd vdd 0 1.8
vref vref 0 1.35
vrst rst 0 0
vpix pixel 0 dc 1 ac 1
epix source 0 pixel 0 0.8
rpix source in 1k
ccol in 0 2p
xdut in out out vref rst vdd 0 colamp
cload out 0 2p
lbig xdut.x out 1T
