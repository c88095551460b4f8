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
     - RESULT_R1
   * - R2
     - Four replica stacks copied from the compare stack draw about 240 uA, 1.44 pJ a search.
     - critical
     - The plan's long-channel replica did not track the short stack (failures). One exact
       replica stack feeds a 5:3 mirror, so the bias draws one stack current.
     - RESULT_R2
   * - R3
     - Kit flip-flops on the key path, the eval and reset nets and the longer race put energy at
       7.6 to 9.2 fJ per bit.
     - major
     - Custom latches for key and care, loaded only in search cycles, a short delay element,
       each block group on its own supply in the energy bench.
     - RESULT_R3
   * - R4
     - Seventeen gating switches kick vbp by about 35 mV for 13 ns, and a word bench with two
       sources sees an eighth of it.
     - major
     - Sources of 3 um by 0.5 um, 6 pF of PMOS capacitance on vbp, and the word bench carries
       the word, the dummy and fifteen copies of a row's source path.
     - RESULT_R4
   * - R5
     - A planted fault on a five-corner array row does not fit the CI time.
     - major
     - The circuit fault is aimed at the readback row, whose run is the shortest whole-macro
       bench.
     - RESULT_R5
   * - R6
     - Key latches loaded in every cycle move the search lines during a read, and the coupling
       can pull a floating bit line to the read inverter's trip point.
     - minor
     - Key and care load only in search cycles, and the search-line wire loads carry 2.7 fF to
       the sensed bit lines.
     - RESULT_R6
   * - R7
     - At 0.7 V storage in slow_cold, mloff can rise after the next clk rise, and the next key
       and eval would be lost.
     - minor
     - ctrl holds off the key load and eval while eval or mloff is high.
     - RESULT_R7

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
     - RESULT_S1
   * - S2
     - An address change at clk fall while a word line is still on can write another row.
     - major
     - The word-line pulse is self-timed from clk rise and ends before clk fall. The array and
       readback benches move address and data at clk fall to an already written row with
       inverted data.
     - RESULT_S2
