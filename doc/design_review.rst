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

Third review
------------

A reading of the landed design against the plan's budgets found the race over its charge budget and the bias
over its current, and with them the cycle at slow_cold.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covering run and result
   * - R8
     - The match line needs 27.9 fC to reach its threshold against the plan's 12.6 fC, with a 1 um storage-side
       compare device and sense thresholds of 508 to 602 mV.
     - major
     - The word bench ramps a spare row's line with every search line low and then with the word's key, and
       prints the fixed load, the stacks' share and their sum up to the word's threshold. The sense input is
       1.0 um wide, which lowers the threshold. The storage-side device stays at 1 um, because at 0.5 um the
       stack at slow_cold carries half the current for 0.81 of the charge.
     - Word bench on the extracted core at slow_cold, nominal, ``signoff sim``: 21.3 fC to a 581 mV threshold,
       13.7 fC of fixed load (13.1 fF of drawn match line among it) and 7.6 fC in the sixteen stacks, 0.48 fC a
       bit. Over the 40 samples of the local CI run of commit 52ff8d4: 21.9 fC mean, 14.2 fC fixed, 7.7 fC in the
       stacks. The budget is not met (open).
   * - R9
     - The replica bias is one minimum-area stack drawing 45.9 uA at typ, with a 9 % spread of the source current.
     - major
     - Two strings of six search-line devices over six storage-side devices, each a copy of the compare
       device, mirrored 1.2 um to 3 um.
     - Word bench, ``signoff sim``: the bias draws 18.6 uA at typ (schematic core). Over the 40 samples at
       slow_cold of the local CI run of commit 52ff8d4 the row source, taken 0.25 ns before mloff rises, carries
       15.8 uA with a sigma of 2.5 % of its mean, from a bias of 8.6 uA.
   * - R10
     - At slow_cold mloff fell up to 3.87 ns after eval rose, and in 12 of 40 samples a search ran past the
       next clk rise.
     - major
     - mloff is the NOR of the dummy's hit and evalb, so it falls one stage after eval. The eval latch and the
       evalb driver are wider. Each row's source switch is a series pair gated by evalb and mloff themselves, and
       ml_delay makes the output latch enables once for all rows, which takes seventeen gates off evalb and mloff.
       The word bench prints the late searches and the slack from mloff fall to the next clk rise, both rows of
       the configuration at slow_cold over 40 samples.
     - Word bench at slow_cold on the extracted core, 40 samples, local CI run of commit 52ff8d4: no late
       search in any sample, and a least slack of 0.93 ns, 1.09 ns mean, against 0.5 ns. The first design gave
       0.31 ns least in the CI run of commit d2ed4dd. The core bench gives 2.63 ns at slow_cold in the same run
       of commit 52ff8d4.
   * - R11
     - evalb, mloff, vbp, lp, lpb, men, menb and the control lines of the access path carry no wire load.
     - minor
     - A 12 fF wire (80 um of metal 2) on each of the twelve nets at the macro level, and on those the word and
       core benches drive.
     - Every macro bench in the local CI run carries them.
   * - R12
     - The word bench's fifteen copies of a source path load vbp less than fifteen rows, 19 to 26 % below the
       array bench's step.
     - major
     - Fifteen real rows holding the array bench's table, on the word's search lines. Both benches print the
       vbp step of the search in which every row matches (the fully masked key).
     - Local CI run of commit 52ff8d4 at slow_cold: 6.6 mV in the array bench's fully masked search against
       7.7 mV mean over the 40 word samples, 17 % apart (open). The CI run of commit d2ed4dd gave 7.6 and
       8.9 mV. With the word bench's operating point from a
       400 ns transient, as the array's, the same samples gave 8.2 mV mean, 7 % apart (``signoff sim``), so the
       gap follows vbp's unsettled starting point in the macro benches more than the loads.
   * - R13
     - The word bench set only the flip-flops' outputs, and some samples fired eval before any clock edge.
     - major
     - Every storage node of the three flip-flops and both nodes of the eval latch start idle. The word
       figures fail when eval pulses and searches differ in number or eval rises before the first clock edge.
     - pytest cases for a lost and an early eval pulse. With only eval_state set, the core bench at typ started
       from evalb at 0.71 V and fired eval before the first clock edge; with both latch nodes set it read every
       search right at all five corners (``signoff sim``).
   * - R14
     - Every write of the readback bench uses full care, so a care output stuck at 1 passes.
     - major
     - Three rows written with mixed care, read so that each column reads 1, 0 and X, on both outputs.
     - Readback bench, 96 bits, local CI run of commit 52ff8d4: no bit wrong at any of the five corners.
   * - R15
     - The energy bench credits charge returned into a supply and ends its window at the last search's edge.
     - minor
     - Drawn and returned charge are integrated apart, the window ends one cycle later, and key and care change
       once a cycle.
     - Energy bench at typ, local CI run of commit 52ff8d4: 10.64 fJ per bit, with 19 fC a search returned into
       VDDC and 46 fC into the bias supply (open, after three attempts: 9.27, 12.17 and 10.64 fJ).
   * - R16
     - ctrl drives an eval output that nothing reads, switching every search.
     - minor
     - The driver is removed, and the benches time eval from evalb.
     - Every bench.

