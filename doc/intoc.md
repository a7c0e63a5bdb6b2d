# intoc

intoc reads one stage of a SPICE netlist, takes its operating point from ngspice, and tells us which node owns the bandwidth. For every node it gives the resistance to ground, the capacitance that node sees and their product, the node's time constant. It adds the Miller estimate at the control node, the open-circuit time-constant sum, the poles of the network and the solved −3 dB bandwidth, and it prints each estimate beside the −3 dB frequency that ngspice AC finds on the same deck.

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
| `--mid-band` | the frequency whose gain the −3 dB point is taken against (1 kHz) |
| `--json` | the same figures as JSON on stdout, for scripts |
| `--plot` | a PNG with the Bode plot (both estimates and the ngspice point marked) and the pole map |
| `--keep` | keep the ngspice run folders |

A bad netlist, an unknown element, a node without a DC path, a missing ngspice or a node that is not in the deck stops the command with one line `intoc: error: ...` and exit status 2, and nothing is written.

## What it computes

The stage is linearised at its operating point into the modified nodal pair G and C, (G + sC)·x = b·u with the output y = cᵀx. Every figure comes from that pair.

| Figure | Definition |
|---|---|
| node resistance R_i | [G⁻¹]_ii, with every capacitor open and the input source zeroed |
| node capacitance C_i | the capacitance at node i, each bridging capacitance weighted by (1 − v_j/v_i) at the low-frequency gains with node i driven |
| node time constant | τ_i = R_i·C_i; the dominant node has the largest |
| Miller multiplier A | −v_out/v_ctrl at low frequency, the gain from the control node, never the gain from the source |
| Miller estimate | 1/(2π·R_ctrl·C_M), C_M = C_ctrl,ground + C_bridge·(1 + A) |
| time-constant sum T | Σ C_k·R_k0, one solve of G for each capacitive element |
| b1 | tr(G⁻¹C), the first coefficient of det(G + sC)/det(G) |
| poles | p = s0 − 1/μ from the eigenvalues μ of (G + s0·C)⁻¹C, with a real shift s0 of −2π·1 Hz |
| bandwidth | the upper −3 dB frequency of \|H(j2πf)\| against \|H\| at the mid-band frequency, bisected on log f to 1 ppm |

The node time constants add up to T exactly, so each node's share of T is printed with it. T equals b1 and −Σ1/p, which the tests hold to 0.1% on every case. That is a trace identity, so it checks the arithmetic and not the device model. The device model is checked against ngspice AC (see below).

For up to eight poles the polynomial det(G + sC) is also formed (from traces of powers of the shifted matrix, without eigenvalues) and rooted with `numpy.roots`. Poles a few hundred thousand times apart, such as a MOSFET's internal drain node next to a MHz pole, agree only to about 1e-4 that way, and the listed poles are the eigenvalue ones.

A complex pair, a repeated pole (two within 1e-5 of each other) and a right-half-plane pole are named as such in the pole list.

## Devices at the operating point

intoc parses the netlist itself (R, C, L, G, E, V, I, M and X cards, `.param`, `.subckt`, `.include`, `.lib`) to check it and to find the nodes, and hands ngspice the same deck. ngspice then lists the circuit with every subcircuit expanded, kit cells included (`listing e`), and one `op` run prints the small-signal value of every device. intoc never evaluates a kit model itself.

