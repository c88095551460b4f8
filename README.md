# haaf-match

haaf-match is a 16-entry by 16-bit ternary CAM macro on IHP SG13G2 for the packet classifier of an Ethernet switch.
Its storage cells run from their own 0.8 V supply (VDDC), while the search-line drivers, the match-line sensing and
the control run from 1.2 V (VDD). Match lines are sensed by current race. Each row's PMOS source is mirrored from a
replica of a one-bit-mismatch compare stack whose storage-side gate sits on VDDC, so the race current follows the
pull-down strength that the low storage supply leaves the compare stacks, and the sensing margin holds when the
storage supply drops.

```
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
```

## Results

The macro was redesigned for search energy: one source switch a row on mloff, on the line side of the source, key
latches that drive the search lines directly, ctrl starting eval from a pulse on clk rise, access flip-flops clocked
only for writes and reads, and one bias string whose mirror diode runs straight from VDD. Every row below comes
from a local `.ci/run` of commit 1ee5c7e on a clean clone (the CI run of 1ee5c7e below). The local `.ci/run` of
commit 08f3a21, which changed only how the model bench reports a search with wrong outputs and the documents, gave
the same figures. Its macro configuration ended SIGNOFF OPEN with every failed row in `signoff/pending` and its three
planted faults caught, its core configuration ended SIGNOFF PASS, and it exited 0. The match rows and ml_delay
are simulated as extracted from their drawing and every other block from its schematic. A row without a figure at a
corner is not asked for there.

