Design failures
===============

Each entry is a failure met while the macro was designed, with its cause and the fix that went in.
Figures come from block runs at the named corner.

Long-channel replica bias
-------------------------

A replica stack with 2 um channels drew 4.7 times less than the compare stack at typ, 2.2 times
less at slow_cold and 8.2 times less at fast_hot, because the short stack's velocity saturation,
halo doping and temperature terms do not scale to a long channel. Row sources mirrored from it
would have run past the stack current at slow_cold and stopped a one-bit mismatch line from
holding low. Narrow replicas at minimum length tracked within 0.53 to 0.67, but only with a
0.5 um storage-side device. The replica is now an exact copy of the compare stack, and the
mirror sets the source to 0.6 of it (five diode fingers against three in each row).

Slow race at slow_cold
----------------------

With a 0.5 um storage-side compare device, the stack carried 12.5 uA at slow_cold, the source
6.6 uA, and the race from eval to mloff took 2.2 ns, which left no room for the 3 ns search
delay. The storage-side device is now 1 um wide, which doubles the stack current at the cold
corners (24.4 uA at slow_cold) and lowers its threshold spread.

Source switch below the source
------------------------------

A PMOS gating switch between the source and the match line sees a gate drive of only the
match-line voltage, and its copy in the bias sat at vbp with its bulk at vdd. The copy's body
effect cut the replica current from 18 uA to 5.4 uA at typ. The switch now sits between vdd
and the source, with full gate drive, and the bias holds an always-on copy in the same place.

Bias kick from the sources
--------------------------

Seventeen 6 um by 1 um sources turning on together moved vbp by about 50 mV at typ with 3 pF
on it, since each source's channel charge is drawn from vbp. Sources of 3 um by 0.5 um (three
fingers) and 6 pF of PMOS capacitance bring the step to 6 to 9 mV in the word bench.

Sense node loaded by the latch
------------------------------

The dummy's sense inverter drove the output latch and the delay element directly. When the
latch opened at the start of eval, charge sharing with the held node pulled the sense node to
0.69 V, close to the delay element's trip point, and its weak pull-up took 0.7 ns to recover.
A small inverter (hit) now buffers the sense node from the latch and the delay element.

Unpowered macro in ngspice
--------------------------

The first whole-macro runs showed every block inside the macro at 0 V while the supply source sat
at 1.2 V. In a subcircuit with more than 100 ports, ngspice replaces a node that shares its name
with a ``.param`` (here ``vdd`` and ``vddc``, which every corner defines) by the parameter's
value. A 100-port test passes and a 101-port test fails with ngspice 45. The supply nets inside
``tcam_array``, ``tcam_blocks`` and ``tcam_macro`` now carry other names (``vdd_pin``,
``vddc_pin``, ``vdd_rows``, ``vddc_cells``).

First read missed at typ
------------------------

With 0.2 um access devices and a 0.15 um by 1.2 um read PMOS, a bit line fell only 0.3 V during a 1 ns word
line (about 19 uA into 30 fF), and the read inverter did not switch. The access devices are now 1.0 um, the
pull-downs 1.5 um, and the read PMOS 0.3 um by 0.6 um.

Read sense stage on the storage supply
--------------------------------------

A first read stage on VDDC, meant to let its trip point follow the storage supply, ran near threshold at -40 C and
moved only when the bit line had fallen about 0.3 V. The read inverter is a clocked inverter on VDD.

Slave latch that could not pass a one
-------------------------------------

The first search-line slave was a pass gate with an unclocked keeper. A rising value stuck at 0.48 V, because the
minimum PMOS of the pass gate lost to the keeper and the NMOS passed only up to VDD less a threshold. The key and
care logic now sits before the slave, and the slave's keeper is clocked off while lp is high.

Held-off search took the next key
---------------------------------

When a held-off search fired lp after clk fall, the master latches had reopened while the slaves were
transparent, and the next key went straight to the search lines. The master enable is now also held low while a
search is pending or lp is high.

Reads that returned the precharged bit lines
--------------------------------------------

In the first whole-macro readback at typ, every bit read back as 0 with rcare 0 (48 of 64 wrong). The read enable,
the write enable and the precharge all ended on one control edge, one buffer after the word line fell, so the
precharge refilled the bit lines while the read latch was still open. With the strobes ending 0.25 ns after the
word line, the read inverter's output had reached only 0.47 V when the latch closed, so every bit still read 0.
The read and write strobes now end about 0.45 ns after the word line, and the precharge returns about 0.2 ns
after them, which read 32 of 32 bits correctly in a one-row readback at typ. The word-line pulse gained one
delay stage, to about 1 ns at typ, because the column bench needed 1 ns for a safe read there.

Word bench operating point
--------------------------

