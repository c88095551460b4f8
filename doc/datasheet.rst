haaf-match datasheet
====================

haaf-match is a ternary CAM macro of 16 entries by 16 bits on IHP SG13G2, made for the packet classifier of an
Ethernet switch. Every entry bit stores 1, 0 or don't care, and one search a cycle compares a key with all sixteen
entries and returns a match vector, with a global care mask on the key. The storage cells run from their own 0.8 V
supply (VDDC), while the search-line drivers, the match-line sensing and the control run from 1.2 V (VDD), so the
idle array leaks less than it would at one supply. Match lines are sensed by current race. Each row's PMOS source is
mirrored from a replica of a one-bit-mismatch compare stack whose storage-side gate sits on VDDC, so the race
current follows the pull-down strength that the low storage supply leaves the compare stacks. A registered priority
encoder placed behind the macro turns the match vector into the lowest matching address and a hit flag.

Block diagram
-------------

::

     key, care        clk, search, write, read       addr, wdata, wcare
         |                      |                            |
     +---v----------+    +------v------+   done      +-------v------+
     | sl_driver x16|<---| ctrl        |<------+     | wl_driver x16|  last stage on VDDC
     | key latches  |men +--+-------+--+       |     +-------+------+
     +---+----------+       |       |wlen      |             | wl[15:0]
         | sl, slb     evalb|       +----------|-------------+
     +---v------------------v------------------|-------------v-------------+
     | tcam_store x256 (VDDC) --s1,s0--> tcam_cmp x256 --ml--> match_row x16 --> match[15:0]
     | dummy match_row, storage pins at VSS --dhit--> ml_delay --> mloff, en -+
     +---^------------------^--------------------------------------------------+
         | vbp              | bl1, bl1b, bl0, bl0b (x16)
     +---+----------+   +---+------------------------------------+
     | ml_bias      |   | bl_column x16: precharge and write     |--> rdata, rcare
     | replica      |   | drivers on VDDC, read inverters on VDD |
     | string       |   +----------------------------------------+
     +--------------+

A search starts at the fall of evalb, after which ml_delay lowers mloff and every row's source switches on. A
matching line charges up through the sense threshold, and a line with a conducting compare stack settles below it.
The dummy row matches every key, and its crossing raises mloff through ml_delay, which switches every source off and
resets the lines. The output latches close when evalb rises again.

Pins and ports
--------------

Every macro signal pin is at the VDD level. The encoder's ``addr`` is its own output and is not the macro's address input.

.. list-table::
   :header-rows: 1
   :widths: 12 22 8 58

   * - block
     - port
     - direction
     - function
   * - macro
     - ``clk``
     - in
     - Search clock, 200 MHz, one operation a cycle.
   * - macro
     - ``search``, ``write``, ``read``
     - in
     - Operation of the cycle, sampled at clk rise.
   * - macro
     - ``key[15:0]``, ``care[15:0]``
     - in
     - Search key and global mask, captured at the clk rise of a search. A bit with care low drives both search
       lines low and matches every entry.
   * - macro
     - ``addr[3:0]``, ``wdata[15:0]``, ``wcare[15:0]``
     - in
     - Row address of a write or read, and the data and care bits written. A bit with wcare low is stored as
       don't care.
   * - macro
     - ``match[15:0]``
     - out
     - Match vector, 1 for each row that matches the key.
   * - macro
     - ``rdata[15:0]``, ``rcare[15:0]``
     - out
     - Read data, with rdata = s1 and rcare = s1 xor s0.
   * - macro
     - ``vdd``, ``vddc``, ``vss``
     - supply
     - Periphery and sensing supply, storage supply and ground.
   * - encoder
     - ``clk``
     - in
     - The macro's clk.
   * - encoder
     - ``rst_n``
     - in
     - Active-low asynchronous reset, which clears addr and hit at once.
   * - encoder
     - ``match[15:0]``
     - in
     - The macro's match vector.
   * - encoder
     - ``addr[3:0]``
     - out
     - Lowest row whose match bit is 1, or 0 when no row matches.
   * - encoder
     - ``hit``
     - out
     - 1 when any row matches.

