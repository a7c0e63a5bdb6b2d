# intoc

intoc reads one stage of a SPICE netlist, takes its operating point from ngspice, and tells us which node owns the bandwidth. For every node it gives the resistance to ground, the capacitance that node sees and their product, the node's time constant. It adds the Miller estimate at the control node, the open-circuit time-constant sum, the poles of the network with the share of the response that each carries, the delay estimate and the solved −3 dB bandwidth, and it prints each estimate beside the −3 dB frequency that ngspice AC finds on the same deck. The node the bandwidth belongs to is the one that takes the largest part in the pole that carries the most delay.

```
intoc analyse NETLIST --input SOURCE --output NODE [--control NODE]
              [--source-resistance R] [--load C] [--mid-band F]
              [--json] [--plot PNG] [--keep DIR]
```

| Option | Meaning |
|---|---|
| `--input` | the independent V or I source that drives the stage, at the top level of the deck; every other source is zeroed |
| `--output` | the output node, by its full path (`out`, `xdut.x`) |
| `--control` | the node whose gain to the output is the Miller multiplier (the gate or base); by default the input source's own node |
| `--source-resistance` | a resistor put in series with the input source, both in intoc's network and in the ngspice reference |
| `--load` | a capacitor added from the output node to ground, in both |
| `--mid-band` | the frequency whose gain the −3 dB point is taken against; it must lie where the response is flat, and by default it is found from the poles (see "The mid-band frequency") |
| `--json` | the same figures as JSON on stdout, for scripts |
| `--plot` | a PNG with the Bode plot (the Miller, time-constant and delay estimates and the ngspice point marked) and the pole map; `.png` is added to a name without it, and the folder must exist, which is checked before the analysis starts |
| `--keep` | keep the ngspice run folders |

A bad netlist, an unknown element, a node without a DC path, a missing ngspice, a node that is not in the deck or a mid-band frequency where the response is not flat stops the command with one line `intoc: error: ...` and exit status 2, and nothing is written. Where intoc's network and ngspice AC disagree by more than 0.5% on the bandwidth or the mid-band gain, the report (and the JSON) is still printed, one line `intoc: the network does not match ngspice AC: ...` goes to stderr and the exit status is 1 (see "The check against ngspice"). An ngspice error gives ngspice's reason with the card it names (an nfet of W = 0.25 um says `could not find a valid modelname`). The run folder is named only where `--keep` keeps it.

A few mistakes that ngspice would pass over are caught before it runs. ngspice reads an R, C or L value up to the first character that does not belong to a number, so `2O0k` typed with the letter O is 2 Ω and `4k7` is 4 kΩ. intoc refuses such a value with its file and line, and without a kit it also refuses a bare name that is no `.model` or `.param` of the netlist. An `m=` other than 1 on an instance of a subcircuit that the deck defines itself is refused too, because ngspice multiplies the resistors and capacitors inside but not the kit's devices, so the instance must be repeated instead. The `mult=` and `m=` that xschem writes on the kit's own devices stay. A deck that loads the kit needs the kit's library and `$PDK_ROOT/sky130A/libs.tech/combined/spinit`, and a missing or unreadable one is named. A `.lib` or `.include` that names a kit tree outside `$PDK_ROOT` is refused with both paths, because intoc would otherwise read the kit's files as the deck's own. Where ngspice finds no operating point after gmin stepping, source stepping and the transient op, the line reads `the operating point did not converge:` with ngspice's reason and the node it had trouble with (`tests/cases/bad/no_convergence.spice`, a node into which every current flows).

## The operating point

The report starts with the operating point that every figure rests on, so that a stage biased into nonsense is seen before its poles are read: every node voltage, then one row a MOSFET with ID, gm, gds, gm/ID, VGS, VDS and VDS − VDSAT. The values are ngspice's own, as BSIM4 gives them, which is positive for either type in the forward mode, and VDS − VDSAT is |VDS| − VDSAT, so a negative figure means a device out of saturation. A kit device is named by the instance that the deck writes (`xi1`, where ngspice has `m.xi1.msky130_fd_pr__nfet_01v8`). The JSON holds the same as `voltages` and `mosfets`. From `intoc analyse tests/cases/stages/folded_cascode.spice --input vs --output out`:

```
operating point
  f1 1.4417   f2 1.4434   inm 0.8999   inp 0.9000   ma 0.6533   out 0.8999
  ...
MOSFET        ID        gm       gds  gm/ID     VGS     VDS VDS-VDSAT
xr1    4.034uA   42.63uS   95.98nS  10.57  1.1533  1.1530    0.9869
...
xs3    544.8nA   6.612uS   25.07uS  12.14  0.6567  0.0192   -0.0767
```

The start-up device `xs3` sits in triode once the reference runs, as that stage is drawn to do. `tests/test_intoc_operating_point.py` holds the row of `xi1` and every node voltage against ngspice's own print of the same deck in a separate run, to 1e-9.

## What it computes

The stage is linearised at its operating point into the modified nodal pair G and C, (G + sC)·x = b·u with the output y = cᵀx. Every figure comes from that pair.

| Figure | Definition |
|---|---|
| node resistance R_i | [G⁻¹]_ii, with every capacitor open and the input source zeroed |
| node capacitance C_i | the capacitance at node i, each bridging capacitance weighted by (1 − v_j/v_i) at the low-frequency gains with node i driven |
| node time constant | τ_i = R_i·C_i |
| Miller multiplier A | −v_out/v_ctrl at low frequency, the gain from the control node, never the gain from the source |
| Miller estimate | 1/(2π·R_ctrl·C_M), C_M = C_ctrl,ground + C_bridge·(1 + A) |
| time-constant sum T | Σ C_k·R_k0, one solve of G for each capacitive element |
| b1 | tr(G⁻¹C), the first coefficient of det(G + sC)/det(G) |
| poles | p = s0 − 1/μ from the eigenvalues μ of M = (G + s0·C)⁻¹C, with a real shift s0 of −2π·1 Hz, grouped where they split from one repeated value |
| pole weight | w_k = H_k(jω_m)/H(jω_m), the part of the mid-band gain that pole k (or its group) carries, H_k its partial fraction and ω_m the mid-band frequency |
| delay D | Σ Re(w_k·τ_k) over the poles above the mid-band frequency, τ_k = −1/p_k; the delay estimate is 1/(2πD), none where D ≤ 0 |
| dominant pole | the pole, complex pair or repeated group with the largest term of D |
| participation | π_ik = u_ik·(C·v_k)_i / (u_kᵀ·C·v_k), v_k the right eigenvector of pole k and u_k = (G + s0·C)⁻ᵀ·w_k the pencil's left eigenvector, w_k the left eigenvector of M |
| dominant node | the node with the largest participation in the dominant pole; nodes within 1e-9 of it are named as tied, and the first in the netlist's order is taken |
| bandwidth | the upper −3 dB frequency of \|H(j2πf)\| against \|H\| at the mid-band frequency, bisected on log f to 1 ppm |