Fourth review
-------------

The race enable changed after the third review: each row's source switch became a series pair gated by evalb and
mloff, and the output latch enables en and enb are made once in ml_delay. A reviewer who had no part in the change
got the specification, the plan and the new leaf netlists, and worked the cases below with hand calculation and
small ngspice decks of the leaves (16 rows, dummy, ctrl, ml_delay and ml_bias, search lines from sources through
300 ohm) at typ, slow_cold and fast_hot, and DC decks at all five corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covering run and result
   * - R17
     - The bias holds a copy of the switch pair of the row's size, but carries 1/2.5 of a row's current, so a row's
       pair drops about 2.5 times the copy's voltage. At the threshold the row source falls 8 to 14 % below the
       single-switch design, and its ratio to a source without switches spreads from 0.70 (fs_hot) to 0.82
       (sf_cold) against 0.82 to 0.89 before.
     - major
     - None. Five copies in series match the drop at typ but spread 0.82 to 1.01, and only a wider pair in every
       row narrows the spread (0.83 to 0.93 at 2.5 um, 0.92 to 1.00 at 3.75 um), at 17 more gates of that width on
       both evalb and mloff. The spread moves the source-to-stack ratio by about 7 % either way, and every row keeps
       its margin at every corner.
     - DC runs of one row source against the bias at the five corners, by hand (figures above). Array bench, every
       corner, local CI run of commit 52ff8d4: 0 errors, least margin 185 mV at fast_hot.
   * - R18
     - At fast_hot vbp steps 10.6 mV at the start of a full-care search and 13.8 mV at a fully masked one, over the
       plan's 10 mV, because the node between the pair and the source droops in idle and returns about 0.3 V in
       all 17 rows at eval.
     - minor
     - None. The array bench's step at fast_hot fell from 13.7 to 12.1 mV with the change, and the margin there rose
       from 166 to 185 mV.
     - Array bench at fast_hot, local CI run of commit 52ff8d4.
   * - R19
     - The line at slow_cold rises at 0.44 V/ns on about 16 uA, about 36 fF, so evalb fall to mloff rise takes
       1.85 to 1.89 ns against the plan's 1.3 ns. The pair adds about 170 ps before the line starts, while the
       drooped node between switch and source recharges.
     - minor
     - None beyond the open race-charge row. The search delay with the real drivers and the extracted core is 2.56 ns
       at slow_cold and 1.54 ns at sf_cold.
     - Array bench, local CI run of commit 52ff8d4.
   * - R20
     - With a supply ramp of 300 ps, the vbp decoupling holds vbp near vdd, the sources stay off, the dummy never
       crosses, and eval stays on for the whole 16 ns run. The bias needs roughly 0.5 us to bring vbp down
       (about 15 uA into 9 pF, by hand).
     - minor
     - The macro takes no search for 1 us after the supplies are up (Ports and timing in the README).
     - Seen once in a reviewer's deck that was not kept. Not run again.

Review of the energy plan and of the built macro
------------------------------------------------