| row | limit | typ | fast_hot | fs_hot | slow_cold | sf_cold | status |
|---|---|---|---|---|---|---|---|
| function_typ, function: array.match_errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| onebit_positions, dontcare_bits | 16 each | 16, 16 | 16, 16 | 16, 16 | 16, 16 | 16, 16 | met |
| search_delay: array.delay_ns (full care) | 3 ns | 1.36 | 0.99 | 1.55 | 2.33 | 1.54 | met |
| array.delay_masked_ns (fully masked key) |  | 1.20 | 0.89 | 1.38 | 2.02 | 1.25 | printed |
| margin: array.margin_mv | 80 mV | 333 | 189 | 276 | 343 | 240 | met |
| array.margin_match_mv, array.margin_mismatch_mv (each side) |  | 387, 333 | 345, 189 | 368, 276 | 343, 460 | 240, 447 | printed |
| array.threshold_min_mv (line level at which the sense output falls through half supply on a 100 mV/ns ramp of the line, above the sense inverter's DC switching point) |  | 524 | 440 | 431 | 604 | 610 | printed |
| array.vbp_step_match_mv (every row matching) |  | 4.4 | 5.8 | 4.1 | 3.0 | 4.2 | printed |
| sl_to_eval: array.sl_to_eval_ns (own row) | 0 ns | 0.237 | 0.258 | 0.213 | 0.130 | 0.252 | met |
| clk_to_match: array.clk_to_match_ns (own row) | 3.5 ns | 1.37 | 0.90 | 1.65 | 2.57 | 1.49 | met |
| clk_to_eval: array.clk_to_eval_ns (own row) | 1.5 ns | 0.32 | 0.23 | 0.39 | 0.51 | 0.26 | met |
| core_search_delay: core.delay_ns (one word) | 3 ns | 1.38 | 0.99 | 1.58 | 2.38 | 1.57 | met |
| margin_mismatch: word.margin_mv, mean less 3 sigma | 20 mV | | | | 275 (340.5 mean, 21.8 sigma, 40 samples) | | met |
| late_searches: word.late_searches, every sample | 0 | | | | 0 in each of 40 | | met |
| cycle_slack: word.cycle_slack_ns, every sample | 0.5 ns | | | | 1.81 least, 1.97 mean | | met |
| static_power_ratio: leakage.ratio at 85 C | 0.4 | 0.393 | | | | | met |
| encoder_bench, encoder_reset: encoder.failures, encoder.reset_unknowns | 0 each | 0, 0 (no corner) | | | | | met |
| margin_0v7 (stretch): word.margin_mv at 0.7 V storage, nominal sample | 40 mV | | | | 255 | | met |
| search_energy: energy.fj_per_bit | 6 fJ | 6.90 | | | | | not met |
| readback: readback.errors at 0.76 V storage | 0 | 0 | 0 | 0 | 0 | 0 | met |
| readback_bits: readback.bits | 64 | 96 | 96 | 96 | 96 | 96 | met |
| model_delay: model.delay_error_pct | 15 % | 1.05 | | | | | met |
| model_margin: model.margin_mv, own row | 80 mV | 241.7 | | | | | met |
| wake_up: powerup.wake_us, own row | 2 us | 0.2 | 0.2 | 0.2 | no value | no value | open |
| vbp_settle: powerup.vbp_settle_us, own row (vbp within 10 mV of its final level, outside the searches' cycles and 0.1 us after each) | 2 us | 0.49 | 0.42 | 0.50 | no value | no value | open |
| flow_violations, setup and hold slack (slow, fast Liberty) | 0; 0 ns | 0; setup 0.546, 1.059; hold 0.175, 0.133 (no corner) | | | | | met |

The margins are taken against that threshold, so against the sense inverter's DC switching point the
one-bit-mismatch side is smaller and the match side larger.

The macro benches take their operating point by gmin stepping with every latch and cell held by a switch. On the
circuit of commit fd96519 a run of the array bench at slow_cold from a 400 ns transient operating point left vbp
50 mV above its settled level, the race ran 3.5 ns, the key latches then opened too late for the next key, and
three searches were wrong. The crossings of the supply and temperature ranges are in doc/crossings.rst.

The energy bench puts each block group on its own supply and counts drawn charge only, over the ten searches and
one cycle after them, with key and care changing once a cycle. At typ (the CI run of 1ee5c7e) a search of random
full-care keys costs 1.767 pJ, 6.90 fJ per bit, against 7.59 fJ with the switch above the source and 10.64 fJ in the
first macro:

| group | pJ a search | budget |
|---|---|---|
| race to the dummy's crossing | 0.490 | 0.33 |
| source node and window after the crossing | 0.156 | 0.14 |
| dummy, sense and outputs | 0.125 | 0.04 |
| search lines | 0.372 | 0.38 |
| key and care latches | 0.137 | 0.12 |
| control nets (evalb, mloff, en, men, menb) | 0.261 | 0.20 |
| control state | 0.114 | 0.08 |
| bias string | 0.101 | 0.11 |
| write and read blocks, idle | 0.011 | 0 |
| whole search | 1.767 | 1.40 |

Why four groups end more than 20 % over their lines is in doc/failures.rst (Search energy, fourth and fifth
attempts). The word bench weighs a search line's charge: 24.6 fF at slow_cold (mean of 40 samples) against 29.5 fF
by hand from the drawing (seventeen extracted rows at 1.2 fF, 6.4 fF of wire beyond them and 2.7 fF of coupling to
the bit lines). In the CI run of 1ee5c7e the idle macro at typ and 85 C draws 0.309 uW from the storage supply at
0.8 V against 0.785 uW at 1.2 V (static_power_ratio 0.393), and 11.7 uW against 14.8 uW from both supplies, most of
it the bias string. Over the 40 mismatch samples at slow_cold the word bench's row source carries 17.6 uA (4.9 %
sigma) from a bias of 4.34 uA, and its line needs 20.8 fC to reach its threshold, 13.4 fC of fixed load and 7.4 fC
in the stacks. The vbp step of the search in which every row matches is 3.0 mV there, mean of 40 samples, and 3.0 mV
in the array bench.

The planted circuit faults are `tests/faults/read_strobe_swapped.patch` (the read inverter's strobes swapped, aimed
at readback) and `tests/faults/compare_top_long.patch` (aimed at model_margin, see Real-number model).

## Drawn core

`layout/core.tcl` draws `match_row` and `ml_delay` in Magic from the size table at its top (`make layout` writes
`build/layout/`). The sixteen compare stacks sit at 4.0 um a bit, one stack under each 2.0 um storage cell, with
`sl`, `slb`, `s1` and `s0` as metal 2 pins over their stacks and the match line in metal 1 along the row. The
periphery sits at the row's end, n-channel devices over the ground rail, p-channel devices under the supply rail and
metal 2 tracks between them. Each sense device has a dummy gate on either side, tied to its rail, and both face the
same way. The macro configuration simulates both cells as extracted, so the match lines carry no estimated wire.

![match_row](doc/core_layout.png)

The core configuration's run in the CI run of 1ee5c7e found no DRC violation in the kit's KLayout deck and an
LVS match for both cells. The drawn match_row covers 757.7 um2 and ml_delay 162.7 um2. The core bench
(`benches/core.sp`, one word and its dummy as drawn, with ctrl, the sixteen search-line drivers and the bias as
schematics, and the gate charge of the fifteen rows it leaves out on mloff and en) gives the core search delay
below, against the specification's 3 ns, from the search-line edge of a key that arrives one setup time before clk.
The planted layout fault (`tests/faults/storage_pins_swapped.patch`, the storage pins of every bit exchanged) was
caught by LVS.

| corner | typ | fast_hot | fs_hot | slow_cold | sf_cold |
|---|---|---|---|---|---|
| core.delay_ns, extracted | 1.38 | 0.99 | 1.58 | 2.38 | 1.57 |

## Sign-off and set-up

The project is judged by `signoff`, the machine's sign-off command, which the project needs as a tool alongside
ngspice 45, xschem 3.4.7, Magic 8.3, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3 with numpy and pytest (and matplotlib for `make plots`),
and for the priority encoder Icarus Verilog 13, Yosys and OpenROAD with the stock OpenROAD flow under `$FLOW_HOME`.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
in `signoff/pending`, the list of rows not met yet and parts not built yet, which CI prints after every run.

On a fresh machine with those tools, two commands do the work:

```
make sim     # builds netlists, levels and decks, then simulates the whole macro at typ and prints each search's match vector
make test    # rebuilds every generated file, checks it equals the committed one, and runs the script tests
```

`make signoff` runs `signoff run` on `signoff/tcam.toml` and `signoff/core.toml`, every bench at every corner of its rows, as `.ci/run` does.

`make plots` reruns the word bench at typ and redraws the datasheet's three curves in `doc/` with matplotlib, from the `spec/values.csv` of a sign-off run given as `VALUES` (by default that of `make signoff`).

## Design files

| folder | contents |
|---|---|
| `schematic/` | the leaf cells as xschem schematics, each device with the reason for its size |
| `netlist/` | their SPICE netlists, written by `make netlists` with xschem |
| `layout/` | the Magic script that draws the core, and the script for its picture |
| `spice/` | the array and macro levels, written by `python3 -m tcam.levels`, and the estimated wire loads |
| `benches/` | the ngspice benches, written by `python3 -m tcam.decks` and `python3 -m tcam.model decks`, and the encoder's Icarus benches |
| `model/` | the real-number model and its Icarus bench for the model bench |
| `rtl/` | the priority encoder |
| `flow/` | the encoder's constraints, flow settings and the script that runs and times it |
| `tcam/` | the searched table, the stimulus, the measurements that the benches' post steps print, and the model bench |
| `signoff/` | `tcam.toml` and `core.toml` with their locked limits, and `pending` |
| `doc/` | the design review, the design failures, the crossings and the plot generator |
| [`doc/datasheet.rst`](doc/datasheet.rst) | the datasheet: ports, timing, operating conditions, results, area, the model and its curves |
| `tests/` | pytest tests of the measurements, and the planted faults under `faults/` |

## Ports and timing

| port | direction | level | function |
|---|---|---|---|
| clk | in | VDD | search clock, 200 MHz, one operation a cycle |
| search, write, read | in | VDD | operation of the cycle, sampled at clk rise |
| key[15:0], care[15:0] | in | VDD | search key and global mask, captured at clk rise of a search |
| addr[3:0], wdata[15:0], wcare[15:0] | in | VDD | write and read address and data |
| match[15:0] | out | VDD | match vector, valid one search delay after the search-line edge until the next search's eval |
| rdata[15:0], rcare[15:0] | out | VDD | read data (rdata = s1, rcare = s1 xor s0), valid from shortly after clk fall (about 0.55 ns at the slow corners) until the next read |
| vdd, vddc, vss | supply | | periphery and sensing, storage, ground |

After the supplies come up, the macro takes no search for 1 us. The power-up bench (`benches/powerup.sp`) ramps both
supplies from 0 V over 1 us in either order and then takes fully masked searches 0.2, 0.5, 1 and 2 us after the later
supply's 90 % point. At typ, fast_hot and fs_hot every row matched from the first search on, and vbp stayed within
10 mV of its final level, outside the searches' cycles and 0.1 us after each, from 0.42 to 0.50 us after the supplies
(CI run of 1ee5c7e). At slow_cold and sf_cold the transient stops with a timestep too small during the ramps, so the
wake-up rows stay open in `signoff/pending` there. Stored codes are (s1, s0) = (1, 0) for 1, (0, 1) for 0 and (0, 0)
for X. A search bit with care low drives both search lines low and matches every entry.

| input | setup to clk rise | hold after clk rise |
|---|---|---|
| search, write, read | 4.8 ns as applied (shorter setup fails, see below) | 0.2 ns |
| key, care | 0.3 ns | 0.2 ns |
| addr, wdata, wcare | 0.7 ns | until clk fall |

The key latches open only while search is high and clk is low, so a search raised late in the low half of clk
gives wrong match vectors at slow_cold.

Key and care pass through latches that are open while clk is low before a search edge (search high) and close at
clk rise, so a key launched by a flip-flop on the same clk edge is not captured. Each latch drives its search-line
driver directly, so the lines follow the key in the low half of clk and have settled when clk rises. The latches
stay closed in cycles without a search and through a race that runs past clk fall. At a clk rise with search high,
ctrl sets its eval latch from a pulse three gate delays long, evalb falls, and ml_delay lowers mloff, which turns on
every row's source through one switch, and raises en, which opens the output latches. When the dummy row's line
crosses its threshold, ml_delay raises mloff, which stops the sources and resets the lines, and done, which resets
the eval latch. The output latches close when en falls behind evalb. The word-line pulse is timed from clk rise and ends
before clk fall (0.17 ns before it at slow_cold in a column bench), so address and data may change at clk fall. The
write drivers turn off with the word line, and the read latches close at clk fall. The array and readback benches change every input at
these limits: operations and a random key one hold time after the previous edge, the search key one setup time
before its edge, and address and data at clk fall to an already written row with inverted data.

## Real-number model

`model/tcam_model.sv` is the macro in real-number SystemVerilog, for logic benches and system simulation. It stores
the ternary codes, writes at clk rise and reads after clk fall, and times each search from its search-line edge to
valid match outputs as

```
t_search = t_sl + (Q_fixed + n_care * Q_stack) / I_src + t_delay + t_latch
```

where n_care is the number of cared key bits, each of which puts one conducting top device on every matching line.
At the mloff rise a matching line stands at V_th + I_high * t_delay / (C_high_fixed + n_care * C_high_stack), and a line with n
conducting stacks at I_src / (n * G_pd). Each output is its line against V_th, and the least margin of the search is
kept in `margin_v`. The search-line edge comes t_launch after clk rise, which is negative when the key's lines move before clk. Rows never written give an unknown output.

The `model` bench (`python3 -m tcam.model`) fits these parameters at its corner from five ngspice block benches and
compares the model with one search on transistors. All six decks (`benches/model_*.sp`, written by
`python3 -m tcam.model decks benches`) run through the corner's models and cell netlists, with match_row and ml_delay
as extracted.

| deck | circuit | gives |
|---|---|---|
| model_launch | ctrl and the sixteen search-line drivers, the rows as estimated load, the dummy's hit from the bench | t_launch, t_sl (search-line edge to eval) |
| model_source | ml_bias and seventeen rows switched on by one eval edge, each line held at one of 17 levels from 0 to 0.96 V | I_src (harmonic mean over the swing to threshold of each line's mean current over the race), and with the charge bench I_high |
| model_charge | one row with its source off, its line ramped with the search lines low and with the word's key | V_th, Q_fixed, Q_stack, and with the source bench C_high_fixed and C_high_stack over the swing from threshold to the mloff level |
| model_pulldown | one row with one conducting stack, swept | G_pd (the one-bit line's level where stack and source currents meet) |
| model_delay | the dummy and a matching row, their lines ramped at the race slope, with ml_delay | t_delay (dummy's threshold crossing to mloff), t_latch |
| model_search | one word, its dummy and the fifteen rows of the searched table, ctrl, the drivers, ml_delay and ml_bias | one search at full care on transistors |

The bench then runs the model with the fit in Icarus (`model/model_tb.sv`) through the transistor search's cycles,
and prints model.delay_error_pct, the model's delay against the transistors' from the same search-line edge.
In the CI run of 1ee5c7e at typ the transistors took 1.360 ns against the model's 1.375 ns, 1.05 % apart, with
I_src 39.33 uA, Q_fixed 11.62 fC, t_launch 0.011 ns, t_sl 0.470 ns and t_delay 0.423 ns. t_launch is about zero,
because the timed key arrives one setup time before clk and its lines follow it at once. The model's margin there is
241.7 mV and the transistors' 305.0 mV.

No planted circuit fault is aimed at model_delay, because every slip tried moved the fitted figures and the model
followed it within the 15 %. On the earlier design with a source switch pair and slave latches, at typ the pair at 0.5 um length gave 5.6 %, the pair ten times wide
11.6 % and four times wide 0.1 %, ctrl's eval pull-down at 2.6 um 0.9 %, and the slb slave pass device of every
search-line driver at 0.5, 1.3, 2.6 and 4 um 4.7, 4.9, 5.2 and 4.8 %. The planted fault
`tests/faults/compare_top_long.patch` draws the search-line device of every compare stack 0.38 um long and is aimed at
model_margin. In `signoff sim` of the model bench at typ on commit fab66a5 with the fault, the model puts the line
with one mismatching bit above the threshold, reads two rows wrong and gives a margin of -300.2 mV (241.7 mV
without it), while the search on transistors still gives the right match vector with 122.4 mV of margin (305.0 mV
without it). A search with wrong match outputs leaves the delay figures out, so model_delay has no value there. The block benches take their row loads from the drawn row, except the
search-line and enable-net loads of the launch and delay benches, which are the per-row estimates that the core bench
also uses.

## Priority encoder

`rtl/tcam_encoder.sv` turns the match vector into the address of the lowest matching row and a hit flag, both
registered on clk rise at 200 MHz.

| port | direction | function |
|---|---|---|
| clk | in | the macro's clk |
| rst_n | in | active-low asynchronous reset, which clears addr, hit and the search-valid flag at once |
| search | in | the macro's search input, so that the encoder knows when a registered match vector belongs to a search |
| match[15:0] | in | the macro's match vector |
| addr[3:0] | out | lowest row whose match bit is 1, or 0 when no row matches |
| hit | out | 1 when any row matches |

The match vector of a search at one clk rise is valid about 3.5 ns after it at the slow corner and held until about
0.2 ns after the next rise, so the encoder registers it on that next rise and shows it until the rise after. The
constraints in `flow/tcam_encoder.sdc` give match those two figures as its maximum and minimum input delay from the
clk port, which the macro shares, so the clock tree's latency counts against hold. rst_n is taken as released by a
register on clk (1.0 ns and 0.2 ns), the outputs have 1.0 ns and 0 ns of output delay into 10 fF, and every path
carries a 5 % derate, early and late.

The match vector is unknown after power-up until the first search has ended, so a search-valid flag, cleared by
rst_n, is set one cycle after the first search is taken, and addr and hit stay 0 until the match vector of that
search is registered.

`benches/encoder_tb.sv` writes sixteen rows with 41 stored X bits into the real-number model, searches directed
keys that give every row a lone match and make every row the lowest of several matches, then 400 random keys of
fixed seed back to back, and checks the match vector and the encoder's outputs after each search against a
reference of its own, computed from the written table. It counts a failure for every row that lacks either directed
case, so a hit flag that ignores one row or an address bit stuck at either level fails it.
`benches/encoder_reset_tb.sv` asserts rst_n before the first clk rise and holds match unknown through the release
and the first cycles, and counts every unknown output bit at the end of reset and at every clk rise after it. Both
run in Icarus through `benches/encoder.sh` (the `encoder` bench, or `make encoder`). The planted fault
(`tests/faults/encoder_hit_without_row15.patch`, hit taken from rows 0 to 14 alone) gives 3 failures in the
encoder bench. Two sets of mutants of the encoder, 24 and 17, were run against the bench in a scratch copy, and every one failed
it. A copy without the search-valid flag gave 20 unknowns in the reset test.

`flow/run.sh` (the `flow` bench, or `make flow` into `build/flow`) runs the stock OpenROAD flow on the encoder,
repairing the slow and fast corners together, on a 95 um die with a 60 um core. It then times the routed design
once for each corner with only that corner's Liberty loaded, the derate applied and the extracted capacitance scaled
by 1.12 at the slow corner and 0.88 at the fast one. The CI run of 1ee5c7e gave the figures
below. The violations count routing DRC, antennas and the finish report's slew, capacitance, fanout, setup and hold
counts. The routed encoder holds 69 cells in 867 um2: six flip-flops, 23 buffers from timing repair, three clock
buffers, two inverters and 35 other gates.

| figure | slow | fast |
|---|---|---|
| violations | 0 | |
| setup slack | 0.546 ns | 1.059 ns |
| hold slack | 0.175 ns | 0.133 ns |

## CPU time

Every bench runs on one thread. The local `.ci/run` of commit 08f3a21 took 151 CPU minutes in all (150.4 minutes of
user time and 0.7 of system time over every process it started, `time` of the whole script), against the 180 CPU
minutes that a 2-core machine can give within the CI limit, and 28 minutes of wall time on 8 cores. The table takes
each bench's share from the processes' CPU times sampled every 3 s through that run, so short runs are
approximate.

| bench | runs | CPU minutes a run | CPU minutes |
|---|---|---|---|
| array | 5 | 13.6 | 68 |
| word | 41 | 0.50 | 21 |
| readback | 5 | 2.8 | 14 |
| readback with the read_strobe_swapped fault | 5 | 2.9 | 15 |
| powerup (the two cold runs stop early) | 5 | 4.0 | 20 |
| energy | 1 | 3.2 | 3.2 |
| leakage | 1 | 1.2 | 1.2 |
| model, and model with the compare_top_long fault | 2 | about 2 | about 4 |
| core, at five corners | 5 | 0.2 | 0.9 |
| encoder, flow, netlists, layout, extraction and tests | | | about 4 |

The word bench carries its fifteen loaded rows as one instance of fifteen, which took a sample at slow_cold from
1.9 to 0.5 CPU minutes, with figures within 2 mV and 0.01 ns of the fifteen separate rows. The local `.ci/run` of
commit 1ee5c7e took 165 CPU minutes, and that of commit fd96519, before this change, 334.
