# colamp design note

colamp is the column amplifier of a CMOS image sensor with 3T pixels. It is a capacitive-feedback inverting amplifier with a gain of Cin/Cf = 8, built around one recycling folded-cascode OTA. The pixel's source follower drives the 2 pF column line into `in`, and `out` drives 2 pF of sampling capacitors.

## Operation

The readout follows the 3T order. When a row is selected the column line already carries the pixel's signal level. With `rst` high the reset switch joins the summing node `x` to `fb`, the OTA settles as a follower at `vref`, and Cin samples the signal level together with the OTA's offset. Then `rst` falls, the pixel is reset, and the column line rises by the signal. The output falls by eight times that rise, so a full-scale signal of 125 mV takes the output from `vref` (1.35 V in our benches) down to about 0.35 V.

| Pin | Direction | Use |
|---|---|---|
| in | input | column line |
| out | output | OTA output, drives the sampling capacitors |
| fb | input | output side of Cf and of the reset switch, joined to `out` at the level above |
| vref | input | reset level of the output, 1.35 V |
| rst | input | reset phase when high |
| vdd, vss | supply | 1.8 V and ground |

`out` and `fb` are separate pins only so that the loop bench can break the loop with a Tian probe. The summing node is labelled `x` in the top cell and is reached from a bench as `xdut.x`.

## Circuit

| Cell | Contents |
|---|---|
| `colamp` | the cells below, wiring, pins and the `x` label |
| `colamp_ota` | NMOS-input recycling folded cascode, recycling ratio K = 3, PMOS cascodes, cascoded NMOS mirror load |
| `colamp_bias` | res_high_po constant-gm reference (4:1), start-up branch, the two cascode gate biases |
| `colamp_caps` | cap_mim_m3_1 units of 7 x 7 um: eight for Cin, one for Cf, two dummies |
| `colamp_switch` | PMOS reset switch at `x`, driven through an inverter from `rst` |

The OTA's devices:

| Device | Type | W/L (um) | Role |
|---|---|---|---|
| M1a, M1b | nfet_01v8 | 10/0.5 (2 fingers) | `vref` side of the input quad |
| M2a, M2b | nfet_01v8 | 10/0.5 (2 fingers) | `x` side of the input quad |
| M0 | nfet_01v8 | 1/2, 13 in parallel | tail, 13 times the reference device |
| M3b, M4b | pfet_01v8_lvt | 8/1 (2 fingers) | recycling diodes |
| M3a, M4a | pfet_01v8_lvt | 24/1 (6 fingers) | recycling mirror outputs, K = 3 |
| M5, M6 | pfet_01v8 | 4/0.5 | folding cascodes, gate `vcp` |
| M9, M10 | nfet_01v8 | 4/0.5 | load cascodes, gate `vcn` |
| M7, M8 | nfet_01v8 | 4/1 | load mirror, gate on the cascode's drain (wide swing) |

M1b and M2b each feed a recycling diode, whose mirror returns three times their signal current to the opposite folding node. M1a and M2a feed the folding nodes directly. So the OTA's transconductance is gm(M1a) + K·gm(M1b), about four times that of one input device, and a full input swing can pull 1.5·It from either side.

The bias is a beta multiplier with a 4:1 NMOS pair and ten res_high_po segments of 0.35 x 12 um in series. Its PMOS mirror also feeds the `vcn` branch, and an NMOS mirror from `vbn` feeds the `vcp` branch. Each cascode gate comes from a diode-connected device stacked on a long device with the same gate, so the bias sits a little more than one VGS from the rail. The start-up branch is a long PMOS (0.42/20) biased from `vbn` and a small NMOS that pulls the PMOS mirror's gate low while `vbn` is still at ground. Once the reference runs, `vbn` leaves only a small current in the long PMOS, and a copy of the reference current holds the start-up node low.

## Sizing

We started from the plan's budget (It about 5.5 uA, 1.5 uA of bias, Cf = 100 fF) and moved three things after simulation.

The recycling mirrors are lvt devices. With standard pfet_01v8 diodes the input devices that feed them are left with 0.117 V of drain-source voltage at a 1.35 V common mode, which starves their gain and the mirror ratio. The lvt diodes drop 0.53 V less and leave 0.645 V (both at tt, from `make study-sizing`, deck `recycling_diode.spice`). The `op` bench prints this voltage at every corner. Its least value is 0.508 V, at ss and -40 C.

