Crossings of the operating ranges
=================================

The shortest bench of each block was run once at the eight crossings of the specification's ranges, VDD 1.08 and
1.32 V, VDDC 0.76 and 0.84 V, -40 and 105 C, with typical models, by the commands that ``make crossings`` runs
(``signoff sim`` of the word, readback and core benches with ``--corner typ --at``). These runs are outside CI and
were made on 2026-12-23. The word and readback benches ran on the decks of commit 52ff8d4, and the core bench on
those of commit c74460a at every crossing. The match path is the extracted core.

.. list-table::
   :header-rows: 1

   * - VDD
     - VDDC
     - temp
     - word margin (mV)
     - threshold (mV)
     - cycle slack (ns)
     - race charge (fC)
     - readback errors of 96
     - core delay (ns)
   * - 1.08
     - 0.76
     - -40
     - 382
     - 540
     - 2.10
     - 20.6
     - 0
     - 1.67
   * - 1.08
     - 0.76
     - 105
     - 280
     - 450
     - 2.25
     - 17.9
     - 0
     - 1.56
   * - 1.08
     - 0.84
     - -40
     - 393
     - 540
     - 2.23
     - 20.6
     - 0
     - 1.55
   * - 1.08
     - 0.84
     - 105
     - 284
     - 450
     - 2.31
     - 17.9
     - 0
     - 1.51
   * - 1.32
     - 0.76
     - -40
     - 337
     - 569
     - 2.95
     - 22.0
     - 0
     - 1.25
   * - 1.32
     - 0.76
     - 105
     - 254
     - 476
     - 3.06
     - 18.7
     - 0
     - 1.11
   * - 1.32
     - 0.84
     - -40
     - 367
     - 569
     - 3.19
     - 22.0
     - 0, after the operating-point change
     - 1.02
   * - 1.32
     - 0.84
     - 105
     - 252
     - 476
     - 3.12
     - 18.7
     - 0
     - 1.03

No search ran late, no search was read wrong, and every bit read back right. Two runs on the decks of commit
52ff8d4 gave no figure, because their transient operating point failed at the first timepoint: the readback bench
at VDD 1.32 V, VDDC 0.84 V and -40 C, and the core bench at VDD 1.32 V, VDDC 0.76 V and -40 C. The readback bench
now takes its transient operating point at 2 ns steps, and the core bench tries gmin stepping first, as the word
bench does. Both then ran at those crossings on commit c74460a, and the core bench was run again at all eight,
which gives the core column above. That core bench carried no load for the fifteen rows it leaves out on evalb, mloff, en and enb; with that load (commit 62aa44c) the core delay at the five corners rose by 0.05 to 0.1 ns, and the crossings were not run again. With the source switched directly by evalb and mloff and the latch enables made
in ml_delay, the core bench at VDD 1.32 V, VDDC 0.84 V and 105 C, which read a one-bit mismatch as a match on the
first design, read every search right.
