* One-pole linear colamp for the step bench, with a column step that follows iscale
*
* The column rises by column * iscale at 3.5 us, and the pole node follows vref - 8 * (in - 1 V)
* with tau = 200 ns (a 0.8 mS VCCS into 10k and tau / 10k). The rescale makes the column step
* 125 mV, so out falls by exactly 1 V:
*   gain = 8
*   settle_us = 0.2 us * ln(1 V / 1 mV) = 1.3816 us
* late holds out that far above its final value until 9 us. At 1.1 mV it leaves the band until then:
*   settle_us = 9 - 3.5 = 5.500 us
* At 0.9 mV only 0.1 mV of the band is left for the main step:
*   settle_us = 0.2 us * ln(1 V / 0.1 mV) = 1.8421 us, gain = 8 * 1.0009 = 8.0072
* Outputs that never settle: tau = 3 us gives 6.4739 us, and ring = 5 mV (1 MHz from 3.5 us)
* gives 6.5 us - asin(0.2) / (2 pi * 1 MHz) = 6.4680 us.
* A mismatched pixel whose column compresses near the reset level: column = 139 mV and
* pedestal = 49 mV give a step of 0.139 * iscale - 0.049 V, close to a mismatched pixel at ss, -40 C.
* Two proportional passes give iscale = 1.3889, then 1.2052 and a step of 118.5 mV (5.2% off).
* A secant through two runs is exact on a straight line: iscale = 1.2518, step 125.0 mV.

.param iscale=1
.param column=100m
.param tau=200n
.param late=0
.param ring=0
.param pedestal=0

.subckt colamp in out fb vref rst vdd vss
vlevel level vss 1
gota pole vref in level {8 / 10k}
rota pole vref 10k
cota pole vref {tau / 10k}
vlate drop pole pwl(0 0 9u 0 9.000001u {-late})
vring out drop sin(0 {ring} 1meg 3.5u)
.ends

vvdd vdd 0 1.8
vref vref 0 1.35
vrst rst 0 pwl(0 1.8 2.5u 1.8 2.51u 0)
vin in 0 pwl(0 1 3.5u 1 3.500001u {1 + column * iscale - pedestal})
xdut in out out vref rst vdd 0 colamp
