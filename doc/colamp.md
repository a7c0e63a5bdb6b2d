# colamp design note

colamp is the column amplifier of a CMOS image sensor with 3T pixels. It is a capacitive-feedback inverting amplifier with a gain of Cin/Cf = 8, built around one recycling folded-cascode OTA. The pixel's source follower drives the 2 pF column line into `in`, and `out` drives 2 pF of sampling capacitors. The follower runs at a column current of 4 µA from its own supply, as in every bench. A smaller column current slows the column line, and settling below 4 µA is not verified.

## Operation

The readout follows the 3T order. When a row is selected the column line already carries the pixel's signal level. With `rst` high the reset switch joins the summing node `x` to `fb`, the OTA settles as a follower at `vref`, and Cin samples the signal level together with the OTA's offset. Then `rst` falls, the pixel is reset, and the column line rises by the signal. The output falls by eight times that rise, so a full-scale signal of 125 mV takes the output from `vref` (1.35 V in our benches) down to about 0.35 V.

| Pin | Direction | Use |
|---|---|---|
| in | input | column line |
| out | output | OTA output, drives the sampling capacitors |
| fb | input | output side of Cf and of the reset switch, joined to `out` at the level above |
| vref | input | reset level of the output, 1.35 V |
| rst | input | reset phase when high |
| vdd | supply | 1.8 V (every figure holds at 1.8 V only) |
| vss | supply | ground |

`out` and `fb` are separate pins only so that the loop bench can break the loop with a Tian probe. The summing node is labelled `x` in the top cell and is reached from a bench as `xdut.x`.

## Circuit

| Cell | Contents |
|---|---|
| `colamp` | the cells below, wiring, pins and the `x` label |
| `colamp_ota` | NMOS-input recycling folded cascode, recycling ratio K = 3, PMOS cascodes, cascoded NMOS mirror load |
| `colamp_bias` | res_high_po constant-gm reference (8:1), start-up branch, the two cascode gate biases |
| `colamp_caps` | cap_mim_m3_1 units of 7 x 7 um: eight for Cin, one for Cf, two dummies |
| `colamp_switch` | PMOS reset switch at `x`, driven through an inverter from `rst` |

The OTA's devices:

| Device | Type | W/L (um) | Role |
|---|---|---|---|
| M1a, M1b | nfet_01v8 | 10/0.5 (2 fingers) | `vref` side of the input quad |
| M2a, M2b | nfet_01v8 | 10/0.5 (2 fingers) | `x` side of the input quad |
| M0 | nfet_01v8 | 4/4, 15 in parallel | tail, 15 times the reference device |
| M3b, M4b | pfet_01v8_lvt | 8/1 (2 fingers) | recycling diodes |
| M3a, M4a | pfet_01v8_lvt | 24/1 (6 fingers) | recycling mirror outputs, K = 3 |
| M5, M6 | pfet_01v8 | 4/0.5 | folding cascodes, gate `vcp` |
| M9, M10 | nfet_01v8 | 4/0.5 | load cascodes, gate `vcn` |
| M7, M8 | nfet_01v8 | 4/1 | load mirror, gate on the cascode's drain (wide swing) |

M1b and M2b each feed a recycling diode, whose mirror returns three times their signal current to the opposite folding node. M1a and M2a feed the folding nodes directly. So the OTA's transconductance is gm(M1a) + K·gm(M1b), about four times that of one input device, and a full input swing can pull 1.5·It from either side.

The bias is a beta multiplier with an 8:1 NMOS pair of 4/4 um units (MB1 one unit, MB2 eight), a PMOS mirror of 4/16 um devices (MB3, MB4) and ten res_high_po segments of 0.35 x 18 um in series. The PMOS mirror also feeds the `vcn` branch through a 2/8 um copy (MC1), and a 4/4 um unit from `vbn` (MC4) feeds the `vcp` branch. Each cascode gate comes from a diode-connected device stacked on a long device with the same gate, so the bias sits a little more than one VGS from the rail. The start-up branch is a ratioed inverter from `vbn`, a long PMOS (MS1, 0.42/20 um) against a 4/2 um NMOS in four fingers (MS3), whose output `su` drives a small NMOS (MS2) that pulls the PMOS mirror's gate low while `vbn` is still at ground. Once the reference runs, MS3 pulls far harder than MS1, so `su` sits at ground and MS2 is off.

## Sizing

We started from the budget in the architecture document's section Budgets (It about 5.5 uA, 1.5 uA of bias, Cf = 100 fF) and moved three things after simulation.

