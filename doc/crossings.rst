Crossings of the operating ranges
=================================

The shortest bench of each block was run once at the eight crossings of the specification's ranges, VDD 1.08 and
1.32 V, VDDC 0.76 and 0.84 V, -40 and 105 C, with typical models, by the commands that ``make crossings`` runs
(``signoff sim`` of the word, readback and core benches with ``--corner typ --at``, the eight points side by side).
These runs are outside CI and were made on 2026-12-23 on commit fab66a5, with the match rows and ml_delay as
extracted, after each row's source switch moved below the source and the bias lost its switch copy. The word and
core benches take their operating point by gmin stepping, and the readback bench by gmin and source stepping with
its latches and cells held.

.. list-table::
   :header-rows: 1

   * - VDD
     - VDDC
     - temp
     - word margin (mV)
     - threshold (mV)
     - cycle slack (ns)
     - race charge (fC)
     - bias (uA)
     - readback errors of 96
     - core delay (ns)
     - core errors
   * - 1.08
     - 0.76
     - -40
     - 358
     - 552
     - 2.75
     - 20.0
     - 6.3
     - 0
     - 1.76
     - 0
   * - 1.08
     - 0.76
     - 105
     - 286
     - 462
     - 2.91
     - 16.9
     - 6.7
     - 0
     - 1.66
     - 0
   * - 1.08
     - 0.84
     - -40
     - 393
     - 552
     - 2.88
     - 20.0
     - 7.6
     - 0
     - 1.64
     - 0
   * - 1.08
     - 0.84
     - 105
     - 290
     - 462
     - 2.96
     - 16.9
     - 7.3
     - 0
     - 1.60
     - 0
   * - 1.32
     - 0.76
     - -40
     - 293
     - 579
     - 3.42
     - 20.9
     - 8.1
     - 0
     - 1.39
     - 0
   * - 1.32
     - 0.76
     - 105
     - 253
     - 487
     - 3.55
     - 18.0
     - 10.1
     - 0
     - 1.24
     - 0
   * - 1.32
     - 0.84
     - -40
     - 358
     - 579
     - 3.63
     - 20.9
     - 12.3
     - 0
     - 1.16
     - 0
   * - 1.32
     - 0.84
     - 105
     - 248
     - 487
     - 3.61
     - 18.1
     - 11.8
     - 0
     - 1.18
     - 0

No search ran late, every search of the word and core benches gave the right vector, and every bit read back
right. The bias string draws 12.3 uA at VDD 1.32 V, VDDC 0.84 V and -40 C, above the 10 uA that the energy plan
allows one string. The least word margin, 248 mV at VDD 1.32 V, VDDC 0.84 V and 105 C, is on the mismatching side.
The word bench switches its search lines 0.33 ns after clk rise at every point, which is where the drivers
settle them at slow_cold. At the points with typical models, and most at 1.32 V, eval comes earlier than that, so
the lines there move after eval and the word figures are taken on a later search-line edge than the macro gives.

The crossings were first run on commit 52ff8d4, before the single source switch, ctrl's eval pulse and the key
latches that drive the lines. There, two runs gave no figure because their transient operating point failed at the
first timepoint (the readback bench at VDD 1.32 V, VDDC 0.84 V and -40 C, and the core bench at VDD 1.32 V, VDDC
0.76 V and -40 C), which led to the operating-point settings above, and the core bench at VDD 1.32 V, VDDC 0.84 V
and 105 C read a one-bit mismatch as a match on the first design. On commit c779c57, with the switch above the source, no run failed either, the least word margin
was 244 mV and the bias drew up to 11.8 uA. No run failed on commit fab66a5.