In 4 of 40 mismatch samples at slow_cold the word bench stopped with "Transient op failed, timestep too small"
after gmin stepping failed. Skipping gmin stepping for source stepping let sample 14 run (margin 378 mV), but in a
later run source stepping failed in samples 9, 20, 23 and 33. With its match latches started by ``.ic`` and the
operating point taken from a transient at 4 ns steps, as in the macro benches, all four ran by hand, but sample 6
at typ then failed with "timestep too small". The word bench now tries source stepping first and falls back to a
transient at 1 ns steps, which ran all five samples by hand.

Storage leakage ratio
---------------------

In the column bench one tcam_store drew 1.50 nA from VDDC at 0.8 V and 2.12 nA at 1.2 V (typ, 85 C), a power ratio
of 0.47 against the 0.4 limit. The kit's minimum-length lv devices show little drain-induced barrier lowering at
85 C (off-current at 0.8 V is 0.74 to 0.83 of that at 1.2 V), and longer channels leak more, so the cell alone
cannot reach the limit. This is the first recorded attempt at that row.

Search energy over budget
-------------------------

The energy bench gave 2.37 pJ a search at typ against the 1.27 pJ of the plan. The match rows draw 0.95 pJ (0.44
budgeted); how that splits between the sources, the sense inverters and the latches was not measured. The bias
draws 0.28 pJ (0.12 budgeted), since the exact replica carries a whole stack current, 46 uA at typ in a run by
hand, against the plan's 20 uA. The search-line drivers and latches take 0.68 pJ (0.51) and the control 0.46 pJ
(0.20); in the block bench of ctrl and sixteen drivers the eval, lp and master-enable drivers and three
flip-flops clocked every cycle made most of it.

Macro runs past the CI time limit
---------------------------------

The whole ``signoff run`` did not finish in its 120 minutes. Each macro run found its operating point by source
stepping, which took about 6,000 Newton iterations at about 0.1 s each on one thread (7 minutes at typ, 11 minutes
with seven runs sharing the machine), and the array bench's transient took about 130 iterations a nanosecond.
Earlier timings by hand had let ngspice use several threads and looked four times shorter. Direct Newton and gmin
stepping did not converge, because about a hundred latches (the key and care masters and slaves, the match-output
latches and the read keepers) had no initial condition and sat at their balance points. Every latch now starts from
an ``.ic`` at its idle state, and the operating point comes from ngspice's transient operating point (``optran``,
4 ns steps for 400 ns), which took about 600 iterations and set vbp to within 10 uV of the source-stepping value at
typ. Gear integration with reltol 2e-3 took a fifth fewer transient iterations than with the default 1e-3, and the
first clock edge moved from 5 ns to 2 ns. The figures come from runs by hand of the array bench cut to 25 ns at typ.

False operating point with trapezoidal steps
--------------------------------------------

With trapezoidal integration the transient operating point at 4 ns steps ended with 89 uA drawn from VDD against
46 uA, and about 1 uA flowing in each 500 ohm input, so the latches started from a state that no real circuit
holds. Trapezoidal steps that long ring on the stiff latch nodes. The macro benches use gear.

Leakage bench lost its operating-point method
---------------------------------------------

The leakage bench changes the storage supply with ``alterparam`` and ``reset`` between its two runs. The reset also
dropped the ``optran`` setting, so the second operating point went back to gmin stepping and did not finish, and
the first run's power was gone with its plot. The bench now repeats ``optran`` after the reset and keeps the first
figure in a control variable.

Reads at 0.76 V storage
-----------------------

With the strobes ending 0.45 ns after the word line, the readback bench at 0.76 V storage read every bit as 0 at
typ and sf_cold and missed 8 bits at fast_hot. A column bench (ctrl, the sixteen word-line drivers and one column)
showed the causes. At typ the word line rose slowly and stayed above half supply for only 0.76 ns, so the bit line
fell to 0.35 V and the long read PMOS raised its output to 0.14 V before the strobe closed. At sf_cold the
delay-timed pulse was shortest (0.58 ns) while the cell was weakest, and the bit line stopped at 0.59 V, above the
0.55 V trip point. At fast_hot the strobe closed 0.15 ns after the word line, before read0b had reached the
latch's trip point. At slow_cold the word line was still on 0.30 ns after clk fall. The word line now rises from a
10 um pull-up and starts one gate earlier, the read inverters are wider (PMOS 1.0/0.4 um, NMOS 2.4 um, trip 0.39
to 0.57 V over the corners), the read strobe ends at clk fall and precharge one delay gate later, and the write
enable ends with the word line so that the write drivers do not follow data that changes at clk fall. The column
bench then read every bit at all five corners, with the word line off 0.17 ns before clk fall at slow_cold, and
the readback bench read 0 of 64 bits wrong at all five corners by ``signoff sim``.

Storage pull-ups on the storage supply's wells
----------------------------------------------

