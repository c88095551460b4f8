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
