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
the setup and hold times below. The benches apply every input at these limits, so the macro has not been run with
tighter ones.

.. list-table::
   :header-rows: 1

   * - input
     - setup to clk rise
     - hold after clk rise
   * - ``search``, ``write``, ``read``
     - 4.8 ns as applied (shorter setup not run)
     - 0.2 ns
   * - ``key``, ``care``
     - 0.3 ns
     - 0.2 ns
   * - ``addr``, ``wdata``, ``wcare``
     - 0.7 ns
     - until clk fall

Key and care pass through latches that are open while clk is low before a search edge and close at clk rise, so a
key launched by a flip-flop on the same clk edge is not captured by that edge. The latches drive the search-line
drivers directly, so the lines follow the key in the low half of clk and have settled when clk rises. They stay
closed in cycles without a search and through a race that runs past clk fall.

Search
~~~~~~

The search lines switch about 0.57 ns after clk rise and evalb falls about 0.15 ns after them (the
model's fit at typ). The search delay runs from the search-line edge to the last valid match output, and is at most
2.56 ns at full care over the five corners (slow_cold), against the specification's 3 ns. The match vector is valid
one search delay after the search-line edge, which comes to about 3.5 ns after clk rise at the slow corner. It is
held until the next search's eval, because the output latches open at eval and pass the reset lines. That comes at
the earliest about 0.2 ns after the next clk rise. When no search follows, the outputs hold. The cycle slack from the end of a
search (mloff fall) to the next clk rise is at least 0.93 ns over 40 mismatch samples at slow_cold.

Encoder outputs
~~~~~~~~~~~~~~~

The encoder registers the match vector of a search at the next clk rise, so ``addr`` and ``hit`` for a
search taken at one rise appear one cycle later, a clock-to-output delay after the following rise, and hold until
the rise after that. Its constraints give match a maximum input delay of 3.5 ns and a minimum of 0.2 ns from clk.

Write and read
~~~~~~~~~~~~~~

The word-line pulse is timed from clk rise and ends before clk fall, 0.17 ns before it at slow_cold in a
column bench. Address and data may change at clk fall, and the write drivers turn off with the word line.

The read latches close at clk fall. rdata and rcare are valid from shortly after clk fall (about 0.55 ns
at the slow corners) until the next read.

Power-up
~~~~~~~~

No search may be taken for 1 us after the supplies come up, because vbp starts near VDD on its
decoupling and the bias needs about 0.5 us to pull it down. This figure is estimated by hand and has not been run.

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

Each figure comes from one of the runs below. The macro benches simulate the match rows and ml_delay as extracted
from their drawing and every other block from its schematic, which the table calls *schematic, extracted core*.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - run
     - command
   * - CI c74460a
     - ``signoff run signoff/tcam.toml`` in a local run of ``.ci/run`` on a clean clone of commit c74460a, on
       2026-12-23, which ended SIGNOFF OPEN with every failed row on the open list. The core configuration in the
       same run found no DRC violation and an LVS match.
   * - core 62aa44c
     - ``signoff run signoff/core.toml`` on commit 62aa44c, with the gate charge of the fifteen absent rows on the
       enable nets. It passed DRC and LVS.
   * - CI 8745816
     - ``signoff run signoff/tcam.toml`` in a local run of ``.ci/run`` on a clean clone of commit 8745816, on
       2026-12-23, the first with the model, encoder and flow benches. Its macro figures equal those of CI c74460a to
       the digits of the table.

.. list-table::
   :header-rows: 1
   :widths: 14 18 9 5 5 5 9 5 12 9 9
   :width: 100%

   * - row
     - figure
     - limit
     - typ
     - fast_hot
     - fs_hot
     - slow_cold
     - sf_cold
     - from
     - run
     - status
   * - function_typ
     - array.match_errors
     - 0
     - 0
     -
     -
     -
     -
     - schematic, extracted core
     - CI c74460a
     - met
   * - function
     - array.match_errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic, extracted core
     - CI c74460a
     - met
   * - onebit_positions
     - array.onebit_positions
     - at least 16
     - 16
     - 16
     - 16
     - 16
     - 16
     - schematic, extracted core
     - CI c74460a
     - met
   * - dontcare_bits
     - array.dontcare_bits
     - at least 16
     - 16
     - 16
     - 16
     - 16
     - 16
     - schematic, extracted core
     - CI c74460a
     - met
   * - search_delay
     - array.delay_ns, full care
     - at most 3 ns
     - 1.33
     - 0.88
     - 1.55
     - 2.56
     - 1.54
     - schematic, extracted core
     - CI c74460a
     - met
   * -
     - array.delay_masked_ns, fully masked key
     -
     - 1.09
     - 0.74
     - 1.29
     - 2.09
     - 1.19
     - schematic, extracted core
     - CI c74460a
     - printed
   * - core_search_delay
     - core.delay_ns
     - at most 3 ns
     - 1.32
     - 0.88
     - 1.56
     - 2.47
     - 1.50
     - schematic, extracted core (one word)
     - core 62aa44c
     - met
   * - margin
     - array.margin_mv
     - at least 80 mV
     - 332
     - 185
     - 269
     - 342
     - 285
     - schematic, extracted core
     - CI c74460a
     - met
   * - margin_mismatch
     - word.margin_mv, mean less 3 sigma of 40 samples
     - above 20 mV
     -
     -
     -
     - 303 (mean 350, sigma 15.5)
     -
     - schematic, extracted core
     - CI c74460a
     - met
   * - late_searches
     - word.late_searches, every sample
     - 0
     -
     -
     -
     - 0 in each of 40
     -
     - schematic, extracted core
     - CI c74460a
     - met
   * - cycle_slack
     - word.cycle_slack_ns, every sample
     - at least 0.5 ns
     -
     -
     -
     - 0.93 least, 1.09 mean
     -
     - schematic, extracted core
     - CI c74460a
     - met
   * - margin_0v7 (stretch)
     - word.margin_mv at VDDC 0.7 V
     - at least 40 mV
     -
     -
     -
     - 267
     -
     - schematic, extracted core
     - CI c74460a
     - met
   * - static_power_ratio
     - leakage.ratio at 85 C
     - at most 0.4
     - 0.393
     -
     -
     -
     -
     - schematic, extracted core
     - CI c74460a
     - met
   * - search_energy
     - energy.fj_per_bit
     - at most 6 fJ
     - 10.64
     -
     -
     -
     -
     - schematic, extracted core
     - CI c74460a
     - **not met**
   * - readback
     - readback.errors at VDDC 0.76 V
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic, extracted core
     - CI c74460a
     - met
   * - readback_bits
     - readback.bits at VDDC 0.76 V
     - at least 64
     - 96
     - 96
     - 96
     - 96
     - 96
     - schematic, extracted core
     - CI c74460a
     - met
   * - model_delay
     - model.delay_error_pct
     - at most 15 %
     - see `Model`_
     -
     -
     -
     -
     - model against schematic, extracted core
     - CI 8745816
     - met

Search energy is not met. A search of random full-care keys at typ costs 2.72 pJ, which is 10.64 fJ per bit
against the specification's 6 fJ. The energy bench puts each block group on its own supply and counts drawn charge
over the ten searches and one cycle after them. 19 fC a search flows back into the storage supply and is not
credited. The idle macro at typ and 85 C draws 0.308 uW from the storage supply at 0.8 V against 0.783 uW at 1.2 V,
and 21.4 uW against 25.8 uW from both supplies, most of it in the bias strings.

The encoder rows have no corner. Its bench is logic in Icarus with no delays, and the flow times the slow and fast
Liberty corners itself, one at a time, with a 5 % derate on every path.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - value
     - from
     - run
     - status
   * - encoder_bench
     - encoder.failures
     - 0
     - 0
     - RTL encoder behind the model, in Icarus
     - CI 8745816
     - met
   * - encoder_reset
     - encoder.reset_unknowns
     - 0
     - 0
     - RTL encoder, in Icarus
     - CI 8745816
     - met
   * - flow_violations
     - flow.violations
     - 0
     - 0
     - routed layout
     - CI 8745816
     - met
   * - setup_slack_slow
     - flow.setup_slack_slow_ns
     - at least 0 ns
     - 0.676
     - routed layout, extracted
     - CI 8745816
     - met
   * - hold_slack_slow
     - flow.hold_slack_slow_ns
     - at least 0 ns
     - 0.247
     - routed layout, extracted
     - CI 8745816
     - met
   * - setup_slack_fast
     - flow.setup_slack_fast_ns
     - at least 0 ns
     - 1.112
     - routed layout, extracted
     - CI 8745816
     - met
   * - hold_slack_fast
     - flow.hold_slack_fast_ns
     - at least 0 ns
     - 0.189
     - routed layout, extracted
     - CI 8745816
     - met

The planted faults were caught in the runs above. The read inverter's swapped strobes failed the readback row in
5.8 minutes in CI c74460a, the swapped storage pins of the drawn row failed LVS in both configuration runs, and the
encoder's hit flag without row 15 gave 5 failures in the encoder bench.

Area
----

The drawn core is one row's source, sense amplifier and mloff gating with the sixteen compare stacks of one word
(match_row), which covers 804 um2, and the delay element (ml_delay), which covers 255 um2. The routed encoder holds 66 cells in 780 um2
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

   V_{match} = \min\left(V_{DD},\; V_{th} + \frac{I_{th}\,T_{delay}}{C_{fixed} + n\,C_{stack}}\right)

and a line with *k* conducting stacks settles at :math:`V_k = I_{src} / (k\,G_{pd})`. The model's margin is the
lesser of :math:`V_{match} - V_{th}` and :math:`V_{th} - V_1`. Read data appears 0.55 ns after clk fall.

The model bench (``python3 -m tcam.model``, the ``model`` bench of ``signoff/tcam.toml``) fits the parameters from
five block benches at the corner, on the same netlists as the macro benches. The source bench holds seventeen row
sources on the bias at fixed line levels, the charge bench ramps one row's line with and without the word's key,
the pull-down bench sweeps the line of a row with one conducting stack, the launch bench runs ctrl and the sixteen
search-line drivers, and the delay bench ramps the dummy's line into ml_delay. The model then runs in Icarus
through the cycles of a transistor bench of one word, its dummy and the fifteen rows of the searched table, with
ctrl, the search-line drivers, ml_delay and the bias, and its search delay is compared with that bench's at typ. The model's margin is not compared with the transistors by any row.

The table holds every figure of the model bench at typ, the fit and the comparison, from run CI 8745816.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - meaning
   * - delay_error_pct
     - 4.30 %
     - model delay against the transistors', the model_delay row (at most 15 %)
   * - transistor_delay_ns
     - 1.321 ns
     - search delay of the search on transistors
   * - delay_ns
     - 1.378 ns
     - search delay of the model
   * - margin_mv
     - 300.7 mV
     - margin of the model
   * - t_launch_ns (:math:`T_{launch}`)
     - 0.574 ns
     - clk rise to search-line edge
   * - t_sl_ns (:math:`T_{sl}`)
     - 0.151 ns
     - search-line edge to eval
   * - q_fixed_fc (:math:`Q_{fixed}`)
     - 12.27 fC
     - match-line charge to threshold with no stack conducting
   * - q_stack_fc (:math:`Q_{stack}`)
     - 0.460 fC
     - added charge of each cared bit
   * - c_fixed_ff (:math:`C_{fixed}`)
     - 27.23 fF
     - line capacitance at threshold with no stack conducting
   * - c_stack_ff (:math:`C_{stack}`)
     - 0.864 fF
     - added capacitance of each cared bit at threshold
   * - i_src_ua (:math:`I_{src}`)
     - 26.53 uA
     - row source current, harmonic mean over the swing to threshold
   * - i_threshold_ua (:math:`I_{th}`)
     - 26.17 uA
     - row source current at threshold
   * - g_pd_us (:math:`G_{pd}`)
     - 178.5 uS
     - chord conductance of one conducting stack at its settled level
   * - v_th (:math:`V_{th}`)
     - 0.503 V
     - sense threshold
   * - t_delay_ns (:math:`T_{delay}`)
     - 0.472 ns
     - dummy's threshold crossing to mloff rise
   * - t_latch_ns (:math:`T_{latch}`)
     - 0.015 ns
     - mloff rise to the last match output, where that comes later

Curves
------

The three plots are generated files. ``make plots`` runs the word bench at typ with ``signoff sim signoff/tcam.toml
word --corner typ --samples 0 --at vddc=0.8 --out build/plots/word`` and then ``python3 doc/plots.py`` on the
``spec/values.csv`` of a sign-off run, given as ``VALUES``.

.. figure:: match_line.png

   The word's match line at typ for the matching search and for its worst one-bit mismatch (bit 0), each from its
   own eval edge, with the sense threshold and the rise of mloff. Made by the commands of ``make plots`` from the word
   bench on the decks of commit 825d803. In that run the threshold is 513 mV, mloff rises 1.19 to 1.21 ns after eval, and the
   margin is 329 mV on the mismatch side and 417 mV on the match side.

.. figure:: margin_corners.png

   Margin and full-care search delay of the array bench at the five corners, against the specification's 80 mV and
   3 ns. Made by ``make plots`` from the values of a local CI run of commit ca9c55f, whose macro figures equal those
   of CI c74460a to the digits of the results table.

.. figure:: energy_blocks.png

   Search energy at typ by block group, against the specification's 6 fJ per bit, which is 1.536 pJ for a search of
   256 bits. Made by ``make plots`` from the values and the energy bench's log of the same run of commit ca9c55f.

Open items
----------

The rows below stand on the open list of ``signoff/pending``. The first is a row of the specification that is not
met, and the other two are the design's own checks that are not met.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - item
     - state
   * - search_energy
     - Not met. 10.64 fJ per bit at typ against the specification's 6 fJ, in drawn charge only over one more cycle.
       The match rows take 0.87 pJ a search, the search-line drivers 0.79 pJ, control 0.89 pJ and the bias
       0.17 pJ, and control and the drivers alone take 6.6 fJ per bit. This is the third attempt. The first gave
       9.27 fJ and the second 12.17 fJ.
   * - race_charge
     - Not met. The match line needs 21.9 fC to reach its threshold at slow_cold on the extracted core (mean of
       40 samples), 14.2 fC of it fixed load and 7.7 fC in the stacks, against a design budget of 12.6 fC.
   * - vbp_agreement
     - Not met. The vbp step of the search in which every row matches is 6.6 mV in the array bench at slow_cold
       against 7.7 mV mean over the 40 word samples, 17 % apart against 10 %. The word bench starts from a DC
       operating point and the array bench from a 400 ns transient. The two are not compared at typ.

Three further points are not covered by any run. The 1 us wait after power-up is a hand estimate, setup times of
the operation inputs shorter than 4.8 ns have not been run, and the area of the whole macro is not known because
only the core is drawn.
