Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan, working from hand calculation. A second set of cases came later from a reading of the plan
and the specification. Each row gives the failing case, its severity, the fix in the design and
the run that covers it, with the figure that run gave. Figures name their run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covering run and result
   * - R1
     - The match-line charge left out the channels of the conducting search-line devices, so
       the race at slow_cold came to 3.3 to 3.4 ns, and one fixed capacitance could not follow
       the care count.
     - critical
     - Search-line devices at minimum width, storage-side devices at the bottom, sense
       threshold near 0.45 V, the line budgeted as charge.
     - Local CI run of 2026-12-22, array bench: full-care and fully masked delays are reported apart, 2.42 and 1.76 ns at slow_cold, 1.49 and 0.99 ns at sf_cold, 1.34 and 0.99 ns at typ, 1.55 and 1.20 ns at fs_hot, 0.89 and 0.67 ns at fast_hot. Word bench at slow_cold, 40 mismatch samples: the dummy draws 27.9 fC from its own supply up to its threshold crossing.
   * - R2
     - Four replica stacks copied from the compare stack draw about 240 uA, 1.44 pJ a search.
     - critical
     - The plan's long-channel replica did not track the short stack (failures). One exact
       replica stack feeds a 5:3 mirror, so the bias draws one stack current.
     - Word bench at slow_cold, 40 samples: the bias draws 22.9 uA mean, and a row source carries 0.64 of the replica stack's current. At typ the bias draws 0.27 pJ a search in the energy bench, about 45 uA, over the 20 uA of the plan (open, see the energy row).
   * - R3
     - Kit flip-flops on the key path, the eval and reset nets and the longer race put energy at
       7.6 to 9.2 fJ per bit.
     - major
     - Custom latches for key and care, loaded only in search cycles, a short delay element,
       each block group on its own supply in the energy bench.
     - Energy bench at typ, each block group on its own supply (figures in the README). The column bench of ctrl and 16 search-line drivers gave 0.87 pJ a search against 0.71 pJ budgeted for those parts.
   * - R4
     - Seventeen gating switches kick vbp by about 35 mV for 13 ns, and a word bench with two
       sources sees an eighth of it.
     - major
     - Sources of 3 um by 0.5 um, 6 pF of PMOS capacitance on vbp, and the word bench carries
       the word, the dummy and fifteen copies of a row's source path.
     - Word bench with the word, the dummy and fifteen copies of a row's source path on vbp: the vbp step is 5.9 mV mean and 6.4 mV worst over 40 samples at slow_cold, 8.4 mV mean at typ. The array bench gives 7.9 mV at slow_cold and 10.3 mV at typ, 26 and 19 % above the word bench against the 10 % asked, so the agreement is open.
   * - R5
     - A planted fault on a five-corner array row does not fit the CI time.
     - major
     - The circuit fault is aimed at the readback row, whose five corners rerun side by side
       in a few minutes each.
     - Local CI run of 2026-12-22 with the fault: 38 minutes on 8 cores and 261 CPU minutes, over the plan's 240, so
       a 2-core machine would not finish within the limit (open). The fault's five readback runs took 6 minutes
       together. The times of each bench are in the README.
   * - R6
     - Key latches loaded in every cycle move the search lines during a read, and the coupling
       can pull a floating bit line to the read inverter's trip point.
     - minor
     - Key and care load only in search cycles, and the search-line wire loads carry 2.7 fF to
       the sensed bit lines.
     - Readback bench at 0.76 V storage, with a new random key in every read cycle and 2.7 fF from each search line to its sensed bit line: 0 of 64 bits wrong at all five corners in the local CI run of 2026-12-22. The key latches do not load in a read cycle, so the search lines stay still during the reads, and the coupling of a moving search line into a floating bit line is not exercised by this bench.
   * - R7
     - At 0.7 V storage in slow_cold, mloff can rise after the next clk rise, and the next key
       and eval would be lost.
     - minor
     - ctrl holds off the key load and eval while eval or mloff is high.
     - Word bench at slow_cold by ``signoff sim``: 19 eval pulses for 19 searches in all 40 samples, eval rise to mloff fall 3.87 ns worst. In 12 of 40 samples mloff fell after the next clk rise, and the hold-off delayed the next search instead. At 0.7 V storage 18 eval pulses came for 19 searches within the bench, whose search lines switch on the clock without the drivers' hold-off (open).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covering run and result
   * - S1
     - A key latched by a pulse some time after clk rise captures the next key from same-clock
       flip-flops, and no hold time is stated.
     - major
     - Master latches for key and care close at clk rise (open while clk is low before a search
       edge), and a slave latch feeds the search lines after the hold-off. Key hold is the delay
       of clk into the master enable.
     - Array bench at every corner, key and care changing 0.2 ns after the previous edge to a random value and 0.3 ns before the search edge to the search key: no match error at any of the five corners in the local CI run of 2026-12-22.
   * - S2
     - An address change at clk fall while a word line is still on can write another row.
     - major
     - The word-line pulse is self-timed from clk rise and ends before clk fall. The array and
       readback benches move address and data at clk fall to an already written row with
       inverted data.
     - Array bench at every corner, with sixteen writes in the order 3, 8, 13, ... and address and data moved at clk fall to the row written before with inverted data: every later search was right at all five corners in the local CI run of 2026-12-22. The word line of the first read path stayed on 0.30 ns past clk fall at slow_cold, and now ends 0.17 ns before it in a column bench, without the control lines' wire load (open).
