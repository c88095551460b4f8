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

With fifteen loaded rows and the charge probe in the word bench, source stepping took four minutes, and the
transient operating point failed at its first timepoint (timestep too small at the search flip-flop's output) in
one deck or another whatever its step: 4 ns and 1 ns in the nominal slow_cold deck, 0.5 ns in sample 38 of the
40-sample run, 2 ns in samples 1 and 5 of 13 tried. Gmin stepping converged in all eight decks tried, in about 16 s,
and left vbp at its DC value, 30 mV below where 400 ns of transient leave it at slow_cold, where the bias runs
near 9 uA into its 5 pF decoupling. The word bench now tries gmin stepping first. Its 40-sample figures in the
design review came from the transient operating point at 0.5 ns, with sample 38 lost.

Search energy, first attempt
----------------------------

The first energy bench at typ gave 9.27 fJ per bit in the local CI run of commit 53fa6eb: match rows 0.96 pJ,
search-line drivers 0.68 pJ, control 0.47 pJ and bias 0.27 pJ. The bias drew 46 uA from one minimum-area replica
stack, and the bench credited the charge that flowed back into a supply. The bias became two replica strings
drawing 18.6 uA at typ, and the bench now counts drawn charge only.

Search energy, second attempt
-----------------------------

With the energy bench counting only drawn charge over one more cycle, and key and care changing once a cycle, the
energy at typ came to 12.17 fJ per bit by ``signoff sim``: rows 1.42 pJ, search-line drivers 0.79 pJ, control
0.70 pJ and bias 0.19 pJ a search. Every mismatching row carries its source from eval until mloff switches it off,
and the mirror that the slow_cold race needs makes that current about 0.9 of a stack at typ. The wider evalb and
eval-latch devices add to control. The row is open, with two recorded attempts.

Array run stopped at sf_cold
----------------------------

In the local CI run of commit d2ed4dd the array bench at sf_cold stopped at 19.9 ns with a timestep of 1e-22 s
(trouble at clk), in a write cycle, and the function, delay and margin rows had no figure at that corner. The same
deck run by hand stopped at the same point, and ran past it with reltol 1e-3 or with trtol 1, at about the same
cost for reltol. The array bench now runs at reltol 1e-3. After the race change below, sample 25 of the word bench
at slow_cold stopped the same way at 23.3 ns and ran on at 1e-3, so the word bench runs at 1e-3 too, which costs
it about a quarter more time.

Cycle slack at slow_cold
------------------------

Over the 40 mismatch samples at slow_cold the least time from mloff fall to the next clk rise was 0.31 ns against
the 0.5 ns that the configuration asks for. Each row opened its source switch and its output latch from its own NOR
of evalb and mloff and an inverter behind it, so the race began two gate delays after evalb fell and the sources
ran on for two gate delays after mloff rose. The seventeen NOR gates also loaded both nets, which slowed the loop
from mloff through the eval latch and evalb back to mloff. At slow_cold in a hand run of the word bench the switch
opened 0.38 ns after evalb fell, and mloff fell 0.61 ns after it rose. The source switch is now a series pair whose
gates are evalb and mloff themselves, and ml_delay makes the latch enables en and enb once for every row. The nominal
word bench at slow_cold (``signoff sim``) then gave 1.10 ns of slack instead of 0.42 ns.

Search energy, third attempt
----------------------------

The series switch stops each mismatching row's source at the mloff edge, and the shared latch enables remove
seventeen NOR gates and inverters that switched every search. The energy bench at typ (``signoff sim``) gave
10.64 fJ per bit, as did the local CI run of commit 52ff8d4: match rows 0.87 pJ (1.42 pJ before), search-line drivers 0.79 pJ, control 0.89 pJ (0.70 pJ
before, now holding the latch-enable drivers and the wider eval loop) and bias 0.17 pJ. The control and driver
groups alone take 1.68 pJ, 6.6 fJ per bit, against the plan's 0.71 pJ for them. The row stays open after three
recorded attempts.

Operating points at the cold crossings
--------------------------------------

At the crossings of 1.32 V VDD and -40 C, the transient operating point failed at its first timepoint in the
readback bench (VDDC 0.84 V) and in the core bench (VDDC 0.76 V), with every node at NaN in the readback bench's
last iteration. A readback deck run by hand converged at 2 ns steps instead of 4 ns, and a core deck with gmin
stepping first, which the word bench already used for the same fault at its first timepoint. The readback and core
benches now take those operating points, and both read every bit and search right at those crossings.

Encoder core too narrow for the grid
------------------------------------

The first encoder floorplan, a 40 um core at about 40 % utilisation, stopped the stock flow's grid step with
PDN-0185: the platform's grid asked for 40 um of TopMetal1 strap width at a 13.6 um offset, and the core gave
39.4 um. The core is now 60 um wide on a 95 um die, which leaves the encoder at about 23 % utilisation.

Row latch written through one n-channel device
----------------------------------------------

A first output latch for the single-switch row was written by an n-channel pass device from the hit node. In the
word-bench prototypes of the new row it could not write a 1: the held node rose no higher than about 0.5 V, which
the keepers then pulled back. The latch is now a pair of cross-coupled minimum inverters set and cleared by two
n-channel devices (from hit and from the sense node) through one write device gated by en, so each side is only
ever pulled down.

Race enable from the dummy's hit
--------------------------------

With en made as NOR(evalb, dhit), the output latches closed at the dummy's crossing, while the slowest matching
row was still driving its hit output, so in the prototypes a matching row could be latched as a mismatch. en is now
the inverse of evalb alone, so the latches close one ctrl stage after done, and mloff alone ends the race.

Race start through the dummy's sense node
-----------------------------------------

A race start made as NAND(en, dummy sense) put one more gate before the sources and loaded the dummy's sense node
with the NAND's input, which slowed the dummy's own crossing and every search with it. mloff is now the inverse
of race = NOR(evalb, dhit), taken from the dummy's buffered hit output.

Match line in metal 3
---------------------

A match line drawn in metal 3 instead of metal 1, with vias down to every compare stack, came out of extraction at
15 fF against 13.1 fF in metal 1. The match line stays in metal 1.

Key latch too slow for eval at slow_cold
----------------------------------------

With the key latches driving the line drivers directly, the first cut had minimum pass devices and a minimum
inverter into the slb gate. In a core bench run at slow_cold by hand, with the key one setup time before clk, slb
settled 0.61 ns after the key and 0.1 ns before evalb fell. The pass devices are now 0.3 um and the inverter twice
minimum, which gives 0.15 ns between slb settling and eval at slow_cold in the same run.

Search energy, fourth attempt
-----------------------------

The fourth attempt builds the plan's budget by group. Each row has one source switch on mloff, the line drivers
follow the key latches without slave latches, ctrl starts eval from a clock pulse through a set-reset latch and
clocks its access flip-flops only for writes and reads, and the bias has one replica string. The energy bench at
typ (``signoff sim`` on commit 80004bb, from a 400 ns transient operating point) gave 7.27 fJ per bit, 1.86 pJ a
search, against 9.44 fJ before ctrl and the drivers changed and 10.64 fJ in the third attempt. With the settled
operating point of commit fd96519 the same bench gives 7.59 fJ per bit (race 0.672 pJ, window 0.090 pJ, bias
0.131 pJ, the other groups within 5 % of the table below).

.. list-table::
   :header-rows: 1

   * - group
     - pJ a search
     - budget
   * - race to the dummy's crossing
     - 0.626
     - 0.33
   * - window after the crossing
     - 0.071
     - 0.14
   * - dummy, sense and outputs
     - 0.127
     - 0.04
   * - search lines
     - 0.373
     - 0.38
   * - key and care latches
     - 0.138
     - 0.12
   * - control nets
     - 0.280
     - 0.20
   * - control state
     - 0.115
     - 0.08
   * - bias
     - 0.121
     - 0.11

Four groups end more than 20 % over their lines. The race takes 16 rows times about 33 fC at 1.2 V. Every source
runs at its full current until the dummy crosses, matching or not, so the race charge is the dummy's charge to its
threshold (20.2 fC in the word bench at typ, 12.4 fC of it fixed load) times the sixteen rows, plus the lag of the
dummy's sense and hit stages, while mismatching rows keep their sources in saturation and draw more than the
dummy. The budget assumed a shorter, less coupled match line; the drawn line in metal 1 carries 13.1 fF, and the
metal-3 line was worse. The dummy group draws 0.108 pJ from the dummy row alone, whose line is charged almost to
VDD every search before mloff resets it. The control nets are mloff and en across seventeen rows (0.16 pJ) and men,
menb and evalb (0.12 pJ). The control state still clocks its eval pulse chain and both latches every cycle. The next
levers are a dummy whose source is stronger than a row's, so that mloff rises earlier and the race shortens while
the matching side, which holds about 200 mV more margin than the mismatching side at typ, pays for it, and a
shorter match line. Neither is built, so the row stays open with 7.59 fJ, the figure from the settled operating point, as its best.

Access clock two gates behind clk
---------------------------------

The access flip-flops were first clocked by aclk = NOR(clkb, access idle), two gate delays behind clk. The word-line
pulse and the read strobe's start moved later by that much while the read latches still closed at clk fall, and
the readback bench at slow_cold (``signoff sim``) read 18 of 96 bits wrong. clk now reaches the flip-flops through a
pass gate opened while a write or read is latched, and the same run read every bit.

Switch copy under the mirror diode
----------------------------------

When each row's source switch moved below the source (see the fifth attempt below), its copy in the bias first
moved below the mirror diode as well, between vbp and the replica string, with its gate at VSS. That copy sees a
gate drive of only vbp, so it dropped most of the string's headroom, the string current fell, and vbp rose from
0.38 V to 0.63 V at typ. Each row's source then carried 11.6 uA instead of 34 uA, and the dummy crossed 2.05 ns after
mloff fell instead of 1.21 ns (hand run of the energy deck on commit 2e7efb1's netlists before the bias was
corrected). The bias now has no switch copy: the diode runs from VDD straight into the string, so the row switch's
drop lies outside the mirror and costs only source headroom, and the diode is 0.7 um wide for a ratio of 4.3.

Search energy, fifth attempt
----------------------------

The race group was the largest over its line. In a hand run of the energy deck at typ on the fourth attempt's
netlists, each row's source carried 34 uA for the 0.93 ns from mloff fall to the dummy's hit, and the node between
the switch and the source fell to 0.69 V between searches through the source into the reset line, so every search
recharged the source's gate-to-source capacitance and kicked vbp. Each row's switch now sits on the drain side of
the source, between the source and the match line. The source's own node stays at VDD between searches, and the
little charge it holds goes into the line at the start of the race. The energy bench at typ (``signoff sim`` on
commit 2e7efb1) gave 6.90 fJ per bit, 1.767 pJ a search, against 7.59 fJ.

.. list-table::
   :header-rows: 1

   * - group
     - pJ a search
     - budget
   * - race to the dummy's crossing
     - 0.490
     - 0.33
   * - window after the crossing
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
   * - control nets
     - 0.261
     - 0.20
   * - control state
     - 0.114
     - 0.08
   * - bias
     - 0.101
     - 0.11

The race and window together fell from 0.762 to 0.646 pJ and the bias from 0.131 to 0.101 pJ. The window grew,
because the source's node now recharges from about 0.5 V after mloff rises. The search delay at slow_cold fell from
2.57 to 2.33 ns and the vbp step from 8.3 to 3.1 mV (array bench, ``signoff sim``). Four groups stay more than
20 % over their lines, for the reasons of the fourth attempt. The race charge of a row is set by its line
capacitance times the threshold plus the matching side's margin, about 0.91 V at typ, and that margin cannot shrink
much: a dummy with a third more source current would save about 0.12 pJ, but the matching side at sf_cold holds only
240 mV, which such a dummy would take to about 90 mV. The levers left are a lower sense threshold with a weaker
source, so that the one-bit mismatch side at fast_hot (189 mV) keeps its margin, and charge sharing between a changed
bit's sl and slb. Neither is built, so the row stays open with 6.90 fJ as its best.

A trial of the first of those, a sense p-channel device 1.0 um long instead of 0.5 um and a mirror diode 0.85 um
wide for a ratio of 3.5, was run by ``signoff sim`` on a scratch branch of commit 63954e6 and not kept. The
threshold fell only 20 mV at fast_hot and 9 mV at sf_cold, because the n-channel device sets it, and the energy at
typ came to 6.87 fJ, while the search delay at slow_cold grew from 2.33 to 2.61 ns and the matching side's margin
at sf_cold fell from 240 to 214 mV. A lower threshold needs a wider or lower-threshold n-channel sense device.

Model fault past the model's range
----------------------------------

In the local CI run of commit 1ee5c7e the planted fault with the compare stacks' search-line device 0.38 um long
was not caught. With the stronger source of the fifth attempt, the model put the line with one mismatching bit above
its threshold and read two rows wrong, and the model bench stopped on wrong match outputs instead of printing its
margin, so the model_margin row had no value rather than a failing one. The bench now prints the margins and the
error counts whatever the outputs, and leaves out only the delay figures, which compare two searches that must both
be right. With the fault the model's margin is -300.2 mV (``signoff sim`` on commit fab66a5), and model_delay has
no value.
