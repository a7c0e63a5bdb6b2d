# The stage of "Poles, zeros and the Miller effect"

`intoc lesson` analyses the lesson's common-source stage at the lesson's bias and prints its bandwidths beside the lesson's. The stage is `intoc/lesson_stage.spice`: a sky130_fd_pr__nfet_01v8 of W/L 2/0.15 µm with RD 36 kΩ to 1.8 V, driven from a 100 kΩ source into 50 fF. A 20 fF capacitor runs from the gate to the drain, from the gate to ground, or is absent ("Why a capacitor across a gain looks larger"). The command makes the three cases from the one deck.

## The bias

The lesson sets VIN so that v(out) is 0.9 V. We find VIN in one ngspice run, with a DC sweep in 1 mV steps, a `meas` where v(out) crosses 0.9 V, and a second sweep of 10 µV steps 2 mV either side of it. All three cases use that VIN.

From `build/venv/bin/intoc lesson` on ngspice-45:

| Figure | Lesson (ngspice 42) | ngspice 45 | Difference |
|---|---|---|---|
| VIN | 0.7815 V | 0.7815163 V | +0.016 mV |
| v(out) at VIN | 0.900 V | 0.8999998 V | −0.0002 mV |
| gm | 322.8 µS | 322.83 µS | +0.010% |
| ro | 62.64 kΩ | 62.641 kΩ | +0.002% |
| gain from g to out, ngspice AC | 7.315 | 7.3150 | −0.001% |
| gain from g to out, intoc | 7.315 | 7.3154 | +0.005% |

The lesson's section "Try it" prints its run's bias as 7.815163e-01 V, and ngspice 45 finds the same value to that digit, so the two versions evaluate the kit's nfet alike at this point. Its gm and ro there (3.228319e-04 S and 6.264115e+04 Ω) agree with ours to within 1 ppm.

## The three cases

From the same run. "intoc" is intoc's solved −3 dB frequency, the Miller estimate is taken at the gate, and the time-constant estimate is 1/(2πT). The dominant node is given with its participation in the dominant pole.

| 20 fF capacitor | Lesson | ngspice 45 AC | Error | intoc | Error | Miller estimate | Time-constant estimate | Dominant node |
|---|---|---|---|---|---|---|---|---|
| absent | 98.9 MHz | 98.863 MHz | −0.04% | 98.863 MHz | −0.04% | 660 MHz | 90.10 MHz | out (0.689) |
| gate to ground | 51.2 MHz | 51.194 MHz | −0.01% | 51.194 MHz | −0.01% | 71.01 MHz | 42.26 MHz | g (0.871) |
| gate to drain | 8.51 MHz | 8.5048 MHz | −0.06% | 8.5048 MHz | −0.06% | 9.433 MHz | 8.440 MHz | g (0.920) |

## Where we differ from the lesson

The errors in the table come mostly from the lesson's rounding to three digits. Its run gives 8.505044 and 51.19281 MHz ("The dominant pole sets the unity-gain frequency") and 98.86 MHz. The lesson swept 50 points a decade and read where the magnitude falls to 1/√2 of its low-frequency value. Done that way on ngspice 45 at our VIN (`test_lesson_grid_gives_its_own_digits` in `tests/test_lesson.py`), the stage gives 8.505049, 51.19282 and 98.86162 MHz, within 1 ppm of the lesson's first two and its 98.86 MHz to the four digits printed. The table reads the gain at the default mid-band frequency, a hundredth of the dominant pole (about 85 kHz to 1 MHz here), where the first runs read it at 1 kHz, and that put the three bandwidths 0.006 to 0.01% lower. What remains between the lesson's digits and the table, up to 0.003%, comes from interpolating on the lesson's grid, since `intoc lesson` bisects ngspice AC to 1 ppm. intoc's solved bandwidth agrees with ngspice AC to within 3 ppm in every case.

The estimates are intoc's own and differ from the lesson's hand figures. The lesson adds 17.2 ns at the gate (100 kΩ times its measured 172.3 fF) and 1.6 ns at the output, which gives 8.45 MHz. intoc's time-constant estimate of 8.440 MHz lies 0.1% below that. It sums every capacitance of the network, the transistor's own drain capacitances included. intoc's Miller estimate with the capacitor across the gain, 9.433 MHz, lies 2.1% above the lesson's 1/(2π·100 kΩ·172.3 fF) = 9.237 MHz. The lesson multiplies CF plus the transistor's gate-drain capacitance (20.49 fF) by 1 + A. intoc multiplies only the capacitance between g and out, because the kit puts about 34 Ω in series with the drain, and the transistor's gate-drain capacitance sits on the internal node behind it. `test_miller_estimate_by_hand` holds intoc's estimate at 1/(2π·Rsig·(Cgate + CF·(1 + A))).

At this bias the gate capacitance with the drain held at 0.9 V is 2.401 fF, both from intoc's network and from ngspice AC (`test_gate_capacitance_at_the_lesson_bias`). That is the lesson's Cgs + Cgd (1.91 + 0.49 fF). At 0.75 V, the bias of `tests/cases/stages/lesson_*.spice`, it is 2.358 fF.