The node time constants add up to T exactly, so each node's share of T is printed with it. T equals b1 and −Σ1/p, which the tests hold to 0.1% on every case. That is a trace identity, so it checks the arithmetic and not the device model. The device model is checked against ngspice AC (see below).

For up to eight poles the polynomial det(G + sC) is also formed (from traces of powers of the shifted matrix, without eigenvalues) and rooted with `numpy.roots`. Poles a few hundred thousand times apart, such as a MOSFET's internal drain node next to a MHz pole, agree only to about 1e-4 that way, and six poles spread over five decades do not agree at all (see "Known misses"). The listed poles are the eigenvalue ones.

### Poles and their groups

The eigenvalues and both sets of eigenvectors come from one decomposition (`scipy.linalg.eig` with `left=True`), so each left vector belongs to its own eigenvalue. A repeated eigenvalue of multiplicity m splits in rounding by about (eps·‖M‖/|μ|)^(1/m) of itself, in a direction that the BLAS kernel picks: two equal RC sections came out as a real pair on AVX2 and as a complex pair on AVX-512. So the poles are grouped before anything is read from them. Poles that all lie within ten times that split of their centre form a repeated group (a group grown that way never reaches beyond a tenth of its centre), and a pole or group is named from its centre: a complex pair only where the centre's imaginary part exceeds 1e-6 of its magnitude, repeated where the group holds more than one pole, and right half-plane where the centre's real part is positive. A group is weighed through its invariant subspace, taken from an ordered Schur form of M, never through its nearly parallel eigenvectors (three equal sections gave cond(V) = 2e16 and weights of ±9e15 that way).

Far above the band the split is large, because a THz pole's eigenvalue sits near the rounding of the largest one. On the three amplifiers below, poles above 200 GHz that lie within a few percent of each other are named as repeated groups. Their weights are 1e-10 and less, so nothing the report reads depends on them.

Because the split grows with m, a wide group can form there (any five or more poles within a tenth of their centre, where |μ| is 1e-7 of ‖M‖), and its edge can fall inside a cluster of poles that are equal to rounding. The colamp's extracted netlist of the sign-off run on commit b16c87a has three four-fold clusters (2e-14 apart at most) and one seven-fold cluster (2e-11) between 184 and 233 GHz at every corner point. At tt and −40 °C a group of 21 took one pole of a four-fold cluster and left the other three as a group of their own. No ordered Schur form can part poles that are equal to rounding, so intoc stopped there and on 3 more of the 9 corner points. We therefore merge any two groups that hold a pair of poles which would group on their own, that is, two poles within ten times the split of a pair (m = 2) of their centre. At seven of the nine corner points this gives one group of 24 poles between 184 and 233 GHz, which reaches up to 12.3% of its centre and weighs at most 2.1e-14, and the expansion holds to 2.1e-12 or better at all nine.

The check of the eigenvectors is the expansion as a whole. d + Σ H_k(s), with each group's part from its block, must reproduce H(s) solved directly at the mid-band frequency, at the bandwidth and at 10 and 1000 times the bandwidth, to 1e-6 of the larger of |H| there and |H| at the mid-band frequency. Where it does not, intoc stops and names the frequency and the error. Far above the band H is the small difference of large partial fractions, so the error is held against the gain the stage has rather than what is left of it. A residual per pole is no check, since a THz pole's residual sits at the rounding of the matrix. On the three amplifiers below the expansion holds to 1.6e-9 or better, where the earlier check per pole stopped on all three.

## The mid-band frequency

The bandwidth is the upper −3 dB point against the gain at the mid-band frequency f_m, so f_m must lie where the response is flat: |d ln|H|/d ln f| ≤ 0.01 there, from H and its derivative solved on intoc's network. A `--mid-band` on the slope is an error that names the pole that sets the slope and a mid-band that would serve. With the fixed 1 kHz that intoc used to take, an amplifier whose dominant pole lies at 0.32 Hz reads 1.414 kHz, √2 times the mid-band on a −20 dB/decade slope, and ngspice agrees with that wrong figure, so nothing else flags it.

By default f_m is one hundredth of the lowest pole (or group) whose weight at DC, |H_k(0)/H(0)|, exceeds 1e-2, so doublets do not pull it down. Where the response is not flat there, f_m moves down a decade at a time, at most six times, which also steps below a zero near that pole (a bypassed source resistor with its pole at 175 Hz and its zero at 15.9 Hz gets 0.175 Hz). A stage whose gain at DC is zero (|H(0)| at most 1e-9 of the sum of its partial fractions there) needs `--mid-band`. The report prints f_m, whether it was given, and the slope there. A doublet whose weight crosses 1e-2 between corners moves f_m, and the bandwidth then moves by about that weight.

At f_m every capacitor of 1 F or more must act as a short and every inductor of 1 H or more as open, judged against the impedance that the rest of the network presents across it, with the other such elements shorted and opened: below 1e-4 of it for a capacitor, above 1e4 times it for an inductor. Otherwise intoc names the element as too small for the stage's lowest pole. The report lists the impedance across each shorted capacitor.

| Stage | Lowest weighing pole | Default f_m |
|---|---|---|
| `repeated_pole.spice` | 159.2 kHz (repeated) | 1.592 kHz |
| `essay_stage.spice` from 1 kΩ | 547.7 kHz | 5.477 kHz |
| colamp noise bench, tt | 898.6 kHz | 8.986 kHz |
| `nested_miller.spice`, ccomp 1050 pF | 0.3233 Hz | 3.233 mHz |
| `bypassed_source.spice` without its `--mid-band 100k` | 175 Hz | 0.175 Hz |

The figures come from `intoc analyse` on each case with its own arguments (`tests/test_intoc_mid_band.py` and `tests/test_intoc_amplifiers.py` hold them). Against the old fixed 1 kHz every bandwidth of the stage cases, the essay and the lesson moved by at most 0.012%, because the gain is now read a hundredth of a pole below it rather than at 1 kHz. The figures in this manual and in `studies/` are from the new default.

## Which node

T is the figure of "The node the bandwidth belongs to" (section "The estimate that includes both nodes"), and it is reliable only while the poles are real, far apart and free of nearby zeros. A bias node breaks that. Its pole can hold most of T while a zero on the way to the output nearly cancels it, so the largest τ_i names the bias node. intoc therefore weighs every pole by its share of the response at the mid-band frequency. A pole whose zero nearly cancels it (a doublet) weighs almost nothing.

The delay D sums each pole's time constant times its weight, which counts every zero. Where no pole or zero lies near or below the mid-band frequency, D is the first moment of the impulse response, cᵀG⁻¹CG⁻¹b/cᵀG⁻¹b. A complex pair adds its two complex terms, and a repeated group weighs as one, with its part of H from the group's invariant subspace. Poles at or below the mid-band frequency are left out of D, so a bypassed source resistor or a coupling capacitor does not drive it negative.

