Crossings of the operating ranges
=================================

The shortest bench of each block was run once at the eight crossings of the specification's ranges, VDD 1.08 and
1.32 V, VDDC 0.76 and 0.84 V, -40 and 105 C, with typical models, by the commands that ``make crossings`` runs (``signoff sim`` of the
word, readback and core benches with ``--corner typ --at``). These runs are outside CI. The word bench ran on the
netlists of commit 07acd4f with its mismatch rows left out, and the readback and core benches on those of commit
b3c9242 (the same circuit, with both eval-latch nodes set at power-up), all on 2026-12-22. The match path is the
extracted core.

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
     - 385
     - 546
     - 1.47
     - 20.4
     - 0
     - 2.00
   * - 1.08
     - 0.76
     - 105
     - 275
     - 455
     - 1.65
     - 17.6
     - 0
     - 1.90
   * - 1.08
     - 0.84
     - -40
     - 382
     - 546
     - 1.68
     - 20.4
     - 0
     - 1.83
   * - 1.08
     - 0.84
     - 105
     - 275
     - 455
     - 1.74
     - 17.6
     - 0
     - 1.82
   * - 1.32
     - 0.76
     - -40
     - 387
     - 573
     - 2.56
     - 21.5
     - 0
     - 1.46
   * - 1.32
     - 0.76
     - 105
     - 241
     - 481
     - 2.65
     - 18.7
     - 0
     - 1.32
   * - 1.32
     - 0.84
     - -40
     - 347
     - 573
     - 2.85
     - 21.5
     - 0
     - 1.21
   * - 1.32
     - 0.84
     - 105
     - 233
     - 481
     - 2.74
     - 18.7
     - 0
     - 1.23, one wrong match

No search ran late and every bit read back right. At VDD 1.32 V, VDDC 0.84 V and 105 C the core bench read its
first search, a one-bit mismatch, as a match. Its transient operating point ended with evalb at 0.86 V, so eval
fired before the first clock edge, and the dummy's sense node had not recovered when the first search began. mloff
then rose at once and closed the latches on the match left by the false eval. The eval latch, evalb and mloff form
a loop through the dummy, and an operating point found from inconsistent starting values can settle inside it. The
case stands in ``signoff/pending``.