| Device | Stamp |
|---|---|
| R | 1/R at the device temperature: ngspice's `resistance` times (1 + tc1·ΔT + tc2·ΔT²) from the instance or its model and tnom, over m |
| C | ngspice's `capacitance`, which includes m |
| L | a branch with −L in C; an inductor of 1 H or more is left open (see below) |
| G, E | the linear VCCS and VCVS |
| D | gd and cd at the operating point (the pixel's photodiode) |
| M (BSIM4) | gm, gds, gmbs and the full charge matrix, plus overlap, junction and series terms |

ngspice reports BSIM4's intrinsic capacitances as the charge derivatives dQi/dVj, so cgs, cgb and cdb come out negative in saturation and the matrix is not symmetric. intoc stamps that matrix as it is, with the source row and the bulk column completed from charge conservation, and adds cgso, cgdo and cgbo between the gate and the other terminals and capbd and capbs to the bulk. A device in the reverse mode (vds < 0 as ngspice reports it) has its drain and source exchanged in the intrinsic part. The kit's MOSFETs carry rsh·nrd and rsh·nrs in series with drain and source (about 34 Ω for a 2 um nfet). The gm and gds that ngspice reports belong to the channel inside them, so intoc stamps the two resistors and puts the channel between two internal nodes. Without them the lesson stage's gain came out 0.8% high. The body resistor network (rbodymod 1, 50 Ω) is taken as one bulk node.

On the lesson's nfet (W/L 2/0.15, gate at 0.75 V, drain held at 1.122 V by a source), the gate capacitance from intoc's network is 2.358 fF at 1 MHz, the same as ngspice AC. The review quoted 2.14 fF for this case. Our runs give that figure only with the gate between 0.60 and 0.65 V (2.10 and 2.20 fF, drain at 0.9 V), so it does not hold at 0.75 V. The stage of "Poles, zeros and the Miller effect" with the same bias gives, from `tests/cases/stages/lesson_*.spice` (`intoc analyse CASE --input vin --output out --control g`):

| 20 fF capacitor | intoc, solved | ngspice AC | Miller estimate | time-constant sum | dominant node |
|---|---|---|---|---|---|
| absent | 92.94 MHz | 92.95 MHz | 672 MHz | 84.9 MHz | out (69% of T) |
| gate to ground | 50.26 MHz | 50.26 MHz | 71.2 MHz | 41.1 MHz | g (66%) |
| gate to drain | 8.944 MHz | 8.944 MHz | 10.07 MHz | 8.86 MHz | g (90%) |

The Miller multiplier is 6.785 in all three. The lesson's own figures (8.51, 51.2 and 98.9 MHz) are at its bias of 0.7815 V on ngspice 42, so they are not compared here.

## Floating nodes

A switched-capacitor summing node with its switch open has no DC path: only gmin on the switch's junctions (1e-12 S) and the channel's 1e-20 to 1e-14 S hold it. The operating point needs a path, and the benches give it one with a 1 TH inductor from `xdut.x` to `fb`. intoc leaves every inductor of 1 H or more open in the small-signal network, because stamped as a short it would tie `x` to `out`.

Nodes tied together by a resistor-like conductance (both G_ij and G_ji at least 1 nS) form one cluster, such as `x` and the internal drain node of the switch on it. A cluster whose capacitance over its DC conductance to everything else exceeds 10 ms is floating. Its voltage is then the capacitive divider of its neighbours (charge conservation), and intoc removes it from G and C before anything else is computed. A floating node without capacitance is an error that names it, and so is a node that no resistor, inductor, source, junction or channel connects to ground at all.

On the column amplifier in the amplify phase (the noise bench at tt, `intoc analyse build/bench/noise.spice --input vpix --output out --control xdut.x`), `x` and the switch's drain node are reduced, and the solved bandwidth is 867.8 kHz against 867.4 kHz from ngspice AC. The output node's time constant is 165 ns, against CL,eff/(β·Gm) = 159 ns from the design note. The Miller estimate is not defined there, since the control node floats.

Note that the bias nodes dominate T on that run. `vbn` (193 kΩ, 1.76 pF) and the PMOS mirror gate of the reference (460 kΩ, 0.73 pF) carry 35% of T each, and the output node 17%. Their poles (285 and 899 kHz) are nearly cancelled by zeros on the way to `out`, so the time-constant sum reads 166 kHz where the stage has 868 kHz. The node table shows this directly, and the dominant node it names is `xdut.vbn`.

## The reference

`intoc/check.py` runs ngspice AC on the same deck with the input source's AC magnitude set to 1 and every other source's to 0. Inside one control block it reads the gain at the mid-band frequency, steps up by decades until the gain is 3 dB down, and bisects on log f to 1 ppm with one single-frequency AC run a step. ngspice prints a vector into a command with six digits only, so the frequency is written out as a six-digit mantissa and three single digits. With a control node the same run gives −v(out)/v(ctrl) at the mid-band frequency, which the tests hold against the Miller multiplier.

## Tests

| File | What it holds |
|---|---|
| `tests/test_intoc_stages.py` | on every case in `tests/cases/stages`: T = b1 = −Σ1/p to 0.1%, the Miller multiplier against ngspice's −v(out)/v(ctrl), every estimate printed beside ngspice AC and the solved bandwidth within 0.1% of it, the polynomial roots against the eigenvalues, the summing node against its hand pole, and each case that must fail |
| `tests/test_intoc_model.py` | the lesson stage without its capacitor within 2% of ngspice AC, the gate capacitance, charge conservation and the reverse mode of the MOSFET stamp, the kit resistor at 85 °C against its own current |
| `tests/test_intoc_analysis.py` | the floating time, resistor-like conductance, DC-path inductance and eight-pole cross-check limits just either side, the dominant node and slowest pole in both orders, the repeated-pole and complex-pair limits, the shifted solve on a singular G, the bisection on an RC |
| `tests/test_intoc_colamp.py` | the column amplifier in the amplify phase as above |
| `tests/test_intoc_errors.py`, `tests/test_intoc_reference.py` | every bad input through the command line, and the ngspice bisection against exact RC figures |

The planted fault `intoc_wrong_sign` (`tests/faults/intoc_wrong_sign.patch`) flips the sign of the overlap and junction capacitances between their terminals. Sign-off's faults check runs the lesson test on the patched copy, which then solves 164 MHz against ngspice's 92.9 MHz and fails.