The participation π_ik is the part of pole k's time constant that sits at node i, so τ_i = Σ_k τ_k·π_ik, and a node without capacitance takes no part. The node table gives each node's participation in the dominant pole. The report names the dominant node and, on a line of its own, the node with the largest τ_i. Where the two differ, it lists the doublets: poles that weigh less than 0.01 yet hold more than 1% of T.

On the essay's stage with r_π = 2.585 kΩ (`essay_stage.spice`, β = 100; `intoc paper` uses 3.88 kΩ) the collector takes 0.715 of the dominant pole from 10 Ω and the base 0.991 from 100 kΩ, which is the essay's reading of the two regimes. The pole table of the lesson stage with 20 fF from gate to drain (`lesson_drain.spice`) shows the usual picture: the 8.945 MHz pole weighs 1.01 and carries 18.04 ns of D, the 954.5 MHz pole −0.014 and −2.3 ps, and g takes 0.906 of the dominant pole.


## Three amplifiers

Three SKY130 amplifiers of our own are stage cases, each with a beta-multiplier reference, start-up and cascode bias on chip, at tt and 27 °C: a two-stage Miller OTA with a 3 kΩ nulling resistor and 2 pF compensation into 5 pF (`miller_two_stage.spice`), a three-stage nested-Miller amplifier into 500 pF (`nested_miller.spice`, outer compensation `ccomp` 35 pF, inner 25 pF) and a folded-cascode OTA into 2 pF (`folded_cascode.spice`). Each runs open loop, with 1 TH from `out` to the inverting input and the AC input through 1 TF.

```
intoc analyse tests/cases/stages/nested_miller.spice --input vs --output out
```

| Case | Nodes | Poles | Default f_m | Solved | ngspice AC | Dominant node | Wall time |
|---|---|---|---|---|---|---|---|
| `miller_two_stage.spice` | 58 | 50 | 5.591 Hz | 559.119 Hz | 559.118 Hz | `cz`, 0.990 | 4.1 s |
| `nested_miller.spice` | 64 | 57 | 96.17 mHz | 9.61758 Hz | 9.61765 Hz | `o1`, 0.991 | 4.4 s |
| `folded_cascode.spice` | 61 | 51 | 14.21 Hz | 1420.98 Hz | 1421.02 Hz | `out`, 0.998 | 4.2 s |

The nodes include the MOSFETs' internal drain and source nodes. The wall times are of `intoc analyse` on an 8-core machine with little else running, and most of each is the kit's load. In the Miller OTA the slow node is `cz`, between the nulling resistor and the compensation capacitor, because the capacitor's charge sits there. The first stage's output `o1` carries only the second stage's gate. With `ccomp` at 1050 pF the nested-Miller amplifier's pole falls to 0.3233 Hz. The default mid-band is then 3.233 mHz and intoc solves 0.32332 Hz against 0.323323 Hz from ngspice, while `--mid-band 1k` is refused and names the 0.3233 Hz pole. Before this release intoc stopped on all three amplifiers, on a per-pole check of the left eigenvectors.

The participation is also checked by a second solve (`tests/test_intoc_participation.py`). The folded cascode's `out` carries only the 2 pF load, all of it to ground, so its participation in the dominant pole equals the relative sensitivity of that pole's time constant to the load. A central difference of 0.1% either way, with the poles of each run matched to the dominant one by their right eigenvectors, gives 0.998151 against intoc's 0.998151. The step must lie well below the relative gap to the nearest pole. Two equal nodes joined by 1 MΩ have poles 0.2% apart and take 0.500 of the dominant one each, and a small step reads 0.500, while a 1% step parts the poles and reads 0.909 and 0.090.

## The essay's stage

```
intoc paper [--deck NETLIST] [--json] [--keep DIR]
```

`intoc paper` analyses the common-emitter stage of "The node the bandwidth belongs to" (`intoc/paper_stage.spice`, or `--deck`) from each source resistance and load that the essay's figures name, one `intoc analyse` each, and prints every figure beside the essay's with its error: the gain of 182 from base to collector and the 144.7 from the source, the Miller estimate and the bandwidth from 1 kΩ, the Miller optimism from 10 and 100 Ω, the pole ratio from 10 Ω and 100 kΩ, the bandwidth from 10 Ω without and with 20 pF at the collector, and the time-constant estimate with the 20 pF. It also prints the dominant node from 10 Ω, from 100 kΩ and with the 20 pF. A figure more than 1% from the essay's, or another dominant node, is marked MISS and the exit status is 1. An error (a missing deck, no node `c`, a stage without exactly two real poles) gives exit status 2. The pole ratio is the upper over the lower of the network's two poles.

The parameter set, how it was found and the figures of a run are in `studies/paper/README.md`.

## The lesson's stage

```
intoc lesson [--json] [--keep DIR]
```

`intoc lesson` rebuilds the common-source stage of "Poles, zeros and the Miller effect" (sections "Why a capacitor across a gain looks larger" and "The dominant pole sets the unity-gain frequency") and prints its bandwidths beside the lesson's. The stage is one embedded deck, `intoc/lesson_stage.spice`: an nfet of W/L 2/0.15 µm, RD 36 kΩ to 1.8 V, a 100 kΩ source and 50 fF at the output, with the 20 fF capacitor `cf` from gate to drain. The command makes the other two cases from it by moving `cf` to ground and by removing it, with the kit found under `$PDK_ROOT`.

The lesson sets VIN so that v(out) is 0.9 V, and we do the same in one ngspice run. It sweeps `vin` from 0 to 1.8 V in 1 mV steps and measures where v(out) crosses 0.9 V, then sweeps 2 mV either side of that point in 10 µV steps, measures again and runs `op` there. A bias that leaves v(out) more than 1 mV from 0.9 V is an error. The three cases are then analysed at that bias, one `intoc analyse` each (input `vin`, output `out`, control `g`).

The command prints VIN, v(out), gm, ro and the gain from g to out beside the lesson's (0.7815 V, 322.8 µS, 62.64 kΩ and 7.315 from its ngspice 42 run). For each case it prints the −3 dB frequency from ngspice AC and intoc's solved one beside the lesson's 98.9, 51.2 and 8.51 MHz with the difference in %, and then the Miller estimate, the time-constant estimate and the dominant node. The comparison gates nothing, so the exit status is 0 whatever the differences are. An error (no kit under `PDK_ROOT`, an ngspice failure, a sweep that never reaches 0.9 V, a deck without exactly one `cf` card) prints `intoc: error: ...` and gives exit status 2. `--json` prints the same figures, and `--keep` keeps the decks and their run folders.

On ngspice 45 the bias comes out at 0.7815163 V, the lesson's own value to the digit that its section "Try it" prints, and every bandwidth lies within 0.06% of the lesson's three-digit figure. At that bias the gate capacitance (gate driven, drain held at 0.9 V) is 2.401 fF from intoc's network and from ngspice AC, which is the lesson's Cgs + Cgd (1.91 + 0.49 fF). With the capacitor across the gain, intoc's Miller estimate of 9.433 MHz lies 2.1% above the lesson's 1/(2π·100 kΩ·172.3 fF). intoc multiplies only the capacitance between g and out, and the transistor's own gate-drain capacitance sits on its internal drain node, behind the 34 Ω drain resistor. The table of a run and where it differs from the lesson are in `studies/lesson/README.md`.

