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
     - Local CI run of the array bench: full-care and fully masked delays are reported apart, 1.33 and 0.97 ns at typ, 0.90 and 0.70 ns at fast_hot, 1.55 and 1.18 ns at fs_hot, 1.52 and 1.02 ns at sf_cold (slow_cold in the README). Word bench at slow_cold, 40 mismatch samples: the dummy draws 27.6 fC from its own supply up to its threshold crossing.
   * - R2
     - Four replica stacks copied from the compare stack draw about 240 uA, 1.44 pJ a search.
     - critical
     - The plan's long-channel replica did not track the short stack (failures). One exact
       replica stack feeds a 5:3 mirror, so the bias draws one stack current.
     - Word bench at slow_cold, 40 samples: the bias draws 22.7 uA mean, and a row source carries 0.58 of the replica stack's current. At typ a run by hand gave 46 uA and 0.71, over the 20 uA of the plan (open, see the energy row).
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
     - Word bench at slow_cold with the word, the dummy and fifteen copies of a row's source path on vbp: the vbp step is 5.9 mV mean and 6.4 mV worst over 40 samples, 8 mV at typ in a run by hand. The array bench does not print the step yet, so the agreement of the two benches is not shown.
   * - R5
     - A planted fault on a five-corner array row does not fit the CI time.
     - major
     - The circuit fault is aimed at function_typ, a row of one corner, so its rerun is one
       array run.
     - Open. In the local CI run the array bench took 43 to over 97 minutes a corner with eight runs sharing the
       cores, three to six times the plan, so the fault's extra array run would not fit in CI and the fault is not
       yet listed. The times are in the README.
   * - R6
     - Key latches loaded in every cycle move the search lines during a read, and the coupling
       can pull a floating bit line to the read inverter's trip point.
     - minor
     - Key and care load only in search cycles, and the search-line wire loads carry 2.7 fF to
       the sensed bit lines.
     - Readback bench at 0.76 V storage, with a new random key in every read cycle and 2.7 fF from each search line to its sensed bit line: 0 of 64 bits wrong at fs_hot, 8 at fast_hot and 48 at typ, where every read returns 0. The typ failure is open, so the coupling is not yet shown harmless.
   * - R7
     - At 0.7 V storage in slow_cold, mloff can rise after the next clk rise, and the next key
       and eval would be lost.
     - minor
     - ctrl holds off the key load and eval while eval or mloff is high.
     - Word bench at slow_cold: 19 eval pulses for 19 searches in every sample that ran, eval rise to mloff fall 3.66 ns mean and 3.93 ns worst. In 6 of 34 samples mloff fell after the next clk rise, and the hold-off delayed the next search instead. At 0.7 V storage 18 eval pulses came for 19 searches within the bench, whose search lines switch on the clock without the drivers' hold-off (open).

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
     - Array bench at every corner, key and care changing 0.2 ns after the previous edge to a random value and 0.3 ns before the search edge to the search key: no match error at typ, fast_hot, fs_hot and sf_cold.
   * - S2
     - An address change at clk fall while a word line is still on can write another row.
     - major
     - The word-line pulse is self-timed from clk rise and ends before clk fall. The array and
       readback benches move address and data at clk fall to an already written row with
       inverted data.
     - Array bench at every corner, with sixteen writes in the order 3, 8, 13, ... and address and data moved at clk fall to the row written before with inverted data: every later search was right at typ, fast_hot, fs_hot and sf_cold.