`vref` is 1.35 V. The output must swing from `vref` down by 1 V, and it has two NMOS devices below it and two PMOS devices above. At 1.35 V the bottom of the step (0.34 to 0.36 V, the `step` bench's `out_end_v`) still leaves room for the load's cascode and mirror, which run in weak inversion.

The tail is 13 times the reference, and the resistor sets the reference. Ten segments of 12 um give a reference of 0.458 uA and a tail of 5.97 uA at tt. The segment length trades settling at ss and -40 C against supply current at ff and 85 C, and 12 um leaves a margin on both (see the figures below).

The hand calculation at tt, with the operating point from `make study-sizing` (deck `operating_point.spice`):

| Quantity | Value |
|---|---|
| unit capacitor, 7 x 7 um | 102.2 fF, so Cin = 818 fF and Cf = 102 fF |
| input devices | gm 35.8 uS at 1.52 uA (M2a) and 34.3 uS at 1.45 uA (M2b), cgg 38.3 fF for the pair |
| recycling ratio as simulated | 2.74 (K = 3 less the mirror's drain-voltage mismatch) |
| Gm = gm(M2a) + 2.74·gm(M2b) | 130 uS |
| Cp at `x` (the pair's cgg plus overlap, about) | 45 fF |
| β = Cf/(Cin + Cf + Cp) | 0.106 |
| CL,eff = 2 pF + Cf(1 − β) + drains | about 2.14 pF |
| loop unity-gain frequency, amplify phase, β·Gm/(2π·CL,eff) | 1.02 MHz, against 1.004 MHz from the `loop` bench at tt |
| τ = CL,eff/(β·Gm) | 155 ns |
| slew current, the whole tail in M2a and M2b, K·It/2 with K = 2.74 | 8.2 uA, or 3.8 V/us |
| settling: slew to I/(β·Gm) = 0.60 V of error, then ln(600)·τ | 0.10 + 0.99 = 1.09 us, plus the pixel, against 1.28 us from the `step` bench at tt |

## Figures on the schematic

All six binding rows are met on the schematic. The figures come from `signoff run signoff/colamp.toml` (the `ROW/schematic` items, written to `build/signoff/colamp/spec/values.csv`), over tt, ss and ff at -40, 27 and 85 C.

| Row | Limit | Worst | Where | Best |
|---|---|---|---|---|
| gain | 7.76 to 8.24 | 7.950 | ff, 85 C | 7.979 |
| settle | 2 us at most | 1.52 us | ss, -40 C | 1.10 us |
| pm_amplify | 60 deg at least | 91.9 deg | ff, -40 C | 93.7 deg |
| pm_reset | 60 deg at least | 70.0 deg | ff, 85 C | 73.2 deg |
| noise | 250 uV at most | 172 uV | ss, 85 C | 127 uV |
| idd | 20 uA at most | 17.6 uA | ff, 85 C | 9.0 uA |
| noise (stretch) | 150 uV at most | 172 uV, missed at 4 of 9 points | ss, 85 C | 127 uV |

The thinnest margins are supply current (12%) and settling (24%). The reset-phase margin, which the plan expected near 60 deg, is at least 70 deg on the schematic. The loop's unity-gain frequency is 0.83 to 1.19 MHz in the amplify phase and 5.5 to 8.4 MHz in the reset phase.

Noise is three times the plan's 50 uV. In the recycling OTA the noise current of M1b and M2b reaches the output multiplied by K, so those two devices alone give 79 and 82 uV at tt, and the load mirror M7/M8 and the recycling diodes add about 40 uV each. The binding row holds with 31% margin, but the stretch row of 150 uV is missed at 85 C and at ss, 27 C. Lowering it needs more current in the input devices, which the supply row does not allow at this topology.

## Benches

| Bench | Prints | Notes |
|---|---|---|
| `op` | `idd_ua`, `offset_mv`, `vds_min_v` | supply current in both phases, the larger one. The amplify-phase operating point uses the 1 TH inductor from `x` to `fb`. |
| `step` | `gain`, `settle_us`, levels at both ends of the step | 3T order with the pixel. Two first runs scale the photocurrent so that the column rises by 125 mV at the corner in hand, then the real run follows. A column step more than 2% off 125 mV, or an output that never leaves the 1 mV band, voids the run. |
| `loop` | `pm_amp_deg`, `pm_reset_deg`, unity-gain frequencies, `op_amp_mv` | Tian probe between `out` and `fb`, two AC runs a phase |
| `noise` | `in_uv`, `pixel_uv`, `total_uv`, `op_amp_mv` | `.noise` in the amplify phase, then `noise_sum.py` |

The `loop` and `noise` benches hold the operating point of the amplify phase with a 1 TH inductor from `xdut.x` to `fb`. The open switch has no useful DC conductance, so without it the OTA sits on a rail. Each prints `out − vref` at its operating point and voids its run with an `error:` line beyond 50 mV. The tests show both benches failing that check when the inductor is removed.

The noise figure is the root sum of squares of each colamp device's input-referred integral from 1 kHz to 10 MHz, referred to the column line. ngspice's own per-device integrals refer to the `.noise` input source, which is the pixel's supply, and the pixel's gain to the column line falls inside the band. So `noise_sum.py` divides each device's output spectrum by the gain from `in` to `out` at every frequency point and integrates the result. On a linear deck whose answer is 68.5 uV by hand, it gives 68.25 uV, while the output noise divided by the gain gives 25.8 uV (`tests/test_benches.py`).

## Layout

Only `colamp_ota` is drawn so far (`blocks/colamp/layout/colamp_ota.tcl`). It is 13.61 x 43.69 um. The NMOS devices sit inside a p-tap ring tied to `vss`, and the n-well with the PMOS devices inside an n-tap ring tied to `vdd`. The input quad is one row in the order M1a, M2b, M2a, M1b, and every matched pair sits side by side with the same orientation. Six vertical met3 tracks carry the folding nodes, the recycling diodes' nodes, the mirror gate and `out`. It is clean in the kit's KLayout deck and in Magic's full rules, matches its schematic in LVS, and carries 100.8 fF of extracted wiring capacitance (all from `signoff run`).

## Open points

Start-up needs a bench that begins in the dead state. After a 1 ms supply ramp at tt, the reference reaches its full 0.458 uA even with the start-up branch held off, because leakage alone kicks it (`startup_power_up.spice`). Started from the dead state at ss (nominal resistors) and -40 C (`startup_dead_state.spice`), the reference with its start-up branch is at 0.413 uA after 5 us, while the copy with the branch held off is at 0.53 nA after 5 us and 0.15 nA after 20 us, and creeps up to full current only by 100 us. So the `startup` bench must force the dead state, time the rise to a fixed current set below the lowest live reference (not to 90% of its own final value), and run at -40, 27 and 85 C.

The pitch row needs the whole column. For the OTA, `colamp_ota_x3` places three copies at 15 um pitch, and sign-off runs DRC and LVS on it, clean, with 1.39 um between neighbouring n-wells. The full column, with its capacitor stack, must keep every well, ring and implant far enough from its side edges to repeat at 15 um in the same way.