## gm/ID tables

```
intoc gmid [--kit sky130A] [--device nfet pfet] [--corner tt ss ff] [--folder DIR] [--jobs N]
intoc gmid --lookup DEVICE CORNER --length L (--gm-id G | --vgs V) [--vds 0.6] [--temp 27] [--folder DIR]
```

`intoc gmid` sweeps the kit's `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` in ngspice and writes one table a device and corner, `nfet_tt.npz` to `pfet_ff.npz`, into `build/gmid` (or `$INTOC_GMID`, or `--folder`). The grid is L of 0.15, 0.18, 0.25, 0.5, 1, 2 and 4 µm at W = 10 µm, VGS from 0 to 1.8 V in 10 mV steps, VDS of 0.1, 0.3, 0.6, 0.9 and 1.2 V, VSB = 0, and −40, 27 and 85 °C. Every device has nf = 1 and drain and source regions 0.29 µm long, as the kit's xschem symbols draw them (ad = as = 2.9 µm², pd = ps = 20.58 µm). The pfet's source and body sit at 1.8 V, and its table holds magnitudes, so VGS, VDS, ID and VT are all positive.

With `--lookup` the command prints every column at one point instead, found by gm/ID or by VGS:

```
$ intoc gmid --lookup nfet tt --length 0.5 --gm-id 15
sky130_fd_pr__nfet_01v8 at tt, gm/ID 15 /V, L = 0.5 um, VDS = 0.6 V, 27 C (gm/ID 0.937 to 26.81 /V)

vgs               0.7115 V          gate-source voltage
id_w          3.0759e-06 A/um       drain current over the drawn width
...
```

A kit without `libs.tech/combined/sky130.lib.spice` under `$PDK_ROOT`, a device other than `nfet` and `pfet`, or a corner that the library does not define is an error that lists what is there (the kits, the kit's MOSFET models, the library's sections). Errors print `intoc: error: ...` and give exit status 2.

### How a table is built

The kit's library takes about 4 s to load, so one ngspice process covers one device at one corner. Its deck holds one instance a length, each with its own drain source, and its control block loops over temperature with `option temp` and over VDS with `alter` on the drain sources. At each temperature and VDS one `dc` sweep of the gate covers all seven lengths, and a `.noise` run of each length follows at every 20 mV of VGS. ngspice 45 re-evaluates the models at each `option temp`, and a point at 85 °C or −40 °C agrees with a deck that sets `.temp` to eight digits. `taskset -c 0,1 build/venv/bin/python -m intoc gmid --jobs 2` built the six tables in 49.5 s, each process taking 15 to 18 s, and the command prints its own elapsed time. An error line from ngspice, a vector that is missing from a raw file, a short noise file or a NaN anywhere stops the build, and a table is only ever written whole. `make gmid` builds the tables when one is missing or older than `intoc/gmid.py`, `intoc/lookup.py` or `intoc/network.py`, and `make test` builds them before the tests. The sweep is `intoc/gmid.py`, and each point is reduced to its terminals with the MOSFET stamp of `intoc/network.py`, the same one that `intoc analyse` uses. The reading and interpolation are `intoc/lookup.py`.

BSIM4 in ngspice 45 computes its capacitances during a `dc` sweep as well, and the values saved there equal those of an `op` at the same bias to every printed digit. They are the intrinsic charge derivatives, though, without the overlap and junction terms, and ngspice's gm, gds and gmbs belong to the channel between the kit's series resistors (rsh·nrd and rsh·nrs, 6.33 Ω for the nfet and 21.35 Ω for the pfet at W = 10 µm). We therefore stamp every point as intoc's network does ("Devices at the operating point"), with the two inner nodes, and reduce it to the four terminals. The table's conductances are the DC term of that admittance and its capacitances the term in s, which is what ngspice AC measures at the terminals. The junctions' conductance is left out, as their leakage is left out of ID. It holds ngspice's gmin of 1 pS and would otherwise set gm/gds below about VGS = 0.2 V.

The drain noise is the current into an AC short. A CCVS of 1 Ω turns the current of each drain source into the output of the noise analysis, so `onoise` is √S_id directly and no other device's noise reaches it. The density is the model's total at that frequency, with thermal and flicker noise of the channel and the thermal noise of the series and body resistors.

| Column | Unit | Contents |
|---|---|---|
| `vgs` | V | gate-source voltage (VSG for the pfet) |
| `id_w` | A/µm | ngspice's channel current `id` over the drawn width, without the drain junction's leakage (about 1 pA at W = 10 µm) |
| `gm_id` | 1/V | gm at the terminals over ID |
| `gm_gds` | | gm over gds, both at the terminals |
| `gmbs_gm` | | gmbs over gm |
| `cgg_w` | F/µm | C_gg at the terminals: intrinsic cgg plus cgso, cgdo and cgbo, over W |
| `cgd_w` | F/µm | −C_gd at the terminals, the gate charge that one volt at the drain takes away: cgdo less the intrinsic cgd, over W |
| `cdd_w` | F/µm | C_dd at the terminals: intrinsic cdd plus cgdo and the drain junction's capbd, over W |
| `ft` | Hz | gm/(2π·C_gg) |
| `vth` | V | ngspice's `vth` at the point (\|VT\| for the pfet) |
| `sid_1k_w` | A²/Hz/µm | drain current noise density at 1 kHz over W |
| `sid_1meg_w` | A²/Hz/µm | the same at 1 MHz |

The series resistors matter most for short devices at high VGS. `studies/gmid/terminal_values.py` sweeps the nfet at tt and the pfet at ff as `intoc gmid` does and sets each table's values beside ngspice's raw ones at all 19005 points. gm at the terminals lies up to 18.6% (nfet) and 13.7% (pfet) below ngspice's channel gm, C_gg differs from the plain sum in the table above by up to 3.8% and C_dd by up to 15%, each at L = 0.15 or 0.18 µm, −40 °C and VGS near 1.8 V. The median point moves by 0.5% in the nfet's gm and by less than 0.1% elsewhere. The short pfet's C_gd nearly vanishes in saturation, because the model's intrinsic dQg/dVd cancels most of its overlap, and at ff and L = 0.15 µm it goes below zero (down to −0.29 fF at W = 10 µm). `cgd_w` can therefore be negative there.

### Lookup

```python
from intoc import gmid
table = gmid.load("nfet", "tt")
table.lookup("id_w", 15, 0.5)                   # at gm/ID = 15 /V, L = 0.5 µm, VDS = 0.6 V, 27 °C
table.at_vgs("cgg_w", 0.8, 0.35, vds=0.9, temp=85)
table.range(0.5)                                # least and greatest gm/ID there
```

