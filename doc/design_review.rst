Design review
=============

The architecture document went through one review before any design work, and a second, a third, a fourth and a fifth reading later added cases. Each row gives the failing case, its severity, the fix (or why there is none) and the test or run that covers it. A row whose test belongs to a part that is not built yet says so.

The runs named here are ``signoff run signoff/colamp.toml`` (sign-off, on the extracted column since the top cell was drawn, and on the schematic before), ``make study-sizing``, ``make bench`` and the project's tests under ``tests/``. Where a figure also stands in the colamp design note or in the intoc manual, a row refers to that section instead of repeating it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In the 3T order the column line rises at the pixel reset, so the output must fall. With ``vref`` at 0.4 V a 125 mV signal clips after a tenth of the range.
     - serious
     - Readout in the 3T order, ``vref`` at 1.35 V, output falling to about 0.35 V, PMOS reset switch at ``x``.
     - ``step`` bench at every corner and temperature in sign-off, on the extracted column. It prints the output at both ends of the step (``out_start_v`` and ``out_end_v``, in the design note's section "Figures after extraction").
   * - R2
     - A pfet_01v8 input pair reaches a gm/ID of only 14 to 18, and settling misses at ss.
     - serious
     - NMOS input devices (nfet_01v8, 10/0.5 um, gm/ID 23.5 at tt from ``make study-sizing``).
     - ``tests/test_sizing.py``: ``intoc size colamp`` sizes the input devices for a gm/ID of 28.1 at ss, -40 C from the nfet table, and ngspice's operating point of the sized netlist gives 28.7 there (limit 5%). ``tests/test_gmid.py`` holds the table's ID and gm within 0.5% of ngspice.
   * - R3
     - In a plain folded cascode the cascodes share a fixed current, so most of the step is slewed and settling misses, which also hides the half-tail fault.
     - serious
     - Recycling folded cascode with K = 3.
     - ``step`` bench at every corner after extraction (the design note's section "Figures after extraction"). The ``tail_half`` fault patches the OTA's schematic and layout script, and sign-off catches it by ``spec:settle`` on the extracted column (3.41 us at ss, -40 C, all twelve points outside). Before the top cell it was caught by ``spec:settle/schematic`` (3.29 us).
   * - R4
     - Settling and supply cannot both be met with the folded cascode over the PTAT current's spread.
     - serious
     - Recycling folded cascode at a tail of 5.92 uA (tt), with four bias branches at the reference current of 0.391 uA.
     - ``op`` and ``step`` benches at every corner, met after extraction: 17.45 uA at ff, 85 C and 1.705 us at ff_rc_high, -40 C (the design note's section "Figures after extraction").
   * - R5
     - In the amplify phase the summing node has no DC path, so an ``.op`` puts the OTA on a rail and every small-signal figure is taken on a railed OTA.
     - serious
     - A 1 TH inductor from ``xdut.x`` to ``fb`` in ``op``, ``loop`` and ``noise``. Each prints ``out - vref`` and voids its run beyond the limit in ``blocks/colamp/bench/limits.spice`` (the design note's section "Benches").
     - ``tests/test_benches.py``: the ``loop`` and ``noise`` decks without the inductor are void (about -1350 mV), 49 mV passes and 51 mV voids. In sign-off the figure stays well inside the limit (the design note's section "Benches"). The ``predict`` bench carries the same inductor and reads the same limit. ``tests/test_predict.py`` runs it without the inductor (-1350 mV, refused) and holds the limit at 49.9 and 50.1 mV.
   * - R6
     - intoc stamps BSIM4's transcapacitances as two-terminal capacitors and finds 122.9 MHz where ngspice gives 93.0 MHz.
     - serious
     - Full charge-based capacitance matrix (dQi/dVj as ngspice reports it, drain and source exchanged in the reverse mode) with overlap and junction terms, and the kit's rsh·nrd and rsh·nrs in series with drain and source.
     - ``tests/test_intoc_model.py``: the lesson stage without its capacitor solves 92.95 MHz against 92.95 MHz from ngspice AC (limit 2%), and the gate capacitance with the drain at AC ground is 2.358 fF both ways. The review's 2.14 fF is not reproduced at 0.75 V; our runs give it only with the gate between 0.60 and 0.65 V. The planted fault ``intoc_wrong_sign`` (overlap and junction capacitances of the wrong sign) solves 164 MHz and is caught by sign-off's faults check. At the lesson's own bias (``tests/test_lesson.py``, ``intoc lesson``) the three cases lie within 0.0002% of ngspice AC and within 0.06% of the lesson's 98.9, 51.2 and 8.51 MHz, and the gate capacitance is 2.401 fF both ways.
   * - R7
     - Integrated output noise divided by the gain reads 23 uV where the input-referred integral is 68.5 uV, so a design three times noisier would pass.
     - serious
     - Root sum of squares of each colamp device's input-referred integral, referred to the column line. ``noise_sum.py`` refers each device's output spectrum through the gain from ``in`` to ``out`` point by point, because ngspice's own per-device integrals refer to the pixel's supply.
     - ``tests/test_benches.py``: a linear deck whose answer is 68.5 uV by hand gives 68.25 uV, and 25.8 uV by output noise over gain.
   * - R8
     - intoc on colamp in the amplify phase has a singular G, and the dominant node comes out as ``x``.
     - serious
     - A node with no DC path at all is an error that names it. A floating node with capacitance is removed by charge conservation. Poles from the eigenvalues of (G + s0·C)⁻¹C with a real shift.
     - ``tests/test_intoc_stages.py``: ``no_dc_path.spice`` and ``floating_no_capacitance.spice`` fail naming their node, and ``summing_node.spice`` (no switch conductance, 1 TH inductor) gives its hand pole to 1e-6. ``tests/test_intoc_analysis.py``: the shifted solve recovers the finite pole of a singular G.
   * - M1
     - The offset bench printed a sigma under a name the locked row does not read.
     - minor
     - Print ``vos_mv`` once a sample and let sign-off compute the sigma.
     - The ``offset`` bench prints ``vos_mv`` once a sample, and sign-off gives the ``offset_sigma`` row 3.41 mV over 30 samples at tt on the extracted column (the design note's section "Offset"). ``tests/test_offset.py`` moves the figure by a planted 5 mV of either sign.
   * - M2
     - At 10 ohm the source-referred gain is within 1% of 182, so the source-gain fault is not caught there.
     - minor
     - Run the Miller-multiplier test at 1 kohm with a finite r_pi.
     - ``tests/test_paper_stage.py``: from 1 kohm with r_pi of 3.88 kohm, pinned by the essay's 144.7, the gain from base to collector is 182.05 and from the source 144.74. The test asserts that 144.74 is outside 1% of 182, and sign-off's faults check catches ``intoc_source_gain`` with it.
   * - M3
     - Delta out over delta in is -8 and fails the row's minimum.
     - minor
     - The ``step`` bench prints -(delta out)/(delta in).
     - ``step.gain`` meets the row after extraction, 7.939 to 7.971 (the design note's section "Figures after extraction").
   * - M4
     - A prediction 15% low would print -15 and pass a lone maximum by being negative.
     - minor
     - Print the absolute error, and the signed one under another name.
     - The ``predict`` bench prints ``bw_error_pct`` as the absolute difference and ``bw_signed_error_pct`` with its sign. ``tests/test_predict.py`` holds both for a prediction 10% high and 10% low. The sign-off figures are in the design note's section "Benches".
   * - M5
     - One ngspice start for each grid point makes the gm/ID build take about 5 minutes.
     - minor
     - One ngspice process for each device and corner.
     - ``intoc gmid`` runs six processes, and the command prints its own time in the CI log. The time of a build on two cores is in the intoc manual's section "How a table is built".
   * - M6
     - Two 7 um MIM units side by side exceed the column width.
     - minor
     - One stack of units along the column, beside the OTA.
     - ``colamp_caps`` is one stack of eleven 7 x 7 um units, 14.44 x 95.40 um, clean in DRC and LVS, and so is its three-column array at 15 um pitch (the design note's section "Layout"). The whole column puts it above the switch and the OTA, and the ``pitch`` row reads 14.62 um.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the 1 TH inductor in G, intoc sees ``x`` shorted to ``out``. The Miller multiplier becomes -1 and the time-constant sum describes the reset connection (about 23 ns) instead of the amplifier's CL,eff/(β·Gm).
     - serious
     - Use the inductor for the operating point only, remove floating nodes by charge conservation, and compute gains, time constants and b1 on the reduced network. Hold colamp's result against CL,eff/(β·Gm) at tt from the design note's hand calculation (section "Sizing").
     - ``tests/test_intoc_colamp.py`` on the noise bench at tt: ``x`` and the switch's internal drain node are reduced, the inductor is left open, and the output node's time constant and the solved bandwidth are held against the hand calculation and ngspice AC. The figures, and the bias nodes' share of T on that run, are in the intoc manual's section "Floating nodes".
   * - S2
     - A start-up row that times the rise to 90% of the current's own final value passes when the reference never starts, because the final value is then the leakage.
     - serious
     - Force the dead state, time the rise to a fixed current below the lowest live reference, and run at -40, 27 and 85 C.
     - The ``startup`` bench at every corner and at -40, 27 and 85 C, with a goal of 1 us on its slowest point (the times are in the design note's section "Start-up"). The planted fault ``startup_held_off`` stays below 0.1 uA through the 20 us window and fails the bench's own test at tt. Sign-off takes no goal as the check that catches a fault, so that test stands in. The ``ramp`` bench adds start-up from supply ramps of 1 us and 1 ms at the same twelve points, with a goal of 1 us from the ramp's end. On the extracted column the reference passes 0.1 uA before every ramp ends, and the held-off copy stays below it in both ramps (``startup_held_off_ramp``, caught by ``tests/test_ramp.py`` at tt). The figures are in the design note's section "Start-up". The figures first given here came from a study run with ``uic`` and are withdrawn (T2).
   * - S3
     - The ``pitch`` row reads one cell's width, and DRC sees one cell. A 14 um cell whose n-well reaches both edges passes, yet two columns at 15 um pitch leave 1.0 um between n-wells where 1.27 um is required.
     - serious
     - Check the column between neighbours. Every well, ring and implant stays far enough inside the side edges that the cell repeats at 15 um.
     - ``colamp_x3``, three whole columns at 15 um pitch, runs through DRC and LVS in sign-off, clean (132 devices, 17 ports), in place of the OTA's own array. The bias, capacitor and switch cells keep their arrays. The OTA leaves 1.39 um between n-wells and the bias 1.99 um. The ``pitch`` row reads 14.62 um from the column's GDS.

Checked and not a fault
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Claim
     - What was done
   * - The locked pending list cannot hold a row's ``ROW/schematic`` item.
     - Sign-off accepted ``colamp:spec:ROW`` rows while colamp had no layout, and judged each ``ROW/schematic`` item on its own. All seven were met on the schematic, and with the top cell drawn every binding row is met after extraction (the design note's section "Figures after extraction"), so none has a row.
   * - The reset-phase margin is the thinnest, near 60 deg.
     - The ``loop`` bench puts it at 68.7 deg or more at every point after extraction, and 70.3 deg on the schematic (the design note's section "Figures after extraction"). The lvt recycling mirror's pole sits higher than the architecture document's section "Budgets" assumed.
   * - Charge injection is stored and removed by the double sampling.
     - Not simulated by a bench yet. A reset-edge transient run for the size faults below (not in the repository) gives a pedestal of −4.56 mV at ``out`` at tt, and −2.95 to −6.50 mV from ss, −40 C to ff, 85 C.

Third reading
-------------

One reviewer ran the benches at the corners, at crossings and under the kit's mismatch models.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The reference sits in every column with 1/2 um devices and 59 mV across its resistor, so the tail's sigma is 14% at tt. At ss, -40 C two of 30 samples settle in 2.05 and 2.17 us, and at ff, 85 C 12 of 100 samples draw more than 20 uA.
     - serious
     - 4/4 um NMOS units, an 8:1 pair, a 4/16 um PMOS mirror and a tail of 15 units, with the resistor re-centred. Settling sized for the tail at -3σ. The tail's sigma and the settling with 13 of 15 units are in the design note's section "Column bias under mismatch".
     - Locked row ``settle_mismatch``: 30 samples at ss, -40 C, met after extraction with the slowest at 1.828 us (mean 1.650 us, sigma 0.067 us). ``tail_mismatch_tt.spice`` and ``tail_mismatch_ss_cold.spice`` in ``make study-sizing``, and the supply under 100 mismatch samples at ff, 85 C (``signoff sim``), to be kept in the crossing study. The figures of all three are in the design note's section "Column bias under mismatch".
   * - T2
     - The start-up study used ``uic``, which starts every node without an ``.ic`` at 0 V and kicks a reference that should stay dead, so both copies started.
     - serious
     - The ``startup`` bench forces the dead state through the initial operating point, voids a run above 1 nA at release and times a rising crossing of 0.1 uA. The ``uic`` study deck is removed and its figures withdrawn.
     - ``startup`` bench and its goal at twelve points. The fault ``startup_held_off``. ``tests/test_startup.py`` on a linear reference with hand figures.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - #
     - Minor case
     - Fix, or what covers it
   * - t1
     - The worst supply and settling points are crossings of process and resistor corners, not the locked corners.
     - Sign-off has ff with high resistors and capacitors as the corner ``ff_rc_high``, where settling is slowest without mismatch (E4). The rest of the crossing study is not built yet (``study:crossings`` in the pending list).
   * - t2
     - Offset sigma is about 2.9 mV, so the 2 mV stretch row will print unmet.
     - The ``offset`` bench gives 3.41 mV over 30 samples at tt on the extracted column, and 3.46, 3.33 and 3.42 mV at ss, ff and ff_rc_high (the design note's section "Offset"), so the row prints unmet.
   * - t3
     - The reset-phase margin needs the 2 pF load (60.7 deg with 1 pF, 50.6 deg with 0.5 pF).
     - The datasheet must state a minimum load. It is not written yet (``views:datasheet``).
   * - t4
     - Each fF from ``x`` to ``out`` costs about 0.84% of gain.
     - Cf sits at the OTA end of the capacitor stack, and the switch between the stack and the OTA. ``make across`` prints the extracted ``x``-to-``fb`` wiring of ``colamp_caps``, 0.968 fF, and fails above 1 fF (``tests/test_across.py`` holds the limit from both sides). The whole extracted column has 1.064 fF across Cf and 0.060 fF from ``x`` to ``out``, over the budget's 1 fF. About 0.9 fF of it lies inside the Cf unit and is matched in every Cin unit, and the gain row holds with 7.939 at ff_rc_high, 85 C (the design note's section "Column").
   * - t5
     - The summing node is never exactly floating, so a structural test in intoc misses it.
     - A cluster of nodes tied by resistor-like conductances floats when its capacitance over its DC conductance exceeds 10 ms. ``tests/test_intoc_analysis.py`` holds the limit from both sides and the summing node floating together with a node behind 536 ohm.

Fourth reading
--------------

intoc named the bias node ``vbn`` as dominant on colamp and stopped on open-loop amplifiers biased through a 1 TF input capacitor. The change finds the dominant node from the poles, their weights and their participations, adds the delay estimate, and runs ngspice once an analysis. One reviewer worked small networks through it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Participation as \|u·v\| names the collector of the essay's stage from every source, and ties ``out`` with the internal drain nodes of devices behind 34 ohm.
     - serious
     - π_ik = u_ik·(C·v_k)_i / (u_kᵀ·C·v_k), the part of pole k's time constant at node i.
     - ``tests/test_intoc_dominant.py``: the essay's stage names c (0.715) from 10 ohm and b (0.991) from 100 kohm, and ``two_drains.spice`` names ``out`` (0.934, each drain node 0.007). ``tests/test_intoc_stages.py`` holds τ_i = Σ_k τ_k·π_ik on every case. On colamp ``out`` takes 0.909 of the dominant pole (``tests/test_intoc_colamp.py``).
   * - U2
     - A repeated pole gives uᵀCv = 0 and an infinite weight. A complex pair weighed by 2·Re(τ) gives 13.3 ns where D is 30 ns.
     - serious
     - Complex weights and time constants, the two terms of a pair added, repeated poles weighed as one group from their invariant subspace.
     - ``tests/test_intoc_dominant.py``: the repeated pole is one group of weight 1.000 and term 2.000 us. The RLC pair with a 20 ns pole gives D = 30 ns, the pair 2/3 and 70/3 ns, the real pole 1/3 and 20/3 ns, as by hand.
   * - U3
     - D taken at DC against weights at the mid-band frequency: a bypassed source resistor at 100 kHz gives −0.8 ms, and an AC-coupled gate divides by zero.
     - serious
     - D sums Re(w_k·τ_k) over the poles above the mid-band frequency, and prints none where D ≤ 0.
     - ``bypassed_source.spice`` and ``ac_coupled_gate.spice`` both give 10.0 ns (15.92 MHz). ``tests/test_intoc_analysis.py`` holds the zero and the mid-band limits from both sides.
   * - U4
     - Source-held nodes exempted from the floating test: from 1 kohm the input floats again, an inverting stage behind 1 TF stops as singular, and a 0 V probe makes a real floating node an error.
     - serious
     - A capacitor of 1 F or more is a short. Nodes joined by source branches form one cluster, and a source holds a cluster only where it reaches ground. A source branch inside a floating cluster stays as a constraint.
     - Stage cases ``ota_open_loop.spice`` (77.36 kHz, ngspice the same), ``inverting_ac.spice`` (2.054 MHz, the same) and ``probe_floating.spice`` (the hand pole to 1e-6). From 1 kohm (``ota_open_loop_1k.spice``) ngspice AC lost the resistor against the 1 TF admittance and found 76.35 kHz, a listed miss until the reference set the capacitor by ``alter`` (V3). Both now give 77.355 kHz.
   * - U5
     - The CI budget counted 4 s a start while the change quoted 14 s.
     - serious
     - The 14 s belongs to the per-corner library, which no project deck uses. intoc starts ngspice once an analysis, in pipe mode.
     - ``tests/test_ngspice_session.py`` counts one ngspice start for an analysis. ``make bench`` times one analysis against one AC sweep of the same deck, and its figures are in the intoc manual's section "The check against ngspice".

Fifth reading
-------------

On 15 three-stage amplifiers from a public benchmark, intoc stopped on 12 on its per-pole check of the left eigenvectors, read 1.414 kHz for two whose dominant pole lies below 12 Hz, and gave a bandwidth for a stage biased into nonsense with exit status 0. A repeated pole was named by the BLAS kernel. The change makes the expansion as a whole the check, finds the mid-band frequency where the response is flat, makes the comparison with ngspice a check that can fail, and groups poles before they are named. One reviewer worked cases through it in numpy and ngspice.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Three equal RC sections behind buffers: cond(V) of 2e16 and weights of ±9.4e15, so the expansion misses H by 3.0 at mid-band. Four sections split by 8e-6 with imaginary parts of 4.6e-6 of the magnitude, above a complex limit of 1e-6.
     - serious
     - Poles within ten times (eps·‖M‖/|μ|)^(1/m) of their centre form a repeated group, named from its centre and weighed through its invariant subspace (an ordered Schur form).
     - ``tests/test_intoc_poles.py``: two, three and four equal sections each weigh as one group of weight 1 and term n·τ, the expansion holding to 1e-6. 20 draws of G and C moved by 4 eps keep every kind, and split the four sections by up to 1.1e-5 with imaginary parts of 6e-6, as on the AVX-512 host. The same draws on the previous rule misname 2 of 20 draws of two sections (``complex pair, repeated``, the AVX-512 case), 7 of three and 14 of four, and stop on the left-eigenvector check in 2 draws each of three and four. The kinds also hold in a subprocess under OpenBLAS's Nehalem kernel and the host's own. An AVX-512 host was not at hand, so the SkylakeX kernel itself was not run.
   * - V2
     - Rows of V⁻¹ are left eigenvectors of M, not of the pencil, and name the base of the essay's stage from 10 ohm.
     - serious
     - Left and right vectors of M from one decomposition (``scipy.linalg.eig`` with ``left=True``); the pencil's left vector is (G + s0·C)⁻ᵀ·w_k.
     - ``tests/test_intoc_dominant.py``: the essay's stage names c (0.715) from 10 ohm and b (0.991) from 100 kohm. ``tests/test_intoc_stages.py`` holds τ_i = Σ_k τ_k·π_ik on every case. Swapped left vectors fail the expansion check (``tests/test_intoc_poles.py``).
   * - V3
     - ``ota_open_loop_1k.spice``: ngspice AC loses the 1 kohm against 1 TF (76.35 against 77.36 kHz), so a 0.5% agreement rule would call intoc's network wrong.
     - serious
     - In the AC reference each capacitor of 1 F or more is set by ``alter`` to an impedance of 1e-6 of the impedance across it at f_m. That impedance counts the 1 TH at its value, since the open loop through it lowers the impedance at the node by the gain. With the inductor left open, as first written, the nested-Miller amplifier got 9.7 nF and ngspice read 58.8 Hz against 9.617 Hz.
     - ``ota_open_loop_1k.spice`` now agrees within 1.2e-6 and its listed miss is gone. ``tests/test_intoc_mid_band.py`` holds the altered value by hand (159.2 F for 1 ohm across it at 1 kHz), and ``tests/test_intoc_amplifiers.py`` the three amplifiers within 1e-4 of ngspice.
   * - V4
     - Refusing ``m=`` on every subcircuit instance refuses every xschem netlist of a kit circuit, since xschem writes ``mult=1 m=1`` on each kit device.
     - serious
     - An ``m=`` other than 1 on an instance of a subcircuit that the deck defines itself is a netlist error that names the instance and its line. The value is evaluated with the deck's parameters, so ``m={mm}`` counts, and a value that intoc cannot evaluate is refused too. Kit devices keep their ``m=``, which ngspice applies to them. ``tests/test_intoc_errors.py`` refuses ``tests/cases/bad/subcircuit_m2.spice`` through the command line, and ``tests/test_netlist.py`` holds 1 and 1.000001 either side and ``mult=15 m=15`` on a kit device.
     - ``tests/test_intoc_errors.py``: ``tests/cases/bad/subcircuit_m2.spice`` exits 2 with one line that names ``xa`` at line 12, and so does ``m={mm}`` with ``.param mm=2``. The same instance with m=1 and the stage written as two instances (``tests/cases/two_halves.spice``, 102.5 MHz and a gain of 5.944) analyse and match ngspice AC, where ngspice alone reads 98.5 MHz and 3.78 for the one instance with m=2. ``tests/test_netlist.py`` holds 1 and 1.000001 either side, values from ``.param`` and from an enclosing subcircuit's parameters, and ``mult=15 m=15`` on a kit device inside a subcircuit.
   * - V5
     - Participation checked by a 1% step fails on close poles: two equal nodes 0.2% apart take 0.500 each, while a 1% step reads 0.909 and 0.090.
     - serious
     - A central difference with a step well below the relative gap to the nearest pole, the poles of the two runs matched by eigenvector.
     - ``tests/test_intoc_participation.py``: the folded cascode's ``out``, whose capacitance is all to ground, reads 0.998151 by a 0.1% step against intoc's 0.998151. The two equal nodes read 0.500 with a step of 1e-3 of the gap, and 0.909 and 0.090 with a 1% step.

Minor, also put in: the default mid-band frequency (one hundredth of the lowest pole whose weight at DC exceeds 1e-2, moved down a decade at a time until flat, at most six times), with the flatness, weight, zero-gain and impedance limits held just either side in ``tests/test_intoc_mid_band.py``. The nested-Miller amplifier with its pole at 0.3233 Hz gives the right bandwidth by default and refuses ``--mid-band 1k`` with the pole named (``tests/test_intoc_amplifiers.py``). The mid-band frequency is printed. The comparison with ngspice exits 1 beyond 0.5% with both figures in the JSON, and the ``predict`` bench reads that JSON, so its verdict does not turn the specification's 10% row into 0.5%. The 1 A off nfet exits 1 (``tests/test_intoc_agreement.py``).

Found after extraction
----------------------

These cases came up on the extracted column, in sign-off or at a crossing of its corners. They were not found by a review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - intoc stopped on the extracted column at 4 of 9 corner points ("the 3 repeated poles at 1.84399e+11 Hz gave 4 in the ordered Schur form"), so the ``predict`` row had no figure there. A wide group of far poles took one pole of a cluster that is equal to rounding and left the others, and no ordered Schur form parts such poles. Three more points passed only by chance.
     - serious
     - Groups that hold a pair of poles that would group on their own are merged (the intoc manual's section "Poles and their groups").
     - ``tests/test_intoc_analysis.py``: a four-fold cluster at the edge of a wide group stays whole, and the merging limit holds just either side. ``tests/test_intoc_poles.py``: 24 fast nodes, four of them equal, weigh as one group with the expansion within 1e-6, also under perturbed draws and the Nehalem kernel. The ``predict`` row is measured at all twelve points after extraction (the design note's section "Benches").
   * - E2
     - The slowest of the 30 mismatch samples settles in 1.828 us at ss, -40 C after extraction, and the samples' mean plus three sigma is 1.85 us, against 2 us.
     - minor
     - None. The row is met in every sample, and extraction costs 3% of settling. A change that slows the column at ss, -40 C must be checked against it.
     - Locked row ``settle_mismatch`` in sign-off (the design note's section "Figures after extraction").
   * - E3
     - The whole column has 1.064 fF from ``x`` to ``fb``, over the 1 fF that the architecture document's section Budgets allows across Cf.
     - minor
     - None. About 0.9 fF of it is inside the Cf unit and matched in every Cin unit, and the gain row holds at 7.939 (ff_rc_high, 85 C). ``make across`` holds only the stack to 1 fF.
     - ``gain`` row after extraction, and ``make across`` on the stack (the design note's section "Column").
   * - E4
     - At ff with high resistors and capacitors, 85 C, MS3 (1/2 um) barely out-pulled MS1, so the reference oscillated in some mismatch samples and settling missed 2 us.
     - serious
     - MS3 is 4/2 um.
     - Rows ``crossing_settle``, ``release`` and ``crossing_release``.

One-device size faults
----------------------

Random draws of one-device size faults (W/4, L×4 or W×4 on one device of the colamp schematics, judged on the schematic spec items) are a score at reviews and never gate CI. Two draws left the seven survivors below. Each was rerun in its own copy with ``make netlists benches`` and ``signoff run signoff/colamp.toml --only spec``, against a clean copy, and every run ended as the clean one does, with only the layout items and ``pitch`` open. The switch rows also used a transient of the reset edges at tt and at ff, 85 C, and rows 1, 2 and 6 ``signoff sim`` of the ``op`` bench with 30 mismatch samples. Those decks and runs are not in the repository. In ``colamp_switch`` the switch is the PMOS ``MS``, and ``MN`` and ``MP`` form the inverter that drives it from ``rst``.

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Fault
     - What moved (clean, then faulty)
     - Verdict
   * - M1a L×4 (0.5 to 2 um)
     - ``op.offset_mv`` −0.24 to −6.05 mV at tt and −0.33 to −7.12 mV at ff, 85 C. ``idd`` 17.37 to 19.30 uA at ff, 85 C, and 5 of 30 mismatch samples there above 20 uA (none clean). Offset sigma at tt 3.20 to 3.36 mV.
     - Miss. The ``offset`` bench now exists, but it would catch this only with a bound on the mean offset at the corners, and no row has one. The locked ``offset_sigma`` row judges the spread, which hardly moves, and ``idd`` is run without mismatch. Listed until such a bound exists.
   * - M2a L×4 (0.5 to 2 um)
     - ``op.offset_mv`` −0.24 to +5.37 mV at tt and −0.33 to +6.15 mV at ff, 85 C. ``idd`` 19.29 uA at ff, 85 C, 4 of 30 mismatch samples above 20 uA. Worst noise 170.4 to 181.2 uV.
     - Miss, as M1a. Listed until a bound on the mean offset exists.
   * - MN L×4 (0.15 to 0.6 um)
     - No spec figure moved by more than 0.05%. The switch turns on 5.38 to 5.74 ns after the ``rst`` edge starts at tt. The reset-phase return to 1 mV of ``vref`` moves by under 1 ns (242 ns at tt).
     - Harmless. MN only discharges the gate of the small switch, still within a nanosecond, while the reset phase lasts microseconds.
   * - MP L×4 (0.15 to 0.6 um)
     - ``idd`` at ff, 85 C 17.369 to 17.342 uA. The switch turns off 5.57 to 6.97 ns after the edge starts. The pedestal at ``out`` moves by 0.08 mV at most (−6.50 to −6.58 mV at ff, 85 C).
     - Harmless. The slower edge is still far faster than the reset loop, so the switch's charge splits as before.
   * - MN W×4 (0.42 to 1.68 um)
     - No spec figure moved by more than 0.05%. Switch-on delay 5.38 to 4.72 ns, switch-off delay 5.57 to 6.11 ns, pedestal within 0.05 mV.
     - Harmless, as the two rows above.
   * - M9 W×4 (4 to 16 um)
     - ``settle`` 1.607 to 1.716 us at ss, −40 C, and the slowest ``settle_mismatch`` sample 1.734 to 1.851 us. OTA Gm 118.0 to 113.2 uS at tt. ``pm_reset`` 70.31 to 71.59 deg.
     - Harmless against every row, at a cost of 0.12 us of settling margin. The wider cascode lifts only M7's drain, so the load mirror passes 3 to 4% less current. ``settle`` and ``settle_mismatch`` would catch a larger fault of this kind.
   * - MS2 W×4 (0.42 to 1.68 um)
     - ``startup.t_us`` 99.9 to 79.2 ns at ss, −40 C. Reference, tail and supply currents unchanged to four digits. I(MS2) 8.2 to 9.1 pA at ff, 85 C once the reference runs.
     - Harmless. MS2 conducts only in the dead state, so it can only start the reference sooner.