The whole macro drew 0.32 uW from VDDC at 0.8 V and 0.78 uW at 1.2 V (typ, 85 C), a ratio of 0.407. Block runs at
the same corner split one tcam_store's 1.50 nA (2.12 nA at 1.2 V) into its two off pull-downs, 0.45 nA each (0.59),
the two access devices on the low side of each cell, 0.27 nA each (0.36) from the precharged bit lines, the two off
pull-ups, 31 pA each (41), and about 13 pA of gate leakage (140). Junction leakage stays under 1 pA. Each column
adds 0.87 nA (1.44), 0.81 nA (1.07) of it through the four write-driver pull-downs on the precharged bit lines, and
each word-line pull-up leaks 46 pA at 0.8 V against 4.93 nA at 1.2 V, where its gate at VDD no longer sits above its
source. The pull-downs and access devices hold the read and the write at minimum length, so the pull-ups were the
path left to cut. Their n-wells now sit on VDD, 0.4 V above their sources at 0.8 V storage, which cuts an off
pull-up to 5.4 pA and leaves the 1.2 V figures alone. The leakage bench by ``signoff sim`` at typ and 85 C then gave
0.308 uW against 0.782 uW, a ratio of 0.393, with 54.5 uW and 63.2 uW from both supplies, nearly all of it the bias
replica's 45 to 52 uA on VDD. In butterfly runs by hand the cell's read margin fell by 8 to 19 mV over the five
corners (110 mV at fs_hot) and its write trip rose by 14 to 29 mV, and the readback bench read 96 of 96 bits right
at typ, slow_cold and fs_hot. VDD must not drop below VDDC by a diode drop, at power-up included, or the pull-up
sources forward-bias into their wells, and the drawn cells need their wells apart from the VDDC wells of the
precharge, write and word-line pull-ups.

Series replica slowed the race
------------------------------

The exact replica drew a whole stack current, 46 uA at typ. Two strings of six search-line devices over six
storage-side devices, each a copy of the compare device, draw 18.6 uA at typ, and the spread of a row source
fell from 7.9 % to 3.4 % of its mean in DC runs by hand (slow_cold, 20 and 30 samples). They track the stack less well than the
exact copy: at 0.3 V on the line they carry 0.37 of a stack at slow_cold and 0.51 at fast_hot, against 0.50 and
0.63 for the exact copy, because the stacked devices each see a fraction of the drain voltage. With the old mirror
of 3 to 2 the source at slow_cold fell from 12.9 to 8.1 uA and four searches of the word bench ended after the next
clk rise. The mirror now sets 3 um of source against 1.2 um of diode, chosen on the extracted core, and fast_hot
keeps a one-bit margin of 157 mV in the word bench.

Drawn core slower than the schematic
------------------------------------

On the first extraction of the drawn row every stage from the dummy's threshold crossing to mloff was 1.5 to 2
times slower than on the schematic, and the word bench at slow_cold gave 18 eval pulses for 20 searches. The match
line carries 13.1 fF of wiring against the 10 fF estimated, and the hit node couples 1.7 fF to evalb and 1.5 fF to
en, which switch against it. The hit inverter is now twice as wide, mloff is driven by a NOR of the dummy's hit and
evalb instead of a four-stage chain, the evalb driver is 2.4/4.8 um with a stronger eval latch ahead of it, and the
set path of eval lost its load capacitors, which put eval 0.4 ns after the search lines at slow_cold. The core
bench then gave 2.97 ns at slow_cold and the word bench ran every search inside its cycle.

Longer sense pull-up fired mloff early
--------------------------------------

A sense pull-up of 0.15/0.8 um lowered the slow_cold threshold on the extracted core from 581 to 538 mV, but the
dummy's sense node then took longer than the gap between eval fall and the next eval rise to recover. Since mloff
is the NOR of the dummy's hit and evalb, mloff rose 0.27 ns into the next search, and the word bench gave a margin
of -555 mV. The pull-up is back at 0.15/0.5 um. The dummy's line must reset before the next eval, which leaves at
least 1.3 ns at slow_cold.

Word bench operating point
--------------------------

With fifteen loaded rows and the charge probe in the word bench, source stepping took four minutes, and the
transient operating point failed at slow_cold with 4 ns steps and, after a resize, with 1 ns steps (timestep too
small at the search flip-flop). Steps of 0.5 ns passed, as did 2 ns steps and a supply ramp, in the same deck.

Search energy, second attempt
-----------------------------

With the energy bench counting only drawn charge over one more cycle, and key and care changing once a cycle, the
energy at typ came to 12.17 fJ per bit by ``signoff sim``: rows 1.42 pJ, search-line drivers 0.79 pJ, control
0.70 pJ and bias 0.19 pJ a search. Every mismatching row carries its source from eval until mloff switches it off,
and the mirror that the slow_cold race needs makes that current about 0.9 of a stack at typ. The wider evalb and
eval-latch devices add to control. The row is open, with two recorded attempts.