Along VGS a row is held as a function of u = ln(ID/W·L). VGS(u) is a cubic Hermite with the exact slope 1/(gm/ID), ln(ID/W) is u − ln L, and every other column is a cubic Hermite in u with slopes from finite differences, in the logarithm for the columns that are positive (all but `vgs`, `vth`, `gmbs_gm` and `cgd_w`). Between the 10 mV steps this holds ID and gm to within 0.001% of an `op` of the same device. Between grid lengths the rows are blended at equal u, linear in ln L, and between grid VDS linear in VDS, also at equal u. A blend holds only the u that all of its rows hold, so off the grid the VGS range stops short of its ends (the nfet at 0.7 µm and VDS = 0.45 V holds VGS from 0.011 to 1.572 V at tt and 27 °C). The noise columns are held on their 20 mV points in the same way, and every VDS of the grid has them. The temperature must be one of the grid's, and a length, VDS, VGS or gm/ID outside what the table holds there raises `GmidError` with the range, so nothing is extrapolated.

`at_vgs` solves VGS(u) for u. `lookup` finds u where gm/ID equals its argument on the strong-inversion side of the gm/ID peak, and `range` gives the least (at the top of VGS) and greatest (the peak) gm/ID on that side. The pfet's gm/ID has a bump of up to 2.1 /V in moderate inversion (the largest at ff, 0.15 µm, −40 °C and 1.2 V), so some values are met three times above the peak. `lookup` then takes the crossing at the highest VGS.

The kit bins both devices at exactly the grid's lengths, and within a bin the threshold moves in a way that no blend of the two ends follows (at VGS = 0.5 V the nfet of 0.35 µm carries more current than either end of its bin). At equal VGS the blend therefore misses ID by several percent, and by 15% for the nfet of 0.35 µm below. At equal gm/ID, which is how a sizing uses the tables, ID/W holds to 0.6% at the three lengths below. The figures come from `tests/test_gmid.py` (tt, 27 °C, VDS = 0.6 V unless given):

| Device and length | ID at equal VGS | ID/W at gm/ID = 10 and 15 /V | VGS at equal gm/ID |
|---|---|---|---|
| nfet, 0.7 µm | −1.8% (VGS 0.7234 V) | −0.09%, −0.25% | +1.3 mV |
| nfet, 0.35 µm | −14.8% (VGS 0.7234 V) | +0.32%, +0.51% | +10.7 mV |
| pfet, 0.7 µm | +8.6% (VSG 0.9123 V, VSD 0.45 V) | −0.44%, −0.51% | −5.2 mV |

### Checks against ngspice

`tests/test_gmid.py` holds the tables against ngspice runs of their own. At grid lengths and between VGS steps (nfet 0.5 µm and pfet 1 µm at tt and 27 °C, nfet 2 µm and pfet 0.25 µm at ss and 85 °C from a deck with `.temp`), ID from `op` and gm, cgg, cgd and fT from AC at 1 MHz agree within 0.001%, gds within 0.03% and cdd within 0.19%. The nfet of 0.5 µm at VGS = 0.7234 V and VDS = 0.6 V gives 36.60 µA and 520.0 µS both ways. The noise is checked by a second route, `onoise` across a noiseless load resistor divided by |Z|² at the drain from AC, and agrees within 0.02% at 1 kHz and 1 MHz (the nfet of 0.5 µm at VGS = 0.81 V holds 1.363e-20 and 4.422e-23 A²/Hz/µm).

The nfet's current at VGS = 1.5 V falls from −40 to 85 °C at every length and VDS of the grid, and VT falls for both devices. The pfet's |VT| is near 1 V (0.99 V at 0.5 µm and 27 °C), so at VSG = 1.5 V its current still rises with temperature everywhere on the grid. It falls only near VSG = 1.8 V with VSD of 0.1 and 0.3 V. ff gives more current than tt, and tt more than ss.

## Sizing

```
intoc size cs --source-resistance R --load C --gain A --bandwidth F [--noise V] [--corner tt] [--temp 27]
intoc size colamp [--cells NETLIST] [--bench DECK] [--length 0.5] [--ratio K] [--settle T] [--noise V]
                  [--supply I] [--margin 0.15] [--jobs N]
```

`intoc size cs` sizes an NMOS common-source stage with a resistor load, the lesson's stage, from the nfet table at the corner and temperature given. The output sits at 0.9 V, so the resistor drops 0.9 V and the gain is (gm/ID)·0.9 V/(1 + (gm/ID)·0.9 V/(gm/gds)). For each length of the table and each gm/ID that reaches the gain, the time-constant sum Rs·(Cgs + Cgd·(1 + A)) + (A/gm)·(CL + Cdd + Cgd·(1 + 1/A)) is a·W + b/W + c, and the least W that brings it to the bandwidth asked for is solved directly. The stage with the least current is kept. The input-referred density at 1 MHz (the device, the resistor and the source) must meet `--noise` where it is given. A target below the source resistance's own √(4kTR) is refused with that figure, because no device can help it (100 kΩ alone gives 40.71 nV/√Hz at 27 °C). The sized stage is then biased with v(out) at 0.9 V by a DC sweep of its gate, as the lesson's is, because in weak inversion a few mV of VGS move the current by tens of percent and the table's VGS belongs to a 10 um device, and intoc analyses it. For the lesson's targets (`intoc size cs --source-resistance 100k --load 50f --gain 7.3 --bandwidth 8.5meg`) it suggests a 0.714/0.15 um device at 1.41 uA and gm/ID 18.3 (18.14 at the operating point), with 638.6 kΩ. The gain is 9.404 from the table and 9.402 from intoc, the bandwidth 8.502 MHz against the 8.5 MHz asked for, and the density at 1 MHz 127.9 nV/√Hz against 129.0 nV/√Hz from ngspice's `.noise`.

`intoc size colamp` sizes the column amplifier's input quad and tail around its drawn bias. The model, the suggestion and its comparison with the drawn design are in `studies/sizing/README.md`. In short, it runs intoc on the drawn netlist at nine corner and temperature points to learn the reference's current, the Cf unit and the mirror ratios there, picks the least tail and the fastest-settling input width that meet settling with the tail 3σ low, noise and supply at every point, writes the sized netlist and runs intoc on it at the same nine points. Its settling, noise and supply targets are the specification's unless `--settle`, `--noise` or `--supply` is given. It prints the suggestion beside the drawn design, then a row a point with the tables' gm/ID beside ngspice's, the model's settling, noise and supply, the settling from the sized netlist's own tail and bandwidth, and the dominant node.

`tests/test_sizing.py` holds both kinds: the model's figures on a flat device by hand, the settling, supply and noise targets just either side of the chosen tail, the slow point deciding in either order, the table's gm/ID at the chosen size against ngspice's operating point (5% at ss, −40 C, finding R2 of the review), the model's supply and tail against the sized operating point, the drawn design's settling against the `step` bench and its noise against the `noise` bench at tt, the common-source stage's gain, bandwidth, gm/ID and density against intoc and ngspice, a target out of reach, garbled netlists and missing tables.