The first macro missed only search energy. A split-supply copy of the energy bench gave the charge account on which
the plan's energy budget by block group was built. One reviewer worked a first revision of that plan, which moved
the search lines and their drivers to VDDC, by hand calculation from the kit's model values and the built netlists.
A second reviewer read the model, the encoder, its flow and the datasheet and ran the encoder bench against mutants
in a scratch copy. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covering run and result
   * - R21
     - With both compare gates on VDDC, a 0.15 um top device at 0.76 V passes about 3.7 uA at slow_cold, and the
       search delay would come to 3.5 to 4.8 ns at any width the budget allows.
     - critical
     - The search lines keep their 1.2 V swing, driven from VDD.
     - Array bench at slow_cold in the local ``.ci/run`` of commit 1ee5c7e: search delay 2.33 ns with the extracted core, against 3 ns.
   * - R22
     - With the search lines on VDDC at the widths R21 needs, the plan totals 6.6 to 9.6 fJ per bit.
     - critical
     - Energy budgeted at 1.40 pJ a search by block group with the search lines at VDD, and the energy bench prints
       each group beside its budget.
     - Energy bench at typ in the local ``.ci/run`` of commit 1ee5c7e: 6.90 fJ per bit, each group beside its budget in the README. The row stays open (Design failures, Search energy, fifth attempt).
   * - R23
     - Key latches and the eval timing on VDDC would be about four times slower at slow_cold. The word bench drives
       its search lines from sources, so it cannot show eval starting before the real lines settle.
     - major
     - The key latches, the line drivers and ctrl stay on VDD. The array bench prints the time from the last search
       line's settling to eval rise.
     - Array bench of the local ``.ci/run`` of commit 1ee5c7e: 0.130 ns from the last line settling to eval at slow_cold, 0.252 ns at sf_cold and 0.213 to 0.258 ns at typ, fast_hot and fs_hot. The word bench's search lines now settle 0.33 ns after clk rise, where the array bench's drivers settle theirs at slow_cold.
   * - R24
     - One replica string of a few uA slews vbp over 5 to 9 pF in 1.5 to 2.7 us, past the benches' 400 ns
       operating-point transient and the stated 1 us wake time.
     - major
     - One replica string; a powerup bench at every corner ramps both supplies in either order and then searches.
     - Partly closed. The powerup bench is in the configuration with the rows wake_up and vbp_settle. In the local ``.ci/run`` of commit 1ee5c7e every row matched from the first search, 0.2 us after the supplies, and vbp settled in 0.42 to 0.50 us at typ, fast_hot and fs_hot. At slow_cold and sf_cold the transient stops with a timestep too small during the ramps, and both rows stand in the pending list. The macro benches start from a DC operating point, so vbp starts settled.
   * - R25
     - A VDDC-level copy setting a VDD latch leaves its p-channel device at 0.56 V of gate drive at sf_cold.
     - minor
     - No VDDC-level timing copy is built. ctrl, sl_driver and ml_delay are on VDD throughout.
     - The netlists of ctrl, sl_driver and ml_delay of commit fd96519, read for this row: every gate in them is driven from a VDD-level net.
   * - R26
     - The encoder bench gave a lone match only on rows 0 and 15, so a hit flag that dropped row 12 or row 14
       printed 0 failures.
     - major
     - Every row has a lone match and is the lowest of several, and the bench fails when a row lacks either case.
     - Encoder bench with the planted fault (hit without row 15) and, in a scratch copy, 24 mutants of the hit flag and 17 of the address, each caught.
   * - R27
     - The model counted conducting stacks with $countones, which skips X, so an unknown key or care matched every
       written row, and an unknown search kept the last result.
     - major
     - An unknown key, care or search gives unknown match outputs.
     - pytest test_model_gives_unknown_outputs_for_an_unknown_key_care_or_search, with the bench tests/cases/model_unknown_tb.sv.
   * - R28
     - The match vector is unknown until the first search ends, and the encoder's hit reported it after reset.
     - major
     - A search-valid flag, reset low, gates addr and hit until the first search's vector is registered. The reset
       test holds match unknown through the release.
     - Encoder reset test: 0 unknown outputs, against 20 with the flag taken out in a scratch copy.
   * - R29
     - The model took the matching line's slope at threshold, where the line climbs more slowly than above it, so
       its match-side margin was 300.7 mV against 417 mV on transistors.
     - minor
     - The slope is fitted over the swing from threshold to the mloff level, and the model bench prints the
       transistors' margin beside the model's.
     - Model bench at typ in the local ``.ci/run`` of commit 1ee5c7e: model margin 241.7 mV, transistors 305.0 mV.
   * - R30
     - The model kept typ defaults, so a fit without T_DELAY_NS ran on them. The read delay was typed, and the
       encoder's 3.5 ns match budget named no run.
     - minor
     - The fit must set exactly the model's parameters. The read delay is out of the model. The array bench prints
       clk to eval and clk to valid match, and the SDC and datasheet cite its run.
     - pytest test_model_refuses_a_fit_that_leaves_a_parameter_out. Array bench of the local ``.ci/run`` of commit 1ee5c7e: clk to valid match 2.57 ns at slow_cold and 0.90 ns at fast_hot, clk to eval 0.51 and 0.23 ns.
   * - R31
     - Two pending rows blamed signoff for documented behaviour: a figure from a partly schematic netlist is
       labelled schematic, and 3 sigma is given about the mean on both sides.
     - minor
     - Both rows are off the pending list. The README and datasheet say which netlist each figure comes from.
     - The pending list of commit fd96519 holds neither row.
   * - R32
     - The array, leakage, energy and readback benches started from ngspice's transient-fallback operating point.
     - major
     - Each macro bench takes a DC operating point by gmin and source stepping, with every latch and storage cell held by a switch that opens 0.1 ns into the transient. Idle current is taken from the settled transient.
     - Array and readback benches at slow_cold and energy bench at typ, ``signoff sim`` on the decks of commit fd96519: each operating point converged by gmin stepping, with no transient fallback. The leakage bench takes the same operating point, and in the local ``.ci/run`` of commit 1ee5c7e both of its runs converged by gmin stepping (ratio 0.393).
   * - R33
     - The search-line wire estimate of about 15 fF could count again the in-row segment that the extracted rows
       carry.
     - minor
     - The estimate is 30 um of wire beyond the drawn rows (6.4 fF) and the bit-line coupling (2.7 fF). The word
       bench weighs the line's charge against the hand figure.
     - Word bench at typ, ``signoff sim`` on the decks of commit c779c57: 25.95 fF from the line's charge against 29.5 fF by hand.
   * - R34
     - The sense threshold, vbp settling and the search setup were given without the conditions of their reading.
     - minor
     - Results, power-up and timing text name the ramp, the search windows and the late-search failure.
     - Documents only; no bench was run.