Each bit is stored as two storage nodes (s1, s0), with (1, 0) for 1, (0, 1) for 0 and (0, 0) for don't care. An
entry that was never written holds unknown data after power-up, so its match bit has no meaning until it is
written.

Timing
------

Clock and inputs
~~~~~~~~~~~~~~~~

All operations are timed from the rise of clk at 200 MHz (5 ns period). The macro takes one operation a cycle,
selected by search, write or read at clk rise, and a cycle with none of them asserted is idle. The inputs must meet
the setup and hold times below. The benches apply every input at these limits.

.. list-table::
   :header-rows: 1

   * - input
     - setup to clk rise
     - hold after clk rise
   * - ``search``, ``write``, ``read``
     - 4.8 ns as applied (shorter setup fails, see below)
     - 0.2 ns
   * - ``key``, ``care``
     - 0.3 ns
     - 0.2 ns
   * - ``addr``, ``wdata``, ``wcare``
     - 0.7 ns
     - until clk fall

The key latches open only while search is high and clk is low, so a search raised late in the low half of clk
gives wrong match vectors at slow_cold.

Key and care pass through latches that are open while clk is low before a search edge and close at clk rise, so a
key launched by a flip-flop on the same clk edge is not captured by that edge. The latches drive the search-line
drivers directly, so the lines follow the key in the low half of clk and have settled when clk rises. They stay
closed in cycles without a search and through a race that runs past clk fall.

Search
~~~~~~

The search lines follow the key while clk is low, so with the key at its setup time they settle close to clk rise.
At slow_cold evalb falls 0.51 ns after clk rise, and the last search line settles 0.130 ns before that. The search
delay runs from the search-line edge of a key at its setup time to the last valid match output, and is 2.33 ns at
full care at slow_cold, against the specification's 3 ns, and the match vector is valid 2.57 ns after clk rise there
(array bench of the local ``.ci/run`` of commit 1ee5c7e, whose other corners are in the results table). A key that arrives earlier moves its lines earlier, and the outputs still follow clk. The match
vector is held until the next search's eval, because the output latches open at eval and pass the reset lines.
When no search follows, the outputs hold. The key latches open only after the previous search has ended, so a search
whose race ended less than the key's setup time before the next clk rise would take the previous key. The cycle
slack row of the word bench (done fall to the next clk rise, at least 0.5 ns in all 40 samples at slow_cold) keeps
every search clear of that. The 40 samples at slow_cold gave at least 1.81 ns of it in the local ``.ci/run`` of commit
1ee5c7e.

Encoder outputs
~~~~~~~~~~~~~~~

The encoder registers the match vector of a search at the next clk rise, so ``addr`` and ``hit`` for a
search taken at one rise appear one cycle later, a clock-to-output delay after the following rise, and hold until
the rise after that. Its constraints give match a maximum input delay of 3.5 ns and a minimum of 0.2 ns from clk. The array bench at
slow_cold gave 2.57 ns from clk rise to valid match in the local ``.ci/run`` of commit 1ee5c7e. The outputs of the next search
can move no earlier than its eval, 0.23 ns after clk rise at fast_hot in the same run, where clk to valid match is 0.90 ns.

Write and read
~~~~~~~~~~~~~~

The word-line pulse is timed from clk rise and ends before clk fall, 0.17 ns before it at slow_cold in a
column bench. Address and data may change at clk fall, and the write drivers turn off with the word line.

The read latches close at clk fall. rdata and rcare are valid from shortly after clk fall (about 0.55 ns
at the slow corners) until the next read.

Power-up
~~~~~~~~