## Devices at the operating point

intoc parses the netlist itself (R, C, L, D, G, E, V, I, M and X cards, `.param`, `.subckt`, `.include`, `.lib`) to check it and to find the nodes, and hands ngspice the same deck. ngspice then lists the circuit with every subcircuit expanded, kit cells included (`listing e`), and one `op` run prints the small-signal value of every device. intoc never evaluates a kit model itself.

| Device | Stamp |
|---|---|
| R | 1/R at the device temperature: ngspice's `resistance` times (1 + tc1·ΔT + tc2·ΔT²) from the instance or its model and tnom, over m |
| C | ngspice's `capacitance`, which includes m; a capacitor of 1 F or more is a short (see below) |
| L | a branch with −L in C; an inductor of 1 H or more is left open (see below) |
| G, E | the linear VCCS and VCVS |
| D | gd and cd at the operating point, for a D card with its own `.model` and for the kit's diodes (the pixel's photodiode). The model's rs/(area·m) is stamped at the anode, with the junction behind it, unless it is below 1 mΩ, as the kit's 9.81e-10 Ω·µm² over the area is |
| M (BSIM4) | gm, gds, gmbs and the full charge matrix, plus overlap, junction and series terms |

ngspice reports BSIM4's intrinsic capacitances as the charge derivatives dQi/dVj, so cgs, cgb and cdb come out negative in saturation and the matrix is not symmetric. intoc stamps that matrix as it is, with the source row and the bulk column completed from charge conservation, and adds cgso, cgdo and cgbo between the gate and the other terminals and capbd and capbs to the bulk. A device in the reverse mode (vds < 0 as ngspice reports it) has its drain and source exchanged in the intrinsic part. The kit's MOSFETs carry rsh·nrd and rsh·nrs in series with drain and source (about 34 Ω for a 2 um nfet). The gm and gds that ngspice reports belong to the channel inside them, so intoc stamps the two resistors and puts the channel between two internal nodes. Without them the stage's gain would be gm·(RD∥ro), which for the lesson's stage at its own bias (gm 322.8 µS, ro 62.64 kΩ from `intoc lesson`) is 7.380, 0.9% above the 7.315 that intoc and ngspice AC give. `tests/test_lesson.py` holds both gains within 1% of gm·(RD∥ro) and within 0.05% of the stage degenerated by the two resistors. The body resistor network (rbodymod 1, 50 Ω) is taken as one bulk node.

On the lesson's nfet (W/L 2/0.15, gate at 0.75 V, drain held at 1.122 V by a source), the gate capacitance from intoc's network is 2.358 fF at 1 MHz, the same as ngspice AC. The review quoted 2.14 fF for this case. Our runs give that figure only with the gate between 0.60 and 0.65 V (2.10 and 2.20 fF, drain at 0.9 V), so it does not hold at 0.75 V. The stage of "Poles, zeros and the Miller effect" with the same bias gives, from `tests/cases/stages/lesson_*.spice` (`intoc analyse CASE --input vin --output out --control g`):

| 20 fF capacitor | intoc, solved | ngspice AC | Miller estimate | time-constant sum | dominant node |
|---|---|---|---|---|---|
| absent | 92.95 MHz | 92.95 MHz | 672 MHz | 84.9 MHz | out (69% of T) |
| gate to ground | 50.27 MHz | 50.27 MHz | 71.2 MHz | 41.1 MHz | g (66%) |
| gate to drain | 8.945 MHz | 8.945 MHz | 10.07 MHz | 8.86 MHz | g (90%) |

The Miller multiplier is 6.785 in all three. The lesson's own figures (8.51, 51.2 and 98.9 MHz) belong to its bias of 0.7815 V, and `intoc lesson` compares the stage with them at that bias (see "The lesson's stage").

## Floating nodes

A switched-capacitor summing node with its switch open has no DC path: only gmin on the switch's junctions (1e-12 S) and the channel's 1e-20 to 1e-14 S hold it. The operating point needs a path, and the benches give it one with a 1 TH inductor from `xdut.x` to `fb`. intoc leaves every inductor of 1 H or more open in the small-signal network, because stamped as a short it would tie `x` to `out`. The counterpart is a capacitor of 1 F or more, which intoc stamps as a short (a 0 V branch). A bench that biases an open-loop amplifier with 1 TH from the output to the inverting input and couples its AC input through 1 TF gets the open-loop response that way.

Nodes tied together by a resistor-like conductance (both G_ij and G_ji at least 1 nS) or by a source branch (a V or E source, an inductor below 1 H, a shorted capacitor) form one cluster, such as `x` and the internal drain node of the switch on it. A source branch to ground holds its cluster, so a source counts as a DC path only where it reaches ground or a node that has one. Any other cluster whose capacitance over its DC conductance to everything else exceeds 10 ms is floating. Its voltage is then the capacitive divider of its neighbours (charge conservation), and intoc removes it from G and C before anything else is computed. A source branch inside a floating cluster, such as a 0 V current probe in series with Cf, stays as a constraint, and the charge is conserved over the nodes it joins. A floating node without capacitance is an error that names it, and so is a node that no resistor, inductor, source, junction or channel connects to ground at all.

On the column amplifier in the amplify phase (the noise bench at tt, `intoc analyse build/bench/noise.spice --input vpix --output out --control xdut.x`), `x` and the switch's drain node are reduced, and the solved bandwidth is 867.9 kHz against 867.5 kHz from ngspice AC (default mid-band 8.986 kHz). The output node's time constant is 165 ns, against CL,eff/(β·Gm) from the hand calculation in the colamp design note (section "Sizing"). The Miller estimate is not defined there, since the control node floats.

The bias nodes hold most of T on that run. `vbn` (193 kΩ, 1.76 pF) and the PMOS mirror gate of the reference (460 kΩ, 0.73 pF) carry 35% of T each, and the output node 17%, so the time-constant sum reads 166 kHz. Their poles weigh almost nothing, and the bandwidth belongs to `out`:

| Figure | intoc | ngspice AC |
|---|---|---|
| dominant node, participation | `out`, 0.909 (`in` 0.115) | |
| dominant pole, weight, term of D | 898.6 kHz, 1.28, 227.6 ns | |
| largest τ_i | `xdut.vbn`, 0.354 of T | |
| doublets (weight) | 285.3 kHz (4.5e-5), 1.421 MHz (2.5e-4), 7.544 MHz, 8.188 MHz, 14.31 MHz | |
| delay estimate 1/(2πD) | 731.2 kHz | 867.5 kHz |
| time-constant sum 1/(2πT) | 166.2 kHz | 867.5 kHz |
| solved bandwidth | 867.9 kHz | 867.5 kHz |

The delay estimate lands 16% low and the dominant pole alone 3.6% high. The 4.674 MHz pole weighs −0.29, so the dominant pole carries more than its own time constant into D.

