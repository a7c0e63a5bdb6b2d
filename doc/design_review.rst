Design review
=============

The plan went through one review before any design work, and a second reading later added three cases. Each row gives the failing case, its severity, the fix (or why there is none) and the test or run that covers it. A row whose test belongs to a part that is not built yet says so.

The runs named here are ``signoff run signoff/colamp.toml`` (sign-off, on the schematic until colamp has a layout), ``make study-sizing`` and the project's tests under ``tests/``.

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
     - ``step`` bench at every corner and temperature in sign-off. It prints the output at both ends of the step (1.34 to 1.35 V before, 0.34 to 0.36 V after, on the schematic).
   * - R2
     - A pfet_01v8 input pair reaches a gm/ID of only 14 to 18, and settling misses at ss.
     - serious
     - NMOS input devices (nfet_01v8, 10/0.5 um, gm/ID 23.5 at tt from ``make study-sizing``).
     - The test that the gm/ID table's value at the chosen size matches the budget comes with the gm/ID tables, which are not built yet.
   * - R3
     - In a plain folded cascode the cascodes share a fixed current, so most of the step is slewed and settling misses, which also hides the half-tail fault.
     - serious
     - Recycling folded cascode with K = 3.
     - ``step`` bench at every corner (worst 1.52 us at ss, -40 C on the schematic). The ``tail_half`` fault is planted and caught by ``spec:settle/schematic`` (2.66 us at ss, 85 C). After extraction it moves to ``spec:settle`` once colamp has a layout.
   * - R4
     - Settling and supply cannot both be met with the folded cascode over the PTAT current's spread.
     - serious
     - Recycling folded cascode at a tail of 5.97 uA (tt), with four bias branches at the reference current of 0.458 uA.
     - ``op`` and ``step`` benches at every corner: 17.6 uA worst (ff, 85 C) and 1.52 us worst (ss, -40 C) on the schematic. The same rows after extraction wait for the colamp layout.
   * - R5
     - In the amplify phase the summing node has no DC path, so an ``.op`` puts the OTA on a rail and every small-signal figure is taken on a railed OTA.
     - serious
     - A 1 TH inductor from ``xdut.x`` to ``fb`` in ``op``, ``loop`` and ``noise``. Each prints ``out - vref`` and voids its run beyond 50 mV.
     - ``tests/test_benches.py``: the ``loop`` and ``noise`` decks without the inductor are void (about -1350 mV), 49 mV passes and 51 mV voids. In sign-off the figure stays within 0.4 mV. The ``predict`` bench comes with the bandwidth prediction, not built yet.
   * - R6
     - intoc stamps BSIM4's transcapacitances as two-terminal capacitors and finds 122.9 MHz where ngspice gives 93.0 MHz.
     - serious
     - Full charge-based capacitance matrix with overlap and junction terms.
     - Comes with intoc's analysis core, not built yet.
   * - R7
     - Integrated output noise divided by the gain reads 23 uV where the input-referred integral is 68.5 uV, so a design three times noisier would pass.
     - serious
     - Root sum of squares of each colamp device's input-referred integral, referred to the column line. ``noise_sum.py`` refers each device's output spectrum through the gain from ``in`` to ``out`` point by point, because ngspice's own per-device integrals refer to the pixel's supply.
     - ``tests/test_benches.py``: a linear deck whose answer is 68.5 uV by hand gives 68.25 uV, and 25.8 uV by output noise over gain.
   * - R8
     - intoc on colamp in the amplify phase has a singular G, and the dominant node comes out as ``x``.
     - serious
     - A node with no DC path is an error that names it. Poles from a shifted eigenvalue solve.
     - Comes with intoc's analysis core, not built yet.
   * - M1
     - The offset bench printed a sigma under a name the locked row does not read.
     - minor
     - Print ``vos_mv`` once a sample and let sign-off compute the sigma.
     - Comes with the ``offset`` bench, not built yet.
   * - M2
     - At 10 ohm the source-referred gain is within 1% of 182, so the source-gain fault is not caught there.
     - minor
     - Run the Miller-multiplier test at 1 kohm with a finite r_pi.
     - Comes with the essay's stage, not built yet.
   * - M3
     - Delta out over delta in is -8 and fails the row's minimum.
     - minor
     - The ``step`` bench prints -(delta out)/(delta in).
     - ``step.gain`` is 7.950 to 7.979 on the schematic.
   * - M4
     - A prediction 15% low would print -15 and pass a lone maximum by being negative.
     - minor
     - Print the absolute error, and the signed one under another name.
     - Comes with the ``predict`` bench, not built yet.
   * - M5
     - One ngspice start for each grid point makes the gm/ID build take about 5 minutes.
     - minor
     - One ngspice process for each device and corner.
     - Comes with the gm/ID tables, not built yet.
   * - M6
     - Two 7 um MIM units side by side exceed the column width.
     - minor
     - One stack of units along the column, beside the OTA.
     - The unit is 7 x 7 um (102.2 fF at tt, ``make study-sizing``). The stack's layout and the ``pitch`` row wait for the colamp layout.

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
     - With the 1 TH inductor in G, intoc sees ``x`` shorted to ``out``. The Miller multiplier becomes -1 and the time-constant sum describes the reset connection (about 23 ns) instead of the amplifier (about 155 ns).
     - serious
     - Use the inductor for the operating point only, remove floating nodes by charge conservation, and compute gains, time constants and b1 on the reduced network. Hold colamp's result against CL,eff/(β·Gm), 155 ns at tt in ``doc/colamp.md``.
     - Not built yet. It belongs to intoc's analysis core and is held in the pending row ``intoc:outputs:stage_report``.
   * - S2
     - A start-up row that times the rise to 90% of the current's own final value passes when the reference never starts, because the final value is then the leakage.
     - serious
     - Force the dead state, time the rise to a fixed current below the lowest live reference, and run at -40, 27 and 85 C.
     - Not built yet. ``make study-sizing`` shows why: after a 1 ms ramp the reference starts at tt even with its start-up branch held off, while from the dead state at ss and -40 C the held-off copy is still at 0.15 nA after 20 us and the real one at 0.413 uA after 5 us. The ``startup`` bench and its row come with the colamp layout, since the locked pending list admits no new row before then.
   * - S3
     - The ``pitch`` row reads one cell's width, and DRC sees one cell. A 14 um cell whose n-well reaches both edges passes, yet two columns at 15 um pitch leave 1.0 um between n-wells where 1.27 um is required.
     - serious
     - Check the column between neighbours. Every well, ring and implant stays far enough inside the side edges that the cell repeats at 15 um.
     - For the OTA, ``colamp_ota_x3`` (three columns at 15 um pitch) runs through DRC and LVS in sign-off, clean, with 1.39 um between n-wells. The same array of whole columns waits for the colamp layout, and ``colamp:spec:pitch`` stays pending until then.

Checked and not a fault
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Claim
     - What was done
   * - The locked pending list cannot hold a row's ``ROW/schematic`` item.
     - Sign-off accepts ``colamp:spec:ROW`` rows while colamp has no layout, and judges each ``ROW/schematic`` item on its own. All six are met, so none has a row.
   * - The reset-phase margin is the thinnest, near 60 deg.
     - The ``loop`` bench gives 70.0 to 73.2 deg on the schematic. The lvt recycling mirror's pole sits higher than the plan assumed.
   * - Charge injection is stored and removed by the double sampling.
     - Not simulated separately yet.