No search may be taken for 1 us after the supplies come up, because vbp starts near VDD on its decoupling and the
single bias string needs time to pull it down. The power-up bench ramps both supplies from 0 V over 1 us in either
order and then takes fully masked searches 0.2, 0.5, 1 and 2 us after the later supply's 90 % point. At typ, fast_hot
and fs_hot every row matched from the first search on, and vbp stayed within 10 mV of its final level, outside the
searches' cycles and 0.1 us after each, from 0.42 to 0.50 us after the supplies (local CI run of commit 1ee5c7e). At
slow_cold and sf_cold the transient stops with a timestep too small during the ramps, so the figure is not shown at
the cold corners.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - minimum
     - typical
     - maximum
   * - VDD, periphery and sensing
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - VDDC, storage
     - 0.76 V
     - 0.8 V
     - 0.84 V
   * - junction temperature
     - -40 C
     - 27 C
     - 105 C

The results below are given at five corners. sf_cold sets the strongest row source against the weakest pull-down
and write, and fs_hot the weakest source against the leakiest match line.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - VDD
     - VDDC
     - temperature
     - resistors, capacitors, bipolars
   * - typ
     - tt
     - 1.2 V
     - 0.8 V
     - 27 C
     - typical
   * - fast_hot
     - ff
     - 1.32 V
     - 0.84 V
     - 105 C
     - bcs
   * - fs_hot
     - fs
     - 1.08 V
     - 0.84 V
     - 105 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - 0.76 V
     - -40 C
     - wcs
   * - sf_cold
     - sf
     - 1.32 V
     - 0.76 V
     - -40 C
     - typical

The shortest bench of each block was also run once, outside CI, at the eight crossings of the supply and temperature
ranges with typical models. These runs are recorded in *Crossings of the operating ranges*.

Results
-------

The macro benches simulate the match rows and ml_delay as extracted from their drawing and every other block from
its schematic. Every figure comes from a local ``.ci/run`` of commit 1ee5c7e on a clean clone, whose macro
configuration had every failed row of its spec check on the open list. The local ``.ci/run`` of commit 08f3a21 gave
the same figures, ended SIGNOFF OPEN for the macro with its three planted faults caught and SIGNOFF PASS for the
core, and exited 0. A row without a figure at a corner is not
asked for there.