## The reference

`intoc/check.py` runs ngspice AC on the same deck with the input source's AC magnitude set to 1 and every other source's to 0. Inside one control block it reads the gain at the mid-band frequency, sweeps three decades at a time at 10 points a decade until the gain is 3 dB down, and then narrows the bracket ten-fold a run on a grid of 11 points until its ends are 1 ppm apart. Each AC run repeats the operating point (about 40 ms on the column amplifier), so a grid a run needs eight runs on that deck where a bisection by single points took 26. ngspice prints a vector into a command with six digits only, so each frequency is written out as a six-digit mantissa and three single digits. With a control node the same run gives −v(out)/v(ctrl) at the mid-band frequency, which the tests hold against the Miller multiplier.

In the reference each capacitor that intoc shorts (1 F or more) is set by `alter` to a value whose impedance at the mid-band frequency is 1e-6 of the impedance across it. A 1 TF coupling swamps the conductances beside it, and ngspice then loses them: behind 1 kΩ, `ota_open_loop_1k.spice` gave 76.35 kHz against intoc's 77.36 kHz, and its own decade sweep 1.30 kHz. The impedance across the capacitor is taken with the DC-path inductors at their own value, as ngspice has them, because an open-loop amplifier feeds its output back through the 1 TH to the node and lowers the impedance there by its gain. Taken with the inductor open, the nested-Miller amplifier below was given 9.7 nF, its loop through the 1 TH closed with a gain of about 5, and ngspice read 58.8 Hz against 9.617 Hz. With the inductor counted it gets 52 mF, and the two agree to 7 ppm.

### The check against ngspice

The solved bandwidth and the mid-band gain must agree with ngspice AC within 0.5%. Where they do not, the report ends with `intoc's network does not match ngspice AC`, the JSON carries both figures, their errors and the verdict under `agreement`, and the exit status is 1. The small-signal network is then not the one that ngspice solves, which happens with a device outside its model, a junction left out or a bias that makes no sense. `tests/cases/bad/off_nfet.spice` pushes 1 A into an nfet whose gate is at 0 V. ngspice puts `out` at 16.5 kV there, and intoc solves 76.06 kHz against ngspice's 201.4 MHz, with a mid-band gain 14% apart, and exits 1 (`tests/test_intoc_agreement.py`). A caller that wants the figures in spite of a mismatch reads the JSON, as the `predict` bench of sign-off does, so the specification's 10% row on the prediction keeps its meaning. Every stage case agrees within 0.004% (the largest is `folded_cascode.spice`) except `kit_diode_load.spice` at 0.036%, and the colamp noise bench within 0.047%. The kit's diodes carry 9.81e-10 Ω·µm² over their area in series, which intoc leaves out. ngspice stamps it (4.1e9 S for the forward diode of 4 µm² in that case) and its AC loses digits on it. There its impedance at `out` lies 1.22 Ω (0.036%) above 1/gd from its own `op`, where a D card without rs agrees exactly.

intoc starts ngspice once for an analysis, in pipe mode, and drives it a step at a time: the expanded listing, then one `op` with every small-signal value printed, then the reference. ngspice runs with its HOME in the run folder. Its command history (about 170 lines a run) stays there, and the user's home is left alone. The kit's library loads in about 4 s, which is most of an analysis. `make bench` times `intoc analyse` on the colamp noise bench against one ngspice AC sweep of the same deck (50 points a decade from the mid-band frequency to the decade above the bandwidth, 8.986 kHz to 898.6 kHz at tt), in five paired runs, and prints the median ratio. It is a benchmark and gates nothing. Run under `taskset -c 4,5` on the 8-core machine, with a load average of about 1.9 from other work, the command behind it (`build/venv/bin/python studies/intoc_speed/speed.py build/bench/noise.spice --input vpix --output out --control xdut.x`) gave a median of 1.25, single ratios from 1.16 to 1.32 and 4.4 to 4.9 s an analysis, above the 1.2 that the architecture document expects.

## Modules

| Module | Role |
|---|---|
| `intoc/netlist.py` | parses the netlist and expands its own subcircuits; kit files are left to ngspice |
| `intoc/ngspice.py` | runs ngspice in batch or as one session, and turns its failures into errors |
| `intoc/oppoint.py` | the expanded device list and one `op` with every value that the network reads |
| `intoc/network.py` | the stamps, G and C |
| `intoc/analysis.py` | every figure of "What it computes" |
| `intoc/check.py` | the ngspice AC reference and the agreement verdict |
| `intoc/stage.py` | one stage from netlist to reference, and the report as text, JSON and plot |
| `intoc/gmid.py`, `intoc/lookup.py` | the tables' build and their reading |
| `intoc/sizing.py`, `intoc/colamp_sizing.py` | the common-source sizer, and the column amplifier's model |
| `intoc/paper.py`, `intoc/lesson.py` | the two reference stages |
| `intoc/cli.py` | the command line only, which no other module imports |

The column amplifier's model finds its devices by their connections in the block's netlist: the input quad by its gates on the OTA's inputs, the tail by the quad's common source, the recycling mirrors by their diodes on the input drains, the load mirror by the cascode above it, and Cf as the capacitor from the summing node to a port of `colamp` other than its input. A renamed device is sized all the same, and a netlist whose devices do not fit these roles is refused with the role that failed. The settling, noise and supply targets are read from the specification (`signoff/colamp.limits.toml`).

## Tests

