Crossings of the operating ranges
=================================

The shortest bench of each block was run once at the eight crossings of the specification's ranges, VDD 1.08 and
1.32 V, VDDC 0.76 and 0.84 V, -40 and 105 C, with typical models, by the commands that ``make crossings`` runs
(``signoff sim`` of the word, readback and core benches with ``--corner typ --at``). These runs are outside CI and
were made on 2026-12-23 on commit c779c57, with the match rows and ml_delay as extracted and ctrl and the search-line
drivers of that commit. The word bench's operating point is found by gmin stepping, the readback bench's by a 400 ns
transient, and the core bench's by gmin stepping.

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
     - 374
     - 552
     - 2.51
     - 21.1
     - 6.1
     - 0
     - 1.94
     - 0
   * - 1.08
     - 0.76
     - 105
     - 271
     - 462
     - 2.66
     - 18.0
     - 6.4
     - 0
     - 1.85
     - 0
   * - 1.08
     - 0.84
     - -40
     - 383
     - 552
     - 2.65
     - 21.1
     - 7.2
     - 0
     - 1.81
     - 0
   * - 1.08
     - 0.84
     - 105
     - 278
     - 462
     - 2.71
     - 18.0
     - 6.9
     - 0
     - 1.80
     - 0
   * - 1.32
     - 0.76
     - -40
     - 336
     - 579
     - 3.23
     - 22.1
     - 8.1
     - 0
     - 1.53
     - 0
   * - 1.32
     - 0.76
     - 105
     - 247
     - 487
     - 3.35
     - 19.2
     - 9.7
     - 0
     - 1.40
     - 0
   * - 1.32
     - 0.84
     - -40
     - 354
     - 579
     - 3.48
     - 22.1
     - 11.8
     - 0
     - 1.30
     - 0
   * - 1.32
     - 0.84
     - 105
     - 244
     - 487
     - 3.43
     - 19.2
     - 11.0
     - 0
     - 1.34
     - 0

No search ran late, every search of the word and core benches gave the right vector, and every bit read back
right. The bias string draws 11.8 uA at VDD 1.32 V, VDDC 0.84 V and -40 C, above the 10 uA that the energy plan
allows one string, and 6.1 uA at typ.

The crossings were first run on commit 52ff8d4, before the single source switch, ctrl's eval pulse and the key
latches that drive the lines. There, two runs gave no figure because their transient operating point failed at the
first timepoint (the readback bench at VDD 1.32 V, VDDC 0.84 V and -40 C, and the core bench at VDD 1.32 V, VDDC
0.76 V and -40 C), which led to the operating-point settings above, and the core bench at VDD 1.32 V, VDDC 0.84 V
and 105 C read a one-bit mismatch as a match on the first design. No run failed on commit c779c57.