.. list-table::
   :header-rows: 1
   :widths: 34 8 7 7 7 9 7 12

   * - row
     - limit
     - typ
     - fast_hot
     - fs_hot
     - slow_cold
     - sf_cold
     - status
   * - function_typ, function: array.match_errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - onebit_positions, dontcare_bits
     - 16 each
     - 16, 16
     - 16, 16
     - 16, 16
     - 16, 16
     - 16, 16
     - met
   * - search_delay: array.delay_ns (full care)
     - 3 ns
     - 1.36
     - 0.99
     - 1.55
     - 2.33
     - 1.54
     - met
   * - array.delay_masked_ns (fully masked key)
     -
     - 1.20
     - 0.89
     - 1.38
     - 2.02
     - 1.25
     - printed
   * - margin: array.margin_mv
     - 80 mV
     - 333
     - 189
     - 276
     - 343
     - 240
     - met
   * - array.margin_match_mv, array.margin_mismatch_mv (each side)
     -
     - 387, 333
     - 345, 189
     - 368, 276
     - 343, 460
     - 240, 447
     - printed
   * - array.threshold_min_mv (line level at which the sense output falls through half supply on a 100 mV/ns ramp of the line, above the sense inverter's DC switching point)
     -
     - 524
     - 440
     - 431
     - 604
     - 610
     - printed
   * - array.vbp_step_match_mv (every row matching)
     -
     - 4.4
     - 5.8
     - 4.1
     - 3.0
     - 4.2
     - printed
   * - sl_to_eval: array.sl_to_eval_ns (own row)
     - 0 ns
     - 0.237
     - 0.258
     - 0.213
     - 0.130
     - 0.252
     - met
   * - clk_to_match: array.clk_to_match_ns (own row)
     - 3.5 ns
     - 1.37
     - 0.90
     - 1.65
     - 2.57
     - 1.49
     - met
   * - clk_to_eval: array.clk_to_eval_ns (own row)
     - 1.5 ns
     - 0.32
     - 0.23
     - 0.39
     - 0.51
     - 0.26
     - met
   * - core_search_delay: core.delay_ns (one word)
     - 3 ns
     - 1.38
     - 0.99
     - 1.58
     - 2.38
     - 1.57
     - met
   * - margin_mismatch: word.margin_mv, mean less 3 sigma
     - 20 mV
     -
     -
     -
     - 275 (340.5 mean, 21.8 sigma, 40 samples)
     -
     - met
   * - late_searches: word.late_searches, every sample
     - 0
     -
     -
     -
     - 0 in each of 40
     -
     - met
   * - cycle_slack: word.cycle_slack_ns, every sample
     - 0.5 ns
     -
     -
     -
     - 1.81 least, 1.97 mean
     -
     - met
   * - static_power_ratio: leakage.ratio at 85 C
     - 0.4
     - 0.393
     -
     -
     -
     -
     - met
   * - encoder_bench, encoder_reset: encoder.failures, encoder.reset_unknowns
     - 0 each
     - 0, 0 (no corner)
     -
     -
     -
     -
     - met
   * - margin_0v7 (stretch): word.margin_mv at 0.7 V storage, nominal sample
     - 40 mV
     -
     -
     -
     - 255
     -
     - met
   * - search_energy: energy.fj_per_bit
     - 6 fJ
     - 6.90
     -
     -
     -
     -
     - not met
   * - readback: readback.errors at 0.76 V storage
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - readback_bits: readback.bits
     - 64
     - 96
     - 96
     - 96
     - 96
     - 96
     - met
   * - model_delay: model.delay_error_pct
     - 15 %
     - 1.05
     -
     -
     -
     -
     - met
   * - model_margin: model.margin_mv, own row
     - 80 mV
     - 241.7
     -
     -
     -
     -
     - met
   * - wake_up: powerup.wake_us, own row
     - 2 us
     - 0.2
     - 0.2
     - 0.2
     - no value
     - no value
     - open
   * - vbp_settle: powerup.vbp_settle_us, own row (vbp within 10 mV of its final level, outside the searches' cycles and 0.1 us after each)
     - 2 us
     - 0.49
     - 0.42
     - 0.50
     - no value
     - no value
     - open
   * - flow_violations, setup and hold slack (slow, fast Liberty)
     - 0; 0 ns
     - 0; setup 0.546, 1.059; hold 0.175, 0.133 (no corner)
     -
     -
     -
     -
     - met

The margins are taken against that threshold, so against the sense inverter's DC switching point the
one-bit-mismatch side is smaller and the match side larger.

The search energy is not met. The energy bench puts each block group on its own supply and counts drawn charge
over the ten searches and one cycle after them, with key and care changing once a cycle. At typ a search of random
full-care keys costs 1.767 pJ, 6.90 fJ per bit:

.. list-table::
   :header-rows: 1

   * - group
     - pJ a search
     - budget
   * - race to the dummy's crossing
     - 0.490
     - 0.33
   * - source node and window after the crossing
     - 0.156
     - 0.14
   * - dummy, sense and outputs
     - 0.125
     - 0.04
   * - search lines
     - 0.372
     - 0.38
   * - key and care latches
     - 0.137
     - 0.12
   * - control nets (evalb, mloff, en, men, menb)
     - 0.261
     - 0.20
   * - control state
     - 0.114
     - 0.08
   * - bias string
     - 0.101
     - 0.11
   * - write and read blocks, idle
     - 0.011
     - 0
   * - whole search
     - 1.767
     - 1.40

The encoder rows have no corner. Its bench is logic in Icarus with no delays, and the flow times the slow and fast
Liberty corners itself, one at a time, with a 5 % derate on every path. The encoder and flow
benches gave 0 failures, 0 unknown outputs after reset, no flow violation, setup slack 0.546 ns
(slow) and 1.059 ns (fast), and hold slack 0.175 ns (slow) and 0.133 ns (fast), all met.

The planted faults are the read inverter's swapped strobes (aimed at readback), the swapped storage pins of the
drawn row (caught by LVS in the core configuration), the encoder's hit flag without row 15 (3 failures in the
encoder bench) and the compare stacks' search-line device drawn 0.38 um long (model margin -300.2 mV at typ against
the 80 mV of the model_margin row, with two rows read wrong by the model and the transistor search still right).