| File | What it holds |
|---|---|
| `tests/test_intoc_stages.py` | on every case in `tests/cases/stages`: T = b1 = −Σ1/p to 0.1%, τ_i = Σ_k τ_k·π_ik on every row, D against the first moment where nothing lies near or below the mid-band frequency, the Miller multiplier against ngspice's −v(out)/v(ctrl), every estimate printed beside ngspice AC and the solved bandwidth within 0.1% of it, the polynomial roots against the eigenvalues, the summing node against its hand pole (with and without a 0 V probe), and each case that must fail |
| `tests/test_intoc_dominant.py` | the dominant node in both orders (a weak and a strong path from a slow bias node), the essay's stage from 10 Ω and 100 kΩ, two drain resistors on `out`, and D against hand values: one pole and one zero, the repeated pole (group weight 1, term 2 µs), a complex pair with a real pole, a bypassed source resistor and an AC-coupled gate at 100 kHz (10.0 ns) |
| `tests/test_intoc_model.py` | the lesson stage without its capacitor within 2% of ngspice AC, the gate capacitance, charge conservation and the reverse mode of the MOSFET stamp, the kit resistor at 85 °C against its own current |
| `tests/test_intoc_analysis.py` | the floating time, resistor-like conductance, DC-path inductance, short capacitance, doublet weight and share, mid-band, zero-delay and eight-pole cross-check limits just either side, the dominant node and slowest pole in both orders, the repeated-group limit for two, three and four poles, groups of unequal size in both orders, a four-fold cluster equal to rounding at the edge of a wide group kept whole, the merging limit of a pair just either side, the complex-pair limit, the participation tie limit in both orders, a 0 V probe inside a floating cluster, the shifted solve on a singular G, the bisection on an RC |
| `tests/test_intoc_poles.py` | two, three and four equal sections as one repeated group (weight 1, term n·τ, bandwidth f_p·√(2^(1/n) − 1)), the expansion limit with a residue scaled by 1 ± 0.9e-6, 1 ± 1.1e-6 and 1 ± 2e-6, swapped left vectors in both orders, 24 fast nodes whose four equal ones a wide group used to cut, weighed as one group with the expansion within 1e-6, the kinds of the repeated, complex and fast-node cases under 20 draws of G and C moved by a few eps and in a subprocess under the Nehalem kernel and the host's own |
| `tests/test_intoc_mid_band.py` | the flatness, weight-at-DC, zero-gain, short and open limits just either side, the default a hundredth of the pole, the step below a zero, six decades that never flatten, an AC-coupled stage without `--mid-band`, the altered capacitance by hand |
| `tests/test_intoc_agreement.py` | the 0.5% limit on bandwidth and gain just either side in both senses, a bandwidth found on one side only, every stage case matching, and the 1 A off nfet with exit status 1 |
| `tests/test_intoc_amplifiers.py`, `tests/test_intoc_participation.py` | the three amplifiers as above, and the participation against a second solve |
| `tests/test_paper_stage.py` | each figure of `intoc paper` within 1% of the essay's and against a hand calculation or ngspice AC, the Miller estimate against the essay's second netlist, the 1% limit just either side, the pole ratio in either order, and a miss, a missing deck, a deck without its collector and a third pole through the command line |
| `tests/test_lesson.py` | the lesson's stage at the bias that `intoc lesson` finds: the solved bandwidth within 2% of ngspice AC in all three cases, the dominant nodes, the time-constant estimate against the lesson's 8.45 MHz and the Miller estimate by hand, v(out) within 1 mV of 0.9 V from a second `op`, VIN within 20 mV of the lesson's, the gain from g to out against gm·(RD∥ro) and the degenerated stage, the gate capacitance against ngspice AC and the lesson's Cgs + Cgd, the lesson's 50-point grid against its own digits, the 1 mV bias limit just either side, a cut or garbled bias output, and a missing kit, a narrow nfet, a low supply and a deck without `cf` through the command line |
| `tests/test_gmid.py` | the tables that `make gmid` builds: ID and gm within 0.5% of `op` and AC at grid lengths between VGS steps (tt at 27 °C, ss at 85 °C from a deck with `.temp`), gds and the capacitances within 1%, the lengths between the grid's at equal VGS and, against a 1 mV sweep, at equal gm/ID (1%), both noise densities against a noiseless load within 2%, the temperature and corner sense, lookup against at_vgs, gm/ID, length, VDS, VGS and temperature just inside and outside the grid, the highest crossing on the pfet's gm/ID bump, the peak first or later, a missing, garbled, truncated, NaN, incomplete or other device's table and a cut raw or noise file, and `nokit`, an unknown device and corner, `--jobs 0` and a lookup through the command line |
| `tests/test_sizing.py` | `intoc size` as above, and a renamed input device found by its connections |
| `tests/test_intoc_operating_point.py` | the operating point at the head of the report against ngspice's own print, the instance names, VDS − VDSAT in either mode |
| `tests/test_intoc_new_user.py` | `.png` added to a plot's name (a netlist's name included, which stays untouched), a plot into a missing folder refused before the analysis, a lookup for the kit `nokit`, and a noise target just below and above the source resistance's own 40.71 nV/√Hz |
| `tests/test_intoc_colamp.py` | the column amplifier in the amplify phase as above |
| `tests/test_predict.py` | the `predict` bench of sign-off: its deck with the corner's header and the cells in place of its own copies, the absolute and signed error for a prediction 10% high and low, the 50 mV operating-point limit just either side, a bench without its inductor, and one run at tt whose bandwidths lie within 0.5% of a plain AC sweep of the same deck |
| `tests/test_ngspice_session.py` | one ngspice start for an analysis, a step longer than a pipe holds, a process that stops mid-step, ngspice's reason quoted with its error line |
| `tests/test_intoc_errors.py`, `tests/test_intoc_reference.py` | every bad input through the command line, and the ngspice reference against exact RC figures |
| `tests/test_intoc_diodes.py` | a D card with its own model (`diode_load.spice`) and the kit's `sky130_fd_pr__diode_pw2nd_05v5` (`kit_diode_load.spice`) matching ngspice AC, gd and cd against the model by hand, the series resistance through area, m and temperature and its 1 mΩ limit just either side, missing or garbled model values, and a title that reads like a card |

Open-loop stages biased through 1 TH and 1 TF (`ota_open_loop.spice`, `inverting_ac.spice`) are stage cases like the others, so the invariants and the comparison with ngspice AC cover them.

The planted fault `intoc_wrong_sign` (`tests/faults/intoc_wrong_sign.patch`) flips the sign of the overlap and junction capacitances between their terminals. Sign-off's faults check runs the lesson test on the patched copy, which then solves 164 MHz against ngspice's 92.9 MHz and fails. Two more run `tests/test_paper_stage.py` on the essay's stage: `intoc_source_gain` takes the gain from the source as the Miller multiplier (144.7 from 1 kΩ against 182), and `intoc_no_output_node` leaves the capacitors from the output node to ground out of the time-constant sum (12 MHz against 1.49 MHz with 20 pF at the collector).

## Known misses

One stage case fails a test and stays in as an expected failure (`MISSES` in `tests/stagetools.py`), and so do one test of the lesson's stage and one of the colamp's `predict` bench. `ota_open_loop_1k.spice`, a miss until the reference set its 1 TF by `alter`, now agrees with ngspice within 1.2e-6 (77.355 kHz both ways).

| Case | Test | What happens |
|---|---|---|
| `two_drains.spice` | polynomial roots against the eigenvalues | the polynomial formed from traces of powers loses the THz roots of six poles spread from 116 MHz to 18 THz (3.9 THz against 17.5 THz). The listed poles are the eigenvalue ones, and T = −Σ1/p holds on them. |
| lesson stage, 20 fF from gate to drain | Miller estimate within 1% of the lesson's 9.237 MHz (`tests/test_lesson.py`) | intoc gives 9.433 MHz. Its multiplier bridges only the capacitance from g to out, and the kit's own gate-drain capacitance (0.49 fF) hangs on the internal drain node behind the 34 Ω drain resistor, so it is never multiplied. |
| `predict` bench without the 1 TH inductor from `x` to `out` | the bench fails and names `out − vref` at the operating point (`tests/test_predict.py`) | the bench fails, but intoc stops first. At that operating point its pole expansion misses H at 1.58 THz by 3e-6 to 8e-6 of the gain, beyond 1e-6, depending on the BLAS kernel, so the message names the expansion. |
