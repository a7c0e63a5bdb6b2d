# intoc's sizing of the column amplifier

`intoc size colamp` sizes the input quad and the tail of colamp around its drawn bias. The reference and its resistor stay as drawn, so the tail is a count of reference units, and the tool chooses that count and the width of the four input devices at the drawn length of 0.5 um. The recycling ratio (3) and the capacitor unit (7 x 7 um, Cf one unit and Cin eight) are taken from the drawn netlist and reported with the suggestion.

The tool first runs intoc on the drawn netlist in the amplify phase (the `predict` bench) at tt, ss and ff and at −40, 27 and 85 C. Each operating point gives the reference unit's current, the Cf unit's value, the recycling mirror's real ratio (2.70 for K = 3 at tt), the load mirror's and the OTA's current per µA of tail, the bias cells' own current and the input devices' VDS. For every tail count from 4 to 40 and every input width from 2 to 40 um, the nfet table at that corner and temperature gives gm/ID and C_gg at the input devices' current density and the drain noise of the input devices and the load mirror. From those the model forms

| Quantity | Model |
|---|---|
| Gm | gm·(1 + K·m), m the mirror's real ratio over K |
| β | Cf/(Cin + Cf + 2·C_gg·W) |
| CL,eff | 2 pF + Cf·(1 − β) + 0.1 pF of wiring and drains |
| settling | slewing at K·m·It/2 down to an error of I_slew/(β·Gm), then ln of that error over 1 mV times CL,eff/(β·Gm), plus 0.1 us for the pixel |
| noise | the input quad (the recycled pair weighed by (K·m)²) and the load mirror, over Gm² and referred to the column line by (Cin + Cf + Cp)/Cin, 1 kHz to 10 MHz |
| supply | the bias cells' current plus the OTA's current per µA of tail times It |

It takes the least supply current whose settling, with the tail 3σ low (σ = 3.9% from the design note's Monte Carlo at ss, −40 C), stays 15% inside 2 us at every point, and whose noise and supply meet 250 uV and 20 uA. The supply depends on the tail only, so among equal tails the width that settles fastest is taken. The sized netlist is then analysed by intoc at all nine points.

## The suggestion

From `build/venv/bin/intoc size colamp` (ngspice-45, the tables of `make gmid`):

| Item | Suggested | Drawn |
|---|---|---|
| input devices | nfet_01v8 15/0.5 um, 3 fingers | 10/0.5 um, 2 fingers |
| tail | 16 reference units, 6.32 uA at tt | 15 units, 5.92 uA at tt |
| recycling ratio | 3 | 3 |
| capacitor unit | 7 x 7 um, 102.2 fF at tt | the same |

| Point | gm/ID, table | gm/ID, ngspice | settle, model | tail 3σ low | settle, intoc | noise, model | supply | bandwidth | dominant node |
|---|---|---|---|---|---|---|---|---|---|
| ss, −40 C | 28.1 | 28.7 | 1.460 us | 1.629 us | 1.566 us | 125.7 uV | 8.89 uA | 777.1 kHz | out |
| tt, 27 C | 23.0 | 24.1 | 1.218 us | 1.359 us | 1.315 us | 142.0 uV | 13.10 uA | 916.5 kHz | out |
| ff, 85 C | 19.5 | 20.8 | 1.047 us | 1.167 us | 1.140 us | 153.9 uV | 18.29 uA | 1.060 MHz | out |

The other six points lie between these (the tool prints all nine). "settle, intoc" slews with the sized netlist's own tail at its operating point and settles linearly at the bandwidth that intoc solves for it, and the bandwidth lies within 0.05% of ngspice AC at every point. The gm/ID that the tail and width were sized for lies 2.1% below ngspice's at ss, −40 C, 4.6% below at tt, 27 C and 6.2% below at 85 C, because the table holds VSB = 0 and the input devices sit about 0.7 V above their bulk (`tests/test_sizing.py` holds 5% at ss, −40 C and 8% elsewhere).

## Against the drawn design

With the tail 3σ low, the model puts the drawn design's settling at 1.731 us at ss, −40 C, just past the 1.70 us that a 15% margin allows. The slowest of 30 mismatch samples in sign-off settles in 1.73 us, so the model and the Monte Carlo agree there. One more tail unit and wider input devices bring the model to 1.629 us, for 0.95 uA more supply at ff, 85 C (18.29 against 17.34 uA).

The step and op benches on both netlists, from `build/venv/bin/python studies/sizing/step_check.py --width 15 --units 16 --low-tail 14 --jobs 4` (14 of 16 units stand in for the tail 3σ low):

| Netlist | ss, −40 C settle | tt, 27 C settle | ff, 85 C settle | ff, 85 C supply | gain, least |
|---|---|---|---|---|---|
| drawn | 1.607 us | 1.310 us | 1.109 us | 17.37 uA | 7.953 |
| suggested | 1.508 us | 1.240 us | 1.054 us | 18.32 uA | 7.950 |
| suggested, 14 units | 1.671 us | | | | 7.980 |

The drawn figures equal those of sign-off on the schematic (1.6075, 1.3105 and 1.1085 us, 17.37 uA). The model's settling of the drawn netlist lies 1.1 to 3.5% below the step bench at the nine points, and its noise 1.4 to 4.3% above the noise bench (148.8 uV at tt, 27 C in sign-off against 153.4 uV). The noise model leaves out the recycling diodes, the cascodes and the bias, so that agreement is partly luck: it also takes the whole band as flat, where the noise bench refers each frequency through the real gain.

The drawn design stays as it is for now. The suggestion gains 6% of settling at ss, −40 C and, by the model, 7% of noise for 5.5% more supply current, and the layout of the OTA would need a wider input quad. We will take it up again with the layout of the whole column.