Area
----

The drawn core is one row's source, sense amplifier and mloff gating with the sixteen compare stacks of one word
(match_row), which covers 757.7 um2, and the delay element (ml_delay), which covers 162.7 um2. The routed encoder holds 69 cells in 867 um2 (CI run of 1ee5c7e)
on a 95 um die with a 60 um core. The storage array, the drivers, ctrl, the bias and the columns are schematics
only, so the area of the whole macro is not known yet.

Model
-----

``model/tcam_model.sv`` is a real-number SystemVerilog model of the macro with the macro's ports. It stores the
written table, and each search computes its race from charge and current fitted at the corner. For a search with
*n* cared bits, the race from eval to the dummy's threshold crossing takes

.. math::

   t_{race} = \frac{Q_{fixed} + n\,Q_{stack}}{I_{src}}

and the match outputs change at

.. math::

   t_{match} = t_{clk} + T_{launch} + T_{sl} + t_{race} + T_{delay} + T_{latch}

so the search delay from the search-line edge is :math:`T_{sl} + t_{race} + T_{delay} + T_{latch}`. At the rise of
mloff a matching line stands at

.. math::

   V_{match} = \min\left(V_{DD},\; V_{th} + \frac{I_{high}\,T_{delay}}{C_{high,fixed} + n\,C_{high,stack}}\right)

and a line with *k* conducting stacks settles at :math:`V_k = I_{src} / (k\,G_{pd})`. The model's margin is the
lesser of :math:`V_{match} - V_{th}` and :math:`V_{th} - V_1`. Read data appears 0.55 ns after clk fall.

The model bench (``python3 -m tcam.model``, the ``model`` bench of ``signoff/tcam.toml``) fits the parameters from
five block benches at the corner, on the same netlists as the macro benches. The source bench holds seventeen row
sources on the bias at fixed line levels, the charge bench ramps one row's line with and without the word's key,
the pull-down bench sweeps the line of a row with one conducting stack, the launch bench runs ctrl and the sixteen
search-line drivers, and the delay bench ramps the dummy's line into ml_delay. The model then runs in Icarus
through the cycles of a transistor bench of one word, its dummy and the fifteen rows of the searched table, with
ctrl, the search-line drivers, ml_delay and the bias, and its search delay is compared with that bench's at typ. The bench prints the transistors' margin beside the model's, and the model_margin row holds the model's margin to 80 mV.

