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
 +---v----------+    +------v------+   mloff     +-------v------+
 | sl_driver x16|<---| ctrl        |<------+     | wl_driver x16|  last stage on VDDC
 | master/slave |    +--+-------+--+       |     +-------+------+
 +---+----------+       |       |wlen      |             | wl[15:0]
     | sl, slb     evalb|       +----------|-------------+
 +---v------------------v------------------|-------------v-------------+
 | tcam_store x256 (VDDC) --s1,s0--> tcam_cmp x256 --ml--> match_row x16 --> match[15:0]
 | dummy match_row, storage pins at VSS --dhit--> ml_delay (and evalb) --mloff--+
 +---^------------------^--------------------------------------------------+
     | vbp              | bl1, bl1b, bl0, bl0b (x16)
 +---+----------+   +---+------------------------------------+
 | ml_bias      |   | bl_column x16: precharge and write     |--> rdata, rcare
 | replica      |   | drivers on VDDC, read inverters on VDD |
 | strings      |   +----------------------------------------+
 +--------------+
```

## Results

Figures come from the transistor netlists of the schematics, before the core was drawn, simulated in ngspice by
`signoff run signoff/tcam.toml` in a local run of `.ci/run` on a clean clone on 2026-12-22, which ended SIGNOFF OPEN.
A row whose limit is not met, or whose part is not built, stands in `signoff/pending`.

| row | limit | typ | fast_hot | fs_hot | slow_cold | sf_cold | status |
|---|---|---|---|---|---|---|---|
| function_typ, function: array.match_errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| onebit_positions, dontcare_bits | 16 each | 16, 16 | 16, 16 | 16, 16 | 16, 16 | 16, 16 | met |
| search_delay: array.delay_ns (full care) | 3 ns | 1.34 | 0.89 | 1.55 | 2.42 | 1.49 | met |
| array.delay_masked_ns (fully masked key) | | 0.99 | 0.67 | 1.20 | 1.76 | 0.99 | printed |
| margin: array.margin_mv | 80 mV | 318 | 206 | 240 | 370 | 206 | met |
| array.threshold_min_mv (sense threshold) | | 508 | 443 | 408 | 565 | 602 | printed |
| array.vbp_step_mv | | 10.3 | 12.3 | 10.8 | 7.9 | 8.2 | printed |
| margin_mismatch: word.margin_mv, mean less 3 sigma | 20 mV | | | | 173 (330 mean, 52 sigma, 40 samples) | | met |
| margin_0v7 (stretch): word.margin_mv at 0.7 V storage | 40 mV | | | | -267 | | not met, see pending |
| static_power_ratio: leakage.ratio at 85 C | 0.4 | 0.407 | | | | | not met |
| search_energy: energy.fj_per_bit | 6 fJ | 9.27 | | | | | not met |
| readback: readback.errors at 0.76 V storage | 0 | 0 | 0 | 0 | 0 | 0 | met |
| readback_bits: readback.bits | 64 | 64 | 64 | 64 | 64 | 64 | met |
| model_delay, encoder and flow rows | | | | | | | not built |

The planted circuit fault (`tests/faults/read_strobe_swapped.patch`, the read inverter's strobes swapped) was
caught by the readback row in the same run (32 of 64 bits wrong at typ in a run by `signoff sim`).

The energy bench puts each block group on its own supply. At typ a search of random full-care keys costs
2.37 pJ: 0.96 pJ in the match rows (budget 0.44), 0.68 pJ in the search-line drivers and latches (0.51), 0.47 pJ
in control (0.20) and 0.27 pJ in the bias (0.12). The word-line drivers, the columns and the storage supply draw
no measurable energy in search cycles. From the storage supply the idle macro draws 0.32 uW at 0.8 V and 0.78 uW
at 1.2 V (typ, 85 C).

## Drawn core

`layout/core.tcl` draws `match_row` and `ml_delay` in Magic from the size table at its top (`make layout` writes
`build/layout/`). The sixteen compare stacks sit at 4.0 um a bit, one stack under each 2.0 um storage cell, with
`sl`, `slb`, `s1` and `s0` as metal 2 pins over their stacks and the match line in metal 1 along the row. The
periphery sits at the row's end, n-channel devices over the ground rail, p-channel devices under the supply rail and
metal 2 tracks between them. Each sense device has a dummy gate on either side, tied to its rail, and both face the
same way. The macro configuration simulates both cells as extracted, so the match lines carry no estimated wire.

![match_row](doc/core_layout.png)

`signoff run signoff/core.toml --only drc,lvs` on 2026-12-22 found no DRC violation in the kit's KLayout deck and
an LVS match for both cells as now sized, and an earlier full run of that configuration measured 13.1 fF of wiring
on the match line. The core bench (`benches/core.sp`, one word and its dummy as drawn, with ctrl, the sixteen
search-line drivers and the bias as schematics) gives the core search delay below by `signoff sim` on 2026-12-22,
against the specification's 3 ns. The planted layout fault (`tests/faults/storage_pins_swapped.patch`, the storage
pins of every bit exchanged) was caught by LVS in the full run.

| corner | typ | fast_hot | fs_hot | slow_cold | sf_cold |
|---|---|---|---|---|---|
| core.delay_ns, extracted | 1.49 | 0.98 | 1.78 | 2.97 | 1.69 |

## Sign-off and set-up

The project is judged by `signoff`, the machine's sign-off command, which the project needs as a tool alongside
ngspice 45, xschem 3.4.7, Magic 8.3, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3 with numpy and pytest.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
in `signoff/pending`, the list of rows not met yet and parts not built yet, which CI prints after every run.

On a fresh machine with those tools, two commands do the work:

```
make sim     # builds netlists, levels and decks, then simulates the whole macro at typ and prints each search's match vector
make test    # rebuilds every generated file, checks it equals the committed one, and runs the script tests
```

`make signoff` runs `signoff run` on `signoff/tcam.toml` and `signoff/core.toml`, every bench at every corner of its rows, as `.ci/run` does.

## Design files

| folder | contents |
|---|---|
| `schematic/` | the leaf cells as xschem schematics, each device with the reason for its size |
| `netlist/` | their SPICE netlists, written by `make netlists` with xschem |
| `layout/` | the Magic script that draws the core, and the script for its picture |
| `spice/` | the array and macro levels, written by `python3 -m tcam.levels`, and the estimated wire loads |
| `benches/` | the ngspice benches, written by `python3 -m tcam.decks` |
| `tcam/` | the searched table, the stimulus, and the measurements that the benches' post steps print |
| `signoff/` | `tcam.toml` and `core.toml` with their locked limits, and `pending` |
| `doc/` | the design review and the design failures |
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

Stored codes are (s1, s0) = (1, 0) for 1, (0, 1) for 0 and (0, 0) for X. A search bit with care low drives both
search lines low and matches every entry.

| input | setup to clk rise | hold after clk rise |
|---|---|---|
| search, write, read | 4.8 ns as applied (shorter setup not run yet) | 0.2 ns |
| key, care | 0.3 ns | 0.2 ns |
| addr, wdata, wcare | 0.7 ns | until clk fall |

Key and care pass through master latches that are open while clk is low before a search edge and close at clk
rise, so a key launched by a flip-flop on the same clk edge is not captured. Slave latches then drive the search
lines once the previous search has ended (eval and mloff low). The word-line pulse is timed from clk rise and ends
before clk fall (0.17 ns before it at slow_cold in a column bench), so address and data may change at clk fall. The
write drivers turn off with the word line, and the read latches close at clk fall. The array and readback benches change every input at
these limits: operations and a random key one hold time after the previous edge, the search key one setup time
before its edge, and address and data at clk fall to an already written row with inverted data.

## CPU time

Every bench runs on one thread. The local `.ci/run` of 2026-12-22 took 38 minutes on this 8-core machine and 261
CPU minutes (user time of all its processes), with up to eight runs sharing the cores. An earlier run of the same
benches, with other runs by hand beside it, took 56 minutes. The table gives each run's wall-clock minutes in that
earlier run against the plan's CPU budget per run.

| bench | runs in CI | budget | minutes a run in the CI run |
|---|---|---|---|
| array (sixteen writes, thirteen searches, threshold ramp) | 5 | 15 | 41 to 48 |
| word (one word, dummy, bias, fifteen source copies) | 40 + 1 | 1 | 1 to 2 |
| readback | 5 | 5 | 7 to 13 |
| energy | 1 | 8 | 21 |
| leakage (two operating points and two idle runs) | 1 | 3 | 7 |
| planted fault (readback at five corners) | 5 | 25 in all | 6 to 7 for all five together |

The whole macro holds about 7,200 transistors, and a Newton iteration costs about 0.1 s on one thread, most of it
in the PSP model evaluations. Each macro run takes its operating point from a transient of 400 ns (about 600
iterations, against about 6,000 for source stepping), and the array's transient takes about 110 iterations a
nanosecond, so the array bench costs about three times its budget. `signoff` notes that an operating point found by
a transient may leave a node unsettled. Every latch starts from its idle state by `.ic`, and at typ the transient
set vbp, the slowest node, within 10 uV of the source-stepping value (runs by hand).

The whole run is over the plan's 240 CPU minutes and would not fit on a 2-core machine within the 120-minute CI
limit. On this machine it takes about a third of that limit.
