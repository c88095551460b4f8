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
 +---+----------+   eval|       |wlen      |             | wl[15:0]
     | sl, slb          |       +----------|-------------+
 +---v------------------v------------------|-------------v-------------+
 | tcam_store x256 (VDDC) --s1,s0--> tcam_cmp x256 --ml--> match_row x16 --> match[15:0]
 | dummy match_row, storage pins at VSS --dhit--> ml_delay --mloff-------+
 +---^------------------^--------------------------------------------------+
     | vbp              | bl1, bl1b, bl0, bl0b (x16)
 +---+----------+   +---+------------------------------------+
 | ml_bias      |   | bl_column x16: precharge and write     |--> rdata, rcare
 | replica stack|   | drivers on VDDC, read inverters on VDD |
 +--------------+   +----------------------------------------+
```

## Results

Figures come from the transistor netlists of the schematics (no layout is drawn yet), simulated in ngspice by
`signoff run signoff/tcam.toml` on a clean clone of this project (a local run of `.ci/run` on 2026-12-21). That run
had not finished the slow_cold array and the slow_cold readback run after 97 minutes, when this table
was written, and its leakage run stopped at the 30-minute limit that the configuration then had (now 45). A row whose limit
is not met, or whose part is not built, stands in `signoff/pending`.

| row | limit | typ | fast_hot | fs_hot | slow_cold | sf_cold | status |
|---|---|---|---|---|---|---|---|
| function_typ, function: array.match_errors | 0 | 0 | 0 | 0 | not finished | 0 | met where run |
| onebit_positions, dontcare_bits | 16 each | 16, 16 | 16, 16 | 16, 16 | not finished | 16, 16 | met where run |
| search_delay: array.delay_ns (full care) | 3 ns | 1.33 | 0.90 | 1.55 | not finished | 1.52 | met where run |
| array.delay_masked_ns (fully masked key) | | 0.97 | 0.70 | 1.18 | not finished | 1.02 | printed |
| margin: array.margin_mv | 80 mV | 306 | 193 | 227 | not finished | 216 | met where run |
| margin_mismatch: word.margin_mv, mean less 3 sigma | 20 mV | | | | 290 (355 mean, 21.6 sigma, 34 of 40 samples) | | met on 34 samples; 4 stopped at their operating point and 2 in the measurement of a held-off search, both mended since |
| margin_0v7 (stretch): word.margin_mv at 0.7 V storage | 40 mV | | | | -278 | | not met, see pending |
| static_power_ratio: leakage.ratio at 85 C | 0.4 | 0.47 for one cell (column bench by hand); macro run not finished | | | | | not met |
| search_energy: energy.fj_per_bit | 6 fJ | 9.27 | | | | | not met |
| readback: readback.errors at 0.76 V storage | 0 | 48 | 8 | 0 | not finished | 48 | not met |
| readback_bits: readback.bits | 64 | 64 | 64 | 64 | not finished | 64 | met where run |
| model_delay, encoder and flow rows | | | | | | | not built |

The energy bench puts each block group on its own supply. At typ a search of random full-care keys costs
2.37 pJ: 0.95 pJ in the match rows (budget 0.44), 0.68 pJ in the search-line drivers and latches (0.51), 0.46 pJ
in control (0.20) and 0.28 pJ in the bias (0.12). The word-line drivers, the columns and the storage supply draw
no measurable energy in search cycles.

## Sign-off and set-up

The project is judged by `signoff`, the machine's sign-off command, which the project needs as a tool alongside
ngspice 45, xschem 3.4.7, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3 with numpy and pytest.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
in `signoff/pending`, the list of rows not met yet and parts not built yet, which CI prints after every run.

On a fresh machine with those tools, two commands do the work:

```
make sim     # builds netlists, levels and decks, then simulates the whole macro at typ and prints each search's match vector
make test    # rebuilds every generated file, checks it equals the committed one, and runs the script tests
```

`make signoff` runs `signoff run signoff/tcam.toml`, every bench at every corner of its rows, as `.ci/run` does.

## Design files

| folder | contents |
|---|---|
| `schematic/` | the leaf cells as xschem schematics, each device with the reason for its size |
| `netlist/` | their SPICE netlists, written by `make netlists` with xschem |
| `spice/` | the array and macro levels, written by `python3 -m tcam.levels`, and the estimated wire loads |
| `benches/` | the ngspice benches, written by `python3 -m tcam.decks` |
| `tcam/` | the searched table, the stimulus, and the measurements that the benches' post steps print |
| `signoff/` | `tcam.toml`, the locked `tcam.limits.toml`, and `pending` |
| `doc/` | the design review and the design failures |
| `tests/` | pytest tests of the measurements, and the planted fault under `faults/` |

## Ports and timing

| port | direction | level | function |
|---|---|---|---|
| clk | in | VDD | search clock, 200 MHz, one operation a cycle |
| search, write, read | in | VDD | operation of the cycle, sampled at clk rise |
| key[15:0], care[15:0] | in | VDD | search key and global mask, captured at clk rise of a search |
| addr[3:0], wdata[15:0], wcare[15:0] | in | VDD | write and read address and data |
| match[15:0] | out | VDD | match vector, valid one search delay after the search-line edge until the next search's eval |
| rdata[15:0], rcare[15:0] | out | VDD | read data (rdata = s1, rcare = s1 xor s0), valid before clk fall until the next read |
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
before clk fall, so address and data may change at clk fall. The array and readback benches change every input at
these limits: operations and a random key one hold time after the previous edge, the search key one setup time
before its edge, and address and data at clk fall to an already written row with inverted data.

## CPU time

Times are wall-clock minutes of one run on this 8-core machine, first with eight runs sharing the cores (the
local run of `.ci/run`), then for a run alone (by hand, plain ngspice), against the plan's CPU budget per run.

| bench | runs in CI | budget | in the CI run, eight at once | alone |
|---|---|---|---|---|
| array (sixteen writes, thirteen searches, threshold ramp) | 5 | 15 | 43 to 44 at typ, fast_hot and fs_hot, 72 at sf_cold, over 97 at slow_cold | 8 for a shortened array of three writes and four searches |
| word (one word, dummy, bias, fifteen source copies) | 40 + 1 | 1 | 1 to 4 | 0.8 |
| readback | 5 | 5 | 15 to 24 at typ, fs_hot and fast_hot, over 30 at slow_cold and sf_cold | |
| energy | 1 | 8 | 21 | |
| leakage (two operating points and two idle runs) | 1 | 3 | over its 30-minute limit, now 45 | over 18 in its first operating point |
| planted fault (function_typ, one array run) | 1 | 15 | not listed in the configuration yet, see pending | |

The array bench costs about three times its budget: the whole macro holds about 7,200 transistors, and each
PSP evaluation costs about 11 us a Newton iteration, so the operating point alone (by source stepping) takes
about three minutes. The local `.ci/run` had run for 97 minutes when this was written and had not finished its slow_cold array. The
planted circuit fault (`tests/faults/compare_storage_swapped.patch`) would add one array run at typ after that,
which would take the run past the 120-minute CI limit, so it is not yet listed as a `[[fault]]`. The whole run is far
over the plan's 240 CPU minutes and would not fit on two cores.