The table holds every figure of the model bench at typ, the fit and the comparison, from the local CI run of commit
1ee5c7e. The model's parameter defaults are this fit.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - meaning
   * - delay_error_pct
     - 1.05 %
     - model delay against the transistors', the model_delay row (at most 15 %)
   * - transistor_delay_ns
     - 1.360 ns
     - search delay of the search on transistors
   * - delay_ns
     - 1.375 ns
     - search delay of the model
   * - transistor_margin_mv
     - 305.0 mV
     - margin of the search on transistors
   * - margin_mv
     - 241.7 mV
     - margin of the model, the model_margin row (at least 80 mV)
   * - t_launch_ns (:math:`T_{launch}`)
     - 0.011 ns
     - clk rise to search-line edge
   * - t_sl_ns (:math:`T_{sl}`)
     - 0.470 ns
     - search-line edge to eval
   * - q_fixed_fc (:math:`Q_{fixed}`)
     - 11.62 fC
     - match-line charge to threshold with no stack conducting
   * - q_stack_fc (:math:`Q_{stack}`)
     - 0.457 fC
     - added charge of each cared bit
   * - c_high_fixed_ff (:math:`C_{high,fixed}`)
     - 27.88 fF
     - line capacitance from threshold to the mloff level with no stack conducting
   * - c_high_stack_ff (:math:`C_{high,stack}`)
     - 0.335 fF
     - added capacitance of each cared bit over that swing
   * - i_src_ua (:math:`I_{src}`)
     - 39.33 uA
     - row source current, harmonic mean over the swing to threshold
   * - i_high_ua (:math:`I_{high}`)
     - 35.47 uA
     - row source current, mean over the swing from threshold to the mloff level
   * - g_pd_us (:math:`G_{pd}`)
     - 143.8 uS
     - chord conductance of one conducting stack at its settled level
   * - v_th (:math:`V_{th}`)
     - 0.515 V
     - line level at which the sense output falls through half supply on a 75 mV/ns ramp of the line, above the
       sense inverter's DC switching point
   * - t_delay_ns (:math:`T_{delay}`)
     - 0.423 ns
     - dummy's threshold crossing to mloff rise
   * - t_latch_ns (:math:`T_{latch}`)
     - 0 ns
     - mloff rise to the last match output, where that comes later

Curves
------

The plots are generated files. ``make plots`` runs the word bench at typ with ``signoff sim signoff/tcam.toml
word --corner typ --samples 0 --at vddc=0.8 --out build/plots/word`` and then ``python3 doc/plots.py`` on the
``spec/values.csv`` of a sign-off run, given as ``VALUES``.

.. figure:: match_line.png

   The word's match line at typ for the matching search and for its worst one-bit mismatch (bit 0), each from its own
   eval edge, with the sense threshold and the rise of mloff. Drawn by ``match_line`` of ``doc/plots.py`` from the
   word bench run above on commit fab66a5. In that run the threshold read on a 100 mV/ns ramp is 524 mV and the
   margin is 329 mV on the mismatch side and 399 mV on the match side. The matching line steps up by about 90 mV as
   its switch closes, from the charge that the source's own node holds between searches. The word bench switches its
   search lines 0.33 ns after clk rise, where the drivers settle them at slow_cold, so at typ they move about 0.01 ns
   after eval (evalb falls 0.32 ns after clk rise in the array bench), and both lines dip as the stacks' internal
   nodes charge. In the macro the lines settle before eval at every corner.

.. figure:: margin_corners.png

   Margin and full-care search delay of the array bench at the five corners, against the specification's 80 mV and
   3 ns (local CI run of commit 1ee5c7e). Drawn by ``margin_corners`` of ``doc/plots.py``.

.. figure:: energy_blocks.png

   Search energy at typ by block group, beside each group's budget. Drawn by ``energy_blocks`` of
   ``doc/plots.py`` from the values and the energy bench's post log of the local CI run of commit 1ee5c7e.

Open items
----------

The items below stand on the open list of ``signoff/pending``. The first is a row of the specification that is not
met, and the others are the design's own checks.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - item
     - state
   * - search_energy
     - Not met. 6.90 fJ per bit at typ against the specification's 6 fJ, in drawn charge only over one more cycle,
       1.767 pJ a search against a budget of 1.40 pJ. The race, the dummy and outputs, the control nets and the
       control state end more than 20 % over their lines. This is the fifth attempt. The earlier ones gave 9.27,
       12.17, 10.64 and 7.59 fJ.
   * - race_charge
     - Not met. The match line needs 20.8 fC to reach its threshold at slow_cold on the extracted core (mean of
       40 samples), 13.4 fC of it fixed load and 7.4 fC in the stacks, against a design budget of 12.6 fC.
   * - wake_up, vbp_settle
     - Met at typ, fast_hot and fs_hot (0.2 us and at most 0.50 us). At slow_cold and sf_cold the power-up bench
       stops with a timestep too small during the supply ramps, so neither figure is shown there.

The area of the whole macro is not known because only the core is drawn.