The recycling mirrors are lvt devices. With standard pfet_01v8 diodes the input devices that feed them are left with 0.146 V of drain-source voltage at a 1.35 V common mode, which starves their gain and the mirror ratio. The lvt diodes drop about 0.5 V less and leave 0.645 V (both at tt, from `make study-sizing`, deck `recycling_diode.spice`). The `op` bench prints this voltage at every corner. Its least value is 0.508 V, at ss and -40 C.

`vref` is 1.35 V. The output must swing from `vref` down by 1 V, and it has two NMOS devices below it and two PMOS devices above. At 1.35 V the bottom of the step (0.34 to 0.36 V, the `step` bench's `out_end_v`, from a start of 1.34 to 1.35 V in `out_start_v`) still leaves room for the load's cascode and mirror, which run in weak inversion.

The tail is 15 units of the reference device, and the resistor sets the reference. Ten segments of 18 um give a reference of 0.391 uA and a tail of 5.92 uA at tt (`operating_point.spice`). The segment length trades settling at ss and -40 C against supply current at ff and 85 C, and 18 um leaves a margin on both (see the figures below). The devices are large because the reference sits in every column, so its mismatch is the column's (see the next section).

The hand calculation at tt, with the operating point from `make study-sizing` (deck `operating_point.spice`):

| Quantity | Value |
|---|---|
| unit capacitor, 7 x 7 um | 102.2 fF, so Cin = 818 fF and Cf = 102 fF |
| input devices | gm 35.6 uS at 1.51 uA (M2a) and 34.0 uS at 1.44 uA (M2b), cgg 38.3 fF for the pair |
| recycling ratio as simulated | 2.70 (K = 3 less the mirror's drain-voltage mismatch) |
| Gm = gm(M2a) + 2.70·gm(M2b) | 127 uS |
| Cp at `x` (the pair's cgg plus overlap, about) | 45 fF |
| β = Cf/(Cin + Cf + Cp) | 0.106 |
| CL,eff = 2 pF + Cf(1 − β) + drains | about 2.14 pF |
| loop unity-gain frequency, amplify phase, β·Gm/(2π·CL,eff) | 1.00 MHz, against 0.973 MHz from the `loop` bench at tt |
| τ = CL,eff/(β·Gm) | 159 ns |
| slew current, the whole tail in M2a and M2b, K·It/2 with K = 2.70 | 8.0 uA, or 3.7 V/us |
| settling: slew to I/(β·Gm) = 0.59 V of error, then ln(590)·τ | 0.11 + 1.01 = 1.12 us, plus the pixel, against 1.31 us from the `step` bench at tt |

## Column bias under mismatch

The reference sits in every column, so the kit's mismatch moves each column's tail current, and the slowest column must still settle. The first bias had 1/2 um devices and a 4:1 pair with 59 mV across its resistor, which left a tail sigma of 14% at tt. We moved to 4/4 um NMOS units, an 8:1 pair (74 mV across the resistor), a 4/16 um PMOS mirror in strong inversion and a tail of 15 units, and re-centred the resistor.

The decks `tail_mismatch_tt.spice` and `tail_mismatch_ss_cold.spice` (`make study-sizing`) draw 100 samples of the kit's mismatch with fixed seeds (1 to 100) and compare the tail's sigma with a Pelgrom hand calculation. The hand calculation takes each device's threshold sigma from the kit's constants (3.356 mV·um for nfet_01v8, 5.856 mV·um for pfet_01v8, over the root of W·L·m) and weights it by the operating point. The pair's and the mirror's errors reach the current through R + 1/gm2 − 1/gm1, and the tail adds its own threshold error against MB1 at the same gm/ID.

| Bias | Corner | Tail sigma, Monte Carlo | Tail sigma, hand | Reference sigma, Monte Carlo |
|---|---|---|---|---|
| first, 1/2 um units, 4:1 | tt, 27 C | 14.2% | 17.5% | 11.3% |
| now, 4/4 um units, 8:1 | tt, 27 C | 3.2% | 3.5% | 1.7% |
| now, 4/4 um units, 8:1 | ss, −40 C, typical resistors | 3.9% | 4.3% | 2.1% |

The first line comes from the tt deck run on the netlist before the change. The two estimates agree within a factor of 1.11 now and 1.23 before.

We sized settling for the tail at −3σ. With 13 of the 15 tail units, 13% less current and so more than 3σ below the nominal at ss and −40 C, the `step` bench settles in 1.80 us on the schematic (`signoff sim signoff/colamp.toml step --corner ss --schematic --at temp=-40` on a copy with M0 at 13 units). The locked row `settle_mismatch` runs the `step` bench in 30 mismatch samples at ss and −40 C, and its slowest sample is the row's figure in "Figures after extraction".

The supply current moves with the tail in the other direction. At ff, 85 C (resistors low), 100 mismatch samples of the `op` bench draw 15.9 to 18.7 uA, with a sigma of 0.62 uA around the nominal 17.4 uA (`signoff sim signoff/colamp.toml op --corner ff --schematic --samples 100 --at temp=85`). With the first bias, 12 of 100 samples drew more than 20 uA there.

## Start-up

A beta multiplier also has a stable state with no current. The start-up branch is a long PMOS (MS1, 0.42/20 um) that pulls `su` high while `vbn` is near ground, so that MS2 pulls the PMOS mirror's gate down. Once the reference runs, MS3 holds `su` at ground and MS2 carries no current.

MS3 must win against MS1 at every corner. If it does not, `su` rests partway up, MS2 draws from `pg`, and the loop from `su` through MS2, the PMOS mirror and `vbn` back to `su` has gain. With the lag of the long devices that loop can oscillate, and the output then never settles. MS1 is strongest against the least reference current at ff transistors with high resistors and capacitors and 85 C, so sign-off has that corner as `ff_rc_high` beside tt, ss and ff, and every row holds there too. The `op` bench prints `su` as `su_v`, the higher of its two phases. Two stretch rows with goals hold it to 0.1 V, well below MS2's threshold: `release` at every corner and temperature, and `crossing_release` in 60 mismatch samples at ff_rc_high and 85 C. The binding row `crossing_settle` runs the `step` bench in those 60 samples with the specification's 2 us.

| Row | Worst after extraction | Where | Best |
|---|---|---|---|
| release | 12.5 mV | ff_rc_high, 85 C | 3.5 mV |
| crossing_release | 13.5 mV | ff_rc_high, 85 C, sample 17 | 11.3 mV |
| crossing_settle | 1.592 us | ff_rc_high, 85 C, sample 13 | 1.413 us |

From 1.62 to 1.98 V the bias reference stays still at every corner and temperature and in the 60 samples at ff_rc_high and 85 C, with `su` below 28 mV (`signoff sim signoff/colamp.toml op step --at vdd=1.62`, and the same at 1.98 V, on commit e9d6789). At 1.98 V every step settles within 2 us. At 1.62 V two of those samples settle only in 2.2 and 3.3 us, where the output creeps by about 1 mV from 6 to 10 us while `vbn` moves by 10 uV (the two decks rerun with those measures).

The `startup` bench forces the dead state through the initial operating point. Its `.ic` lines hold `pg` at `vdd` and `vbn` at ground, and ngspice releases them at t = 0 (no `uic`, which would start every other node at 0 V and kick the reference). The bench reads the reference current as the bias resistor's voltage over the chain's value, which a replica segment gives at the corner and temperature, since device currents are not reachable on an extracted netlist. A run whose reference carries more than 1 nA at release is void. The figure is the time for the reference to rise through 0.1 uA, or the whole 20 us window if it never gets there. The level sits well below the live reference, which the bench prints at the end of the window as `iref_live_ua` (0.274 uA at ff_rc_high, −40 C, the least of the twelve points in the sign-off run).

The extracted sign-off run (see "Figures after extraction") gives these times (`startup.t_us`), with the schematic's from `signoff sim signoff/colamp.toml startup --schematic --corner tt,ss,ff,ff_rc_high` in parentheses:

| Corner | −40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 84 ns (88) | 55 ns (64) | 50 ns (52) |
| ss | 99 ns (101) | 71 ns (77) | 60 ns (63) |
| ff | 70 ns (76) | 43 ns (52) | 42 ns (43) |
| ff_rc_high | 72 ns (78) | 50 ns (55) | 48 ns (48) |

A goal holds the slowest of these to 1 us. A copy with MS2's gate on `vss` (the planted fault `startup_held_off`) stays below 0.1 uA through the 20 us window, and the bench prints the window. The same copy also stays dead after a 1 ms supply ramp at tt, with 16 pA in the reference (`startup_power_up.spice`).

The `ramp` bench starts colamp the way the sensor's supply does. `vdd` and `rst` rise together from 0 V to 1.8 V over the bench parameter `ramp`, `vref` and `in` are held from t = 0, and nothing is forced. The row `ramp` runs it with ramps of 1 us and 1 ms at every corner and at −40, 27 and 85 C. The bench reads the reference through the same replica as `startup`, over the ramp and a 20 us window after it, with steps of at most 1/4000 of the run. Its figure `t_us` is the time from the ramp's end until the reference rises through 0.1 uA for the last time. It is 0 when that happens during the ramp, and the whole 20 us window when the reference is below 0.1 uA at the end of the window. We take the last rise because a pass during the ramp that falls back again is no start-up. The bench also prints the crossing time from the start of the ramp (`cross_us`) and the reference at the end of the window (`iref_end_ua`). A run whose supply starts above 1 mV, or whose transient stops short of the window's end, is void.

The reference passes 0.1 uA before the ramp ends in all twenty-four runs, so `t_us` is 0 throughout, well inside the goal of 1 us. It passes with the supply at about 1.04 to 1.25 V in the 1 ms ramp, and near the end of the 1 us ramp, where the reference lags the supply. The closest case is the 1 us ramp at ss, −40 C, 2 ns before the ramp's end on the extracted column (29 ns on the schematic). The figures come from the extracted sign-off run (see "Figures after extraction"), with the schematic's from `signoff sim signoff/colamp.toml ramp --schematic --corner tt,ss,ff,ff_rc_high` in parentheses:

| Corner | Temperature | Crossing, 1 us ramp | Crossing, 1 ms ramp | `iref_end_ua`, either ramp |
|---|---|---|---|---|
| tt | −40 C | 0.978 us (0.953) | 685 us (685) | 0.326 |
| tt | 27 C | 0.944 us (0.909) | 632 us (632) | 0.391 |
| tt | 85 C | 0.923 us (0.867) | 584 us (584) | 0.446 |
| ss | −40 C | 0.998 us (0.971) | 693 us (693) | 0.294 |
| ss | 27 C | 0.973 us (0.932) | 639 us (639) | 0.353 |
| ss | 85 C | 0.958 us (0.897) | 592 us (592) | 0.403 |
| ff | −40 C | 0.959 us (0.937) | 678 us (678) | 0.373 |
| ff | 27 C | 0.917 us (0.886) | 624 us (624) | 0.447 |
| ff | 85 C | 0.892 us (0.839) | 577 us (577) | 0.510 |
| ff_rc_high | −40 C | 0.963 us (0.940) | 682 us (682) | 0.274 |
| ff_rc_high | 27 C | 0.924 us (0.890) | 628 us (628) | 0.329 |
| ff_rc_high | 85 C | 0.898 us (0.845) | 581 us (581) | 0.375 |

The copy with MS2's gate on `vss` stays below 0.1 uA in both ramps at all four corners and three temperatures on the schematic, with 0.13 pA to 2.1 nA in the reference at the end of the window (about 33 pA at tt, 27 C), and the bench prints the window. The planted fault `startup_held_off_ramp` applies the same patch and is caught by the bench's own test at tt.

## Figures after extraction

Every binding row is met on the extracted netlist of the whole column. The figures come from `signoff run signoff/colamp.toml` of 2026-12-26 on commit 7b3b423, over tt, ss, ff and ff_rc_high at -40, 27 and 85 C, for `settle_mismatch` over 30 mismatch samples at ss and -40 C, and for `crossing_settle` over 60 samples at ff_rc_high and 85 C. Sign-off simulates Magic's extraction of `colamp` with its wiring capacitance (`parasitics = "c"`), and writes the figures to `build/signoff/colamp/spec/values.csv`. The schematic figures beside them come from `signoff sim signoff/colamp.toml op step loop noise offset predict --schematic` on the same commit. The other bench figures in this note come from the extracted run, from what each bench prints in its run folder under `build/signoff/colamp/spec/`.

| Row | Limit | Extracted, worst | Where | Extracted, best | Schematic, worst | Where |
|---|---|---|---|---|---|---|
| gain | 7.76 to 8.24 | 7.939 | ff_rc_high, 85 C | 7.971 | 7.950 | ff_rc_high, 85 C |
| settle | 2 us at most | 1.705 us | ff_rc_high, -40 C | 1.131 us | 1.675 us | ff_rc_high, -40 C |
| settle_mismatch | 2 us at most | 1.828 us | ss, -40 C, sample 13 | 1.531 us | 1.734 us | ss, -40 C, sample 9 |
| crossing_settle | 2 us at most | 1.592 us | ff_rc_high, 85 C, sample 13 | 1.413 us | 1.593 us | ff_rc_high, 85 C, sample 37 |
| pm_amplify | 60 deg at least | 91.4 deg | ff, -40 C | 93.2 deg | 91.8 deg | ff, -40 C |
| pm_reset | 60 deg at least | 68.7 deg | ff, 85 C | 75.0 deg | 70.3 deg | ff, 85 C |
| noise | 250 uV at most | 177 uV | ff_rc_high, 85 C | 130 uV | 174 uV | ff_rc_high, 85 C |
| idd | 20 uA at most | 17.45 uA | ff, 85 C | 8.19 uA | 17.37 uA | ff, 85 C |
| pitch | 15 um at most | 14.62 um | the GDS's bounding box | | | |
| noise (stretch) | 150 uV at most | 177 uV, missed at 7 of 12 points | ff_rc_high, 85 C | 130 uV | 174 uV, missed at 6 | ff_rc_high, 85 C |
| offset sigma (stretch) | 2 mV at most | 3.41 mV, missed | tt, 30 samples | | 3.20 mV | tt, 30 samples |

Extraction costs 3% of settling time at ss, -40 C, 1.6 deg of reset-phase margin and 1.7% of noise at their worst points, and moves the other rows by under 1%. The wiring at `out`, `fb` and `x` adds load and lowers the feedback factor. The mismatch samples are not the same draws on the two netlists, because sign-off numbers the extracted devices afresh, so the slowest sample of `settle_mismatch` is sample 13 here and sample 9 on the schematic. Over the 30 extracted samples settling has a mean of 1.650 us and a sigma of 0.067 us, so the mean plus three sigma is 1.85 us. That is the thinnest margin of the column, and a change that slows the column by a few per cent at ss, -40 C must be checked against it. The slowest corner without mismatch is ff_rc_high at -40 C, where the high resistors leave the least reference current. Supply current keeps 13% of margin.

The loop's unity-gain frequency after extraction is 0.73 to 1.13 MHz in the amplify phase and 4.95 to 8.08 MHz in the reset phase. The input devices that feed the recycling diodes keep at least 0.508 V of drain-source voltage (`op.vds_min_v` at ss, -40 C). The step runs from `out_start_v` of 1.345 to 1.353 V down to `out_end_v` of 0.350 to 0.361 V.

Noise is three times the 50 uV of the architecture document's section Budgets. In the recycling OTA the noise current of M1b and M2b reaches the output multiplied by K, so those two devices alone give 78 and 82 uV at tt, 27 C on the schematic. Each side of the load mirror (M7, M8) adds 41 uV and the recycling diode M4b 38 uV. These are the five largest colamp sources that `noise_sum.py` prints for that point. The binding row holds with 29% margin, but the stretch row of 150 uV is missed at 85 C and at 27 C except at ff with low passives. Lowering it needs more current in the input devices, which the supply row does not allow at this topology.

## Offset

In the reset phase the OTA is a follower, so `out − vref` at the end of that phase is its input-referred offset. The `offset` bench takes it at the settled operating point of the reset phase and prints it as `vos_mv`. Without mismatch it is −0.24 mV at tt. Sign-off draws 30 mismatch samples with fixed seeds at tt, 27 C for the `offset_sigma` row, and `signoff sim signoff/colamp.toml offset --samples 30 --corner CORNER` draws the same seeds at the other corners, on the extracted column. The schematic's figures (the same command with `--schematic`) are beside them. The two netlists number their devices differently, so the draws differ.

| Corner | Sigma, extracted | Range, extracted | Sigma, schematic | Range, schematic |
|---|---|---|---|---|
| tt, 27 C | 3.41 mV | −7.91 to +5.57 mV | 3.20 mV | −7.35 to +7.07 mV |
| ss, 27 C | 3.46 mV | −8.01 to +5.63 mV | 3.26 mV | −7.47 to +7.07 mV |
| ff, 27 C | 3.33 mV | −7.78 to +5.47 mV | 3.12 mV | −7.20 to +7.05 mV |
| ff_rc_high, 27 C | 3.42 mV | −7.96 to +5.56 mV | 3.20 mV | −7.41 to +7.04 mV |

The stretch row of 2 mV is missed by about 70%, at every corner. `tests/test_offset.py` puts a source of +5 and −5 mV in series with the OTA's `vref` input and finds the figure moved by the same amount and sign, within 0.05 mV.

## Benches

| Bench | Prints | Notes |
|---|---|---|
| `op` | `idd_ua`, `offset_mv`, `vds_min_v` | supply current in both phases, the larger one. The amplify-phase operating point uses the 1 TH inductor from `x` to `fb`. |
| `step` | `gain`, `settle_us`, levels at both ends of the step | 3T order with the pixel. Two first runs scale the photocurrent so that the column rises by 125 mV at the corner in hand, then the real run follows. A column step more than 2% off 125 mV, or an output that never leaves the 1 mV band, voids the run. |
| `startup` | `t_us`, `iref_release_na` | forced dead state, time for the reference to pass 0.1 uA (see Start-up) |
| `ramp` | `t_us`, `cross_us`, `iref_end_ua` | `vdd` and `rst` ramp from 0 V over `ramp` (1 us or 1 ms), time from the ramp's end until the reference stays above 0.1 uA (see Start-up) |
| `loop` | `pm_amp_deg`, `pm_reset_deg`, unity-gain frequencies, `op_amp_mv` | Tian probe between `out` and `fb`, two AC runs a phase |
| `noise` | `in_uv`, `pixel_uv`, `total_uv`, `op_amp_mv` | `.noise` in the amplify phase, then `noise_sum.py` |
| `offset` | `vos_mv` | `out − vref` at the settled operating point of the reset phase, once a mismatch sample. Sign-off takes the sigma of 30 samples. |
| `predict` | `bw_error_pct`, `bw_signed_error_pct`, `bw_intoc_hz`, `bw_ngspice_hz`, `op_amp_mv` | a command bench: `predict.py` runs intoc on the corner's netlist in the amplify phase, from the pixel's supply to `out` |

The `loop`, `noise` and `predict` benches hold the operating point of the amplify phase with a 1 TH inductor from `xdut.x` to `fb`. The open switch has no useful DC conductance, so without it the OTA sits on a rail. Each prints `out − vref` at its operating point and voids its run beyond 50 mV, as `op` does in the amplify phase. The limit stands once, as `.csparam offset_limit_mv=50` in `blocks/colamp/bench/limits.spice`. The `op`, `loop` and `noise` schematics include that file and their control blocks read the vector, while `predict.py` reads the line itself. A deck whose file lacks the limit is void. In the sign-off run `out − vref` lies within 0.37 mV of zero at every point. The tests show the three amplify-phase benches failing the check when the inductor is removed, and `tests/test_bench_limits.py` moves the limit to 30 mV in a copy of the file and shows each of the four voiding just past it.

The `predict` bench is the netlist of `noise.sch` without its analyses (`predict.sch`). Sign-off runs `predict.py` once a corner and temperature. The script puts the corner's header and the cells that sign-off hands it in place of the deck's own models and colamp copies, and runs `intoc analyse --json` on the result (input `vpix`, output `out`, control `xdut.x`, the default mid-band frequency, which is 7.00 to 10.44 kHz over the twelve points on the extracted column). intoc's solved bandwidth and ngspice's AC bisection come from the same session and the same operating point. The script reads the figures from the JSON also where intoc exits 1 because the two disagree by more than 0.5%, since the row, not intoc's own check, judges the prediction. The row's figure `bw_error_pct` is the absolute difference in %, and `bw_signed_error_pct` keeps its sign. On the extracted column the error is 0.034 to 0.050% over the twelve points, and the bandwidth runs from 688 kHz (ff_rc_high, −40 C) to 991 kHz (ff, 85 C), with `out` the dominant node at every point. On the schematic it is 0.038 to 0.051%, from 699 kHz to 1.012 MHz. The extracted netlist has clusters of poles near 200 GHz that are equal to rounding, and intoc stopped at four of the nine points of an earlier sign-off run until its grouping kept such clusters whole (the intoc manual's section "Poles and their groups").

The noise figure is the root sum of squares of each colamp device's input-referred integral from 1 kHz to 10 MHz, referred to the column line. ngspice's own per-device integrals refer to the `.noise` input source, which is the pixel's supply, and the pixel's gain to the column line falls inside the band. So `noise_sum.py` divides each device's output spectrum by the gain from `in` to `out` at every frequency point and integrates the result. On a linear deck whose answer is 68.5 uV by hand, it gives 68.25 uV, while the output noise divided by the gain gives 25.8 uV (`tests/test_benches.py`).

The pixel's column step is not proportional to the photocurrent, because the follower compresses levels near the reset level. Under mismatch the step is close to a straight line with an offset (0.139 · iscale − 0.049 V in sample 1 at ss, -40 C), and in the first `signoff run` with the `settle_mismatch` row two proportional passes left 7 of 30 samples more than 2% off. The second pass now takes the secant through the first two runs, which is exact on such a line (`tests/test_op_step.py`).

## Layout

Each cell is drawn by its own Magic script in `blocks/colamp/layout/`, from the kit's device generators, with the drawing procedures that the scripts share in `draw.tcl`. `make layout` writes the cells to `build/mag` and `build/gds`. The NMOS devices of every cell sit inside a p-tap ring tied to `vss`, and the PMOS devices inside an n-tap ring tied to `vdd`. Signals cross a ring on met2 or higher. Every well, ring and implant stays far enough inside the side edges that the cell repeats at 15 um. The top cell `colamp` stacks the four cells in one column, and a three-column array of it at 15 um pitch (`colamp_x3`, drawn by `colamp_x3.tcl`) runs through DRC and LVS beside it. The bias, capacitor and switch cells keep their own arrays too.

The figures below come from the extracted sign-off run (see "Figures after extraction"). DRC means the kit's KLayout deck and Magic's full rules, LVS is netgen with pins and device sizes, and the wiring is the capacitance of Magic's extraction.

| Cell | Width x height (um) | DRC | LVS | Extracted wiring | Array at 15 um pitch |
|---|---|---|---|---|---|
| `colamp` | 14.44 x 244.20 | clean | 44 devices, 7 ports match | 400.0 fF | clean in DRC and LVS, 132 devices |
| `colamp_ota` | 14.36 x 63.70 | clean | 15 devices, 8 ports match | 118.1 fF | in the column's array |
| `colamp_bias` | 14.37 x 76.83 | clean | 23 devices, 5 ports match | 138.4 fF | clean in DRC and LVS |
| `colamp_caps` | 14.44 x 95.40 | clean | 3 devices, 4 ports match | 51.8 fF | clean in DRC and LVS |
| `colamp_switch` | 6.17 x 3.37 | clean | 3 devices, 5 ports match | 5.4 fF | clean in DRC and LVS |

The sizes are the drawn outlines. The p+ implant around a p-tap ring reaches 0.125 um beyond it, so in the GDS the OTA spans 14.61 um across, the bias and the whole column 14.62 um and the switch 6.30 um. The `pitch` row reads the 14.62 um of the column's GDS.

### Column

`colamp.tcl` places the built cells at the left edge, as in the arrays, and draws only the wiring between them. The cells are placed bottom up:

| Cell | Instance | Lower left (um) | Gap below (um) |
|---|---|---|---|
| `colamp_bias` | `xbias` | 0, 0 | |
| `colamp_ota` | `xota` | 0, 77.83 | 1.0 |
| `colamp_switch` | `xsw` | 0, 144.03 | 2.5 |
| `colamp_caps` | `xcaps` | 0, 148.80 | 1.4 |

Cf and the switch face the OTA, so `x` stays short. It runs from the stack down its own metal4 spine, passes the switch (which it enters from above on metal3) and ends on metal2 below the input pair, where a metal1 spur rises onto the `inn` gate bar. The spur drops below the bar because the `inp` bar lies over it on metal2. The gap between the OTA and the switch keeps their n-wells 2.5 um apart and carries the `fb` and `rst` wires to the switch.

Every pin but `in` leaves at the bottom edge on a metal4 line, so that the sampling capacitors below the column join `out` and `fb` there. The signal lines run up the right side over the bias and the OTA. `out`, `fb` and `rst` keep clear of the bias's metal3 columns, while `vref`, a quiet line, partly covers the start-up node's column (`su`). `vdd` and `vss` run up the left side onto the top of each n-tap ring and the left side of each p-tap ring. The `vss` line continues the stack's shield. The bias's `vbn`, `vcn` and `vcp` columns carry on up on metal3 into the OTA. `vbn` drops onto the tail's gate bar, `vcn` jogs under the output track onto its bar between the NMOS cascodes, and `vcp` jogs below the input pair and rises between the `pl` and `ml` tracks onto its bar between the PMOS cascodes. The inner nets `x`, `vbn`, `vcn` and `vcp` are labelled in the top cell, so a bench reaches them by name.

| Pin | Layer | Edge | x (um) |
|---|---|---|---|
| in | met4 | top | 13.94 to 14.44 |
| out | met4 | bottom | 13.05 to 13.55 |
| fb | met4 | bottom | 13.94 to 14.44 |
| vref | met4 | bottom | 12.20 to 12.70 |
| rst | met4 | bottom | 11.35 to 11.85 |
| vdd | met4 | bottom | 2.50 to 3.00 |
| vss | met4 | bottom | 0.00 to 0.50 |

The wiring capacitance at `x` in the extracted column (`blocks/colamp/layout/across.py` on `build/signoff/colamp/netlists/colamp.spice` of the same run):

| From `x` to | Wiring capacitance | Of which in `colamp_caps` |
|---|---|---|
| `fb` | 1.064 fF | 0.968 fF |
| `in` | 8.180 fF | 8.18 fF |
| `out` | 0.060 fF | |
| `vss` | 10.23 fF | 5.26 fF, with the substrate |
| `vdd` | 2.98 fF | |
| `vref` | 0.42 fF | |
| tail node `s` | 0.88 fF | |
| `rst` | 0.09 fF | |

Across Cf the switch adds 0.081 fF and the top cell's wiring about 0.015 fF to the stack's 0.968 fF. The whole column's 1.064 fF is over the 1 fF that the architecture document's section Budgets allows across Cf, and `make across` still holds only the stack to that limit. About 0.9 fF of it sits inside the Cf unit, where Magic counts the metal4 over the top plate against the bottom plate, and every Cin unit carries the same share to `in`, so the ratio is kept. The part that is not in a unit (about 0.17 fF) costs about 0.15% of gain, and the extracted gain sits 0.14% below the schematic's at ff, 85 C.

### OTA

The tail fills the bottom of `colamp_ota` as 5 rows of 3 fingers of 4/4 um. The input quad is one row in the order M1a, M2b, M2a, M1b, and every matched pair sits side by side with the same orientation. Six vertical met3 tracks carry the folding nodes, the recycling diodes' nodes, the mirror gate and `out`. Most of the rise from the first layout's 100.8 fF of wiring is on the tail's own nets (`vbn`, `s`).

### Bias

The p-tap ring fills the lower 48.4 um of `colamp_bias` and is 14.37 um wide, the most that the pitch allows. The ten resistor segments stand side by side along the column, joined alternately at their ends, with R10 on the left and R1 (at `rs`) on the right. Beside them sit MC3 under MC2 and MS3 (four fingers) under MS2, whose gate ends face the resistors because the resistor's implant needs 0.66 um to poly. Above them the ten 4/4 um NMOS units form five rows of two, all upright with the same gate contacts: two rows of MB2, then MC4 beside MB1 with MB1 on the cell's centre line, then two more rows of MB2, so that MB2's centroid falls on MB1. The n-well above holds MC6 and MC5 on the left and MC1 on the right, and above them MB3 and MB4 side by side in the same orientation, with the long start-up PMOS MS1 beside them. Every device longer than the cell is wide (L of 8, 16 and 20 um, and the 18 um segments) runs along the column. Five straight met3 columns carry `vcp`, `pg`, `vcn`, `vbn` and `su` across the rings. The outputs `vbn`, `vcp` and `vcn` are labelled on their columns between the rings, and no other met3 shares those columns, so a met3 wire from either edge reaches them.

### Capacitors

`colamp_caps` is one stack of eleven 7 x 7 um cap_mim_m3_1 units at 8.6 um pitch. From the bottom, which faces the OTA, it holds a dummy, Cf, the eight Cin units and a second dummy. The top plates (`x`) are joined up a metal4 spine in the left channel, and `x` and `fb` leave on metal4 at the bottom edge, `in` at the top edge. A metal3 and metal4 strip on `vss` runs the full height of the left edge. Without it the array showed 0.65 fF from one column's `x` to the next column's `fb`, and with it the array extracts no capacitance between columns.

`make across` extracts the stack and prints the wiring capacitance from `x` to `fb` outside Cf (`blocks/colamp/layout/across.py`), and fails above 1 fF. Each fF there costs about 0.84% of gain. It prints 0.968 fF. Magic counts the metal4 over a unit's top plate as wiring to the metal3 bottom plate below, which capm screens in silicon. So each unit draws its top-plate contact as one column of cuts at its left edge (`ccov` of 5), which leaves about 0.9 fF of this in each unit, where the generator's full contact left 4.9 fF. Only about 0.07 fF of the 0.968 fF is routing. Each Cin unit carries the same share to `in` (8.18 fF for the eight), so Cin/Cf holds. The other wiring at `x` is 3.25 fF to `vss` and 2.01 fF to the substrate, which only lowers the feedback factor.

### Reset switch

The inverter's NMOS in `colamp_switch` sits in a p-tap ring at the left, and MP and MS share an n-tap ring to its right, with MS at the far end. `rst` and `rstb` cross the rings on met2. MS has its gate contact on top, where `rstb` arrives over the `fb` side, and its diffusion contacts carry metal only under one via each, so `x` and `fb` face each other only on li. A vertical met2 or met3 wire reaches `x` from the top edge and `fb` and `rst` from the bottom edge. The wiring capacitance at `x` in the extracted netlist (`signoff extract signoff/colamp.toml colamp_switch`) is:

| From `x` to | Wiring capacitance |
|---|---|
| `fb` | 0.081 fF |
| `rstb` | 0.031 fF |
| `rst` | none extracted |
| `vdd` | 0.170 fF |
| `vss` | 0.020 fF |

The 0.081 fF across Cf costs about 0.07% of gain.

## Open points

The settling margin under mismatch is the thinnest of the column (1.828 us of 2 us in the slowest sample, see "Figures after extraction"). The wiring across Cf in the whole column (1.064 fF) is over the budget's 1 fF, while the gain row holds (see "Column"). The noise stretch row and the offset stretch row are missed.
