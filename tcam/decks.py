import random
import sys
from pathlib import Path

from tcam import levels, stimulus, table
from tcam.levels import BITS, ROWS, macro_ports
from tcam.stimulus import Cycle

LEAVES = ["tcam_store", "tcam_cmp", "match_row", "ml_delay", "ml_bias", "ctrl", "sl_driver", "wl_driver", "bl_column"]
OUTPUT_LOAD = "5f"
SEED = 20261221


def garbage(seed):
    rng = random.Random(seed)
    while True:
        yield rng.getrandbits(16), rng.getrandbits(16)


def complements(cycles):
    """Between edges, each cycle's key and care inverted, so that every search line moves when the search's key
    arrives one setup time before its edge, and the timed line edge comes from the key and not from clk fall."""
    for cycle in cycles:
        yield ~cycle.key & table.FULL, table.FULL
    while True:
        yield 0, 0


def write_order():
    return [(5 * step + 3) % ROWS for step in range(ROWS)]


def array_cycles():
    rows = table.entries()
    cycles = [Cycle("write", addr=row, wdata=rows[row].data, wcare=rows[row].care, note=f"write row {row}") for row in write_order()]
    cycles += [Cycle("search", key=search.key, care=search.care, note=search.purpose) for search in table.searches()]
    return cycles


def head(title, tend):
    lines = [title, ".include ../spice/wires.spice", ".include ../spice/tcam_array.spice", ".include ../spice/tcam_macro.spice"]
    lines += [f".include ../netlist/{leaf}.spice" for leaf in LEAVES]
    lines += ["", "* defaults for a run by hand; the corner's values come later and win", ".param vdd=1.2 vddc=0.8", "",
              "* supply nodes are not named vdd and vddc, which ngspice confuses with the parameters on lines of over 100 nodes",
              "vdd vdd_supply 0 {vdd}", "vddc vddc_supply 0 {vddc}"]
    return lines


def macro_instance():
    nets = [{"vss": "0", "vdd_pin": "vdd_supply", "vddc_pin": "vddc_supply"}.get(port, port) for port in macro_ports()]
    lines = ["xmacro " + " ".join(nets) + " tcam_macro"]
    for name in [f"match{row}" for row in range(ROWS)] + [f"rdata{bit}" for bit in range(BITS)] + [f"rcare{bit}" for bit in range(BITS)]:
        lines.append(f"c{name} {name} 0 {OUTPUT_LOAD}")
    return lines


def sources(cycles, seed):
    return [pin.source() for pin in stimulus.pins(cycles, garbage(seed)).values()]


# internal nodes that the benches start from, named as in the schematics; a latch is (node, the node its inverter
# drives, idle level of the first)
MACRO = "xmacro.xblocks."
CONTROL_IDLE = {"xctrl.clkb": 1, "xctrl.clk_d1": 0, "xctrl.clk_d2": 1, "xctrl.clk_late": 0, "xctrl.search_m": 0, "xctrl.search_mb": 1,
                "xctrl.set": 0, "xctrl.eval_hold": 1, "xctrl.eval_state": 0, "xctrl.access_idle": 1, "xctrl.access_idle_b": 0, "xctrl.aclk": 0,
                "xctrl.write_pending": 0, "xctrl.read_pending": 0, "evalb": 1, "men": 0, "menb": 1, "mloff": 1, "done": 0, "en": 0}
OPERATION_FLOPS = ("xfw", "xfr")
# sg13g2_dfrbpq_1 holding 0 with clk and d low: master transparent on db, slave closed on net5
FLOP_IDLE = {"net5": 0, "net1": 1, "net2": 1, "net12": 0, "net3": 0, "db": 1, "net6": 1, "net4": 0, "net7": 1, "net8": 0, "net9": 0,
             "net10": 0, "net11": 0, "clkneg": 1, "clkpos": 0}
SEARCH_LATCHES = [("key_master", "key_master_b", 0), ("care_master", "care_master_b", 0)]
READ_LATCHES = [("read1b", "read1", 0), ("read0b", "read0", 0)]
MATCH_LATCH = ("hold", "holdb", 0)
STORAGE_LATCH = ("xarray.{name}_{row}_{column}", "xarray.xstore{row}_{column}.{name}b")


def ic_line(levels):
    return ".ic " + " ".join(f"v({node})={level}" for node, level in levels.items())


def level(high, supply="{vdd}"):
    return supply if high else 0


def latch_levels(prefix, latches):
    levels = {}
    for node, follower, high in latches:
        levels[f"{prefix}{node}"] = level(high)
        levels[f"{prefix}{follower}"] = level(not high)
    return levels


def storage_levels(value_of, prefix=MACRO):
    """value_of(row, column) gives (s1, s0) as 0 or 1, in vddc units; one dict a row."""
    rows = []
    for row in range(ROWS):
        levels = {}
        for column in range(BITS):
            for name, high in zip(("s1", "s0"), value_of(row, column)):
                node, follower = (f"{prefix}{part.format(name=name, row=row, column=column)}" for part in STORAGE_LATCH)
                levels[node] = level(high, "{vddc}")
                levels[follower] = level(not high, "{vddc}")
        rows.append(levels)
    return rows


def control_levels(prefix=MACRO):
    """Power-up state of ctrl with clk and every operation low: the access flip-flops holding 0, every node of them,
    and both nodes of each latch, which have no reset pin. With eval_state alone set, the transient operating point
    once ended with evalb at 0.71 V, and eval fired before the first clock edge."""
    nodes = dict(CONTROL_IDLE)
    for flop in OPERATION_FLOPS:
        for node, high in FLOP_IDLE.items():
            nodes[f"xctrl.{flop}.{node}"] = high
    return {f"{prefix}{node}": level(high) for node, high in nodes.items()}


def latch_level_groups(prefix=MACRO):
    """Idle state of the key, care, match and read latches: search lines low, match outputs low, read nodes reset."""
    groups = [latch_levels(f"{prefix}xsearch{bit}.", SEARCH_LATCHES) for bit in range(BITS)]
    groups += [latch_levels(f"{prefix}xcolumn{bit}.", READ_LATCHES) for bit in range(BITS)]
    groups.append(match_levels([f"{prefix}xarray.xrow{row}" for row in range(ROWS)] + [f"{prefix}xarray.xdummy"]))
    return groups


def match_levels(rows):
    levels = {}
    for row in rows:
        levels |= latch_levels(f"{row}.", [MATCH_LATCH])
    return levels


def control_ic(prefix=MACRO):
    return [ic_line(control_levels(prefix))]


def latch_ic(prefix=MACRO):
    return [ic_line(levels) for levels in latch_level_groups(prefix)]


def match_latch_ic(rows):
    return ic_line(match_levels(rows))


# The word and core benches take their operating point by gmin stepping, with every latch started by .ic. The word
# bench's transient operating point had failed at the first timepoint in one of 13 to 40 samples at slow_cold whatever
# the step (0.5, 1, 2 or 4 ns), while gmin stepping converged in every sample tried and settles vbp exactly. Gear,
# because trapezoidal steps of 4 ns ring and leave a false operating point.
OPTIONS = ".option method=gear reltol=2e-3"
# at reltol 2e-3 the array bench at sf_cold and word sample 25 at slow_cold stopped at a clk edge with a timestep too
# small, and both ran on at 1e-3
TIGHT_OPTIONS = ".option method=gear reltol=1e-3"
# the core bench's transient operating point failed at its first timepoint at VDD 1.32 V, VDDC 0.76 V, -40 C, and gmin
# stepping converged as in the word bench
BLOCK_OPERATING_POINT = "optran 0 1 0 0.5n 400n 0"

# The macro benches take a true operating point, by gmin stepping and then source stepping, with every latch and
# storage cell held by a switch to its level that opens 0.1 ns into the transient. .ic would hold them the same way,
# but ngspice then searches the matrix along every circuit node for each held node in each Newton iteration, about
# 3 s an iteration on the macro against 0.06 s. The 400 ns transient fallback stays as the last resort; signoff
# notes it when it runs.
MACRO_OPERATING_POINT = "optran 0 1 1 4n 400n 0"
# KLU factors the macro's matrix in a fraction of Sparse's time and gives the same waves; the device models take most
# of what is left, about 0.05 s a Newton iteration
MACRO_OPTIONS = ".option method=gear reltol=1e-3 klu"
MACRO_LOOSE_OPTIONS = ".option method=gear reltol=2e-3 klu"
HOLD_RAILS = {"0": "0", "{vdd}": "hold_high", "{vddc}": "hold_storage"}


def hold_switches(groups):
    lines = ["* latches and cells held until the transient starts", ".model hold_switch sw vt=0.01 vh=0 ron=1 roff=1e12",
             "vhold_on hold_on 0 pwl(0 1 50p 1 100p 0)", "vhold_high hold_high 0 {vdd}", "vhold_storage hold_storage 0 {vddc}"]
    count = 0
    for levels in groups:
        for node, value in levels.items():
            lines.append(f"shold{count} {node} {HOLD_RAILS[str(value)]} hold_on 0 hold_switch")
            count += 1
    return lines


def held_start(value_of, prefix=MACRO):
    return hold_switches(storage_levels(value_of, prefix) + [control_levels(prefix)] + latch_level_groups(prefix))


RAMP, RAMP_FROM, RAMP_TO = stimulus.RAMP, stimulus.RAMP_FROM, stimulus.RAMP_TO

# control nets that the word and core benches drive, each with its estimated wire
BENCH_WIRES = [net for net in levels.CONTROL_NETS if net in ("evalb", "mloff", "en", "vbp", "men", "menb")]
# gate and in-row wire charge of one extracted match_row on each enable net, over a full swing at typ, in fF
ROW_ENABLE_LOAD = {"mloff": 2.6, "en": 1.2}
# one extracted row on a search line: 0.82 fF of wire and the top device's gate, in fF
ROW_SEARCH_LOAD = 1.2
# a search line by hand from the drawing: seventeen extracted rows, 30 um of wire beyond them and the side coupling
# to the bit lines, as in sl_wire
SEARCH_LINE_DRAWN_FF = (ROWS + 1) * ROW_SEARCH_LOAD + 6.4 + 2.7
# the word bench weighs this search line's charge
TIMED_LINE = 7


def probe(nodes, start):
    """Closes a switch from each match line to one source after the last cycle and ramps it at 100 mV/ns, so that
    each sense inverter's own threshold shows where its output crosses half supply."""
    lines = ["* threshold probe, open until the last cycle has ended", ".model threshold_probe sw vt=0.5 vh=0 ron=1m roff=1e12",
             f"vprobe probe_on 0 pwl(0 0 {start * 1e9:.3f}n 0 {start * 1e9 + 0.1:.3f}n 1)",
             f"vforce force 0 pwl(0 {RAMP_FROM} {start * 1e9 + 0.5:.3f}n {RAMP_FROM} {(start + RAMP) * 1e9 + 0.5:.3f}n {RAMP_TO})"]
    lines += [f"sforce{index} force {node} probe_on 0 threshold_probe" for index, node in enumerate(nodes)]
    return lines


def probe_start(cycles):
    return stimulus.edge(len(cycles)) + 0.5e-9


def array_deck():
    cycles = array_cycles()
    start = probe_start(cycles)
    tend = start + RAMP + 1e-9
    lines = head("* haaf-match array bench: sixteen writes, then directed searches", tend)
    lines += ["", "* inputs through 500 ohm"] + sources(cycles, SEED) + [""] + macro_instance()
    lines += [""] + probe([f"{MACRO}xarray.ml{row}" for row in range(ROWS)], start)
    lines += ["", "* power-up state: every entry x"] + held_start(lambda row, column: (0, 0))
    saved = ["v(clk)", f"v({MACRO}evalb)", f"v({MACRO}mloff)", f"v({MACRO}xarray.dml)", f"v({MACRO}vbp)", "v(force)"] + [f"v(match{row})" for row in range(ROWS)]
    saved += [f"v({MACRO}xarray.ml{row})" for row in range(ROWS)] + [f"v({MACRO}xarray.xrow{row}.sense)" for row in range(ROWS)]
    saved += [f"v({MACRO}{name}{bit})" for name in ("sl", "slb") for bit in range(BITS)]
    lines += ["", MACRO_OPTIONS, f".tran 100p {tend * 1e9:.3f}n", "", ".control", MACRO_OPERATING_POINT, "save " + " ".join(saved), "run",
              "set wr_singlescale", "set wr_vecnames", "wrdata array.txt " + " ".join(saved), ".endc", ".end"]
    return lines


WORD = 0xA5C3
IDLE_GAP = 2
# the search lines' last 90 % crossing from clk rise as the real drivers give it at slow_cold (the array bench's
# clk_to_eval less sl_to_eval, 0.51 less 0.13 ns), less the bench source's edge and RC: the word bench's lines settle
# no earlier than the macro's
SEARCH_LINE_DELAY = 0.33e-9
CHARGE_RAMP = 4e-9
CHARGE_RAMP_TO = 0.7


def word_cycles():
    keys = [WORD] + [WORD ^ 1 << bit for bit in range(BITS)]
    cycles = [Cycle("search", key=key, care=table.FULL, note="match" if key == WORD else f"one-bit mismatch at bit {(key ^ WORD).bit_length() - 1}") for key in keys]
    cycles += [Cycle("idle", note="idle") for _ in range(IDLE_GAP)]
    cycles += [Cycle("search", key=WORD ^ 1 << 7, care=table.FULL, note="one-bit mismatch at bit 7 after an idle gap")]
    cycles += [Cycle("search", key=WORD, care=table.FULL, note="match after a mismatch")]
    cycles += [Cycle("search", key=0, care=0, note="fully masked key, every row matches")]
    return cycles


def stored_pins(entry):
    s1 = " ".join("vddc" if entry.care >> bit & entry.data >> bit & 1 else "0" for bit in range(BITS))
    s0 = " ".join("vddc" if entry.care >> bit & ~entry.data >> bit & 1 else "0" for bit in range(BITS))
    return s1, s0


def word_and_dummy(search, word_supply, dummy_supply, bias_supply):
    s1, s0 = stored_pins(table.Entry(WORD, table.FULL))
    return ["", "* the word, its dummy, bias and delay element",
            f"xword ml match hit {search} {s1} {s0} vbp mloff en {word_supply} {word_supply} 0 match_row", "cmatch match 0 5f",
            f"xdummy dml dmatch dhit {search} {' '.join(['0'] * 2 * BITS)} vbp mloff en {dummy_supply} {dummy_supply} 0 match_row",
            "xdelay dhit evalb mloff done en vdd vdd 0 ml_delay", f"xbias vbp {bias_supply} vddc 0 ml_bias"]


def charge_probe():
    """A spare row on the word's search pattern, its source off and its reset open, whose line a source ramps twice:
    with every search line low (the fixed load) and with the word's key (every care bit's stack riding on the line)."""
    lines = ["* charge probe: a row whose match line is ramped, first with every search line low, then with the word's key"]
    masked, keyed = (0.5e-9, 0.5e-9 + CHARGE_RAMP), (1.0e-9 + CHARGE_RAMP, 1.0e-9 + 2 * CHARGE_RAMP)
    lines.append(f"vramp qml 0 pwl(0 0 {masked[0] * 1e9:.3f}n 0 {masked[1] * 1e9:.3f}n {CHARGE_RAMP_TO} {masked[1] * 1e9 + 0.1:.3f}n 0 "
                 f"{keyed[0] * 1e9:.3f}n 0 {keyed[1] * 1e9:.3f}n {CHARGE_RAMP_TO} {keyed[1] * 1e9 + 0.1:.3f}n 0)")
    change = (masked[1] + keyed[0]) / 2
    for bit in range(BITS):
        for name, level in ((f"qsl{bit}", WORD >> bit & 1), (f"qslb{bit}", 1 - (WORD >> bit & 1))):
            line = stimulus.Pin(name)
            line.set(change, level)
            lines.append(line.source())
    search = " ".join([f"qsl{bit}" for bit in range(BITS)] + [f"qslb{bit}" for bit in range(BITS)])
    s1, s0 = stored_pins(table.Entry(WORD, table.FULL))
    lines.append(f"xprobe qml qmatch qhit {search} {s1} {s0} vdd 0 vdd vdd vdd 0 match_row")
    return lines, masked, keyed


def word_deck():
    cycles = word_cycles()
    tend = probe_start(cycles) + RAMP + 1e-9
    lines = ["* haaf-match word bench: one word, its dummy and sensing, fifteen loaded rows on vbp and the search lines",
             ".include ../spice/wires.spice"] + [f".include ../netlist/{leaf}.spice" for leaf in ["tcam_cmp", "match_row", "ml_delay", "ml_bias", "ctrl"]]
    lines += ["", "* defaults for a run by hand; the corner's values come later and win", ".param vdd=1.2 vddc=0.8", "",
              "vddc vddc 0 {vddc}", "vdd vdd 0 {vdd}", "vword vdd_word 0 {vdd}", "vdummy vdd_dummy 0 {vdd}", "vbias vdd_bias 0 {vdd}", ""]
    named = stimulus.pins(cycles, garbage(SEED))
    lines += ["* clock and operation through 500 ohm"] + [named[name].source() for name in ("clk", "search")]
    lines += ["", "* search lines from the bench, switching before eval as the drivers would",
              "xctrl clk search 0 0 done 0 0 0 0 men menb evalb wlen preb wen ren renb at0 at1 at2 at3 ab0 ab1 ab2 ab3 vdd vdd 0 ctrl"]
    lines += [f"c{name} {name} 0 8f" for name in ("men", "menb")]
    lines += [f"x{net}wire {net} 0 control_wire" for net in BENCH_WIRES]
    for bit in range(BITS):
        for name, level_of in ((f"sl{bit}", lambda cycle: cycle.care >> bit & cycle.key >> bit & 1),
                               (f"slb{bit}", lambda cycle: cycle.care >> bit & ~cycle.key >> bit & 1)):
            line = stimulus.Pin(name)
            for index, cycle in enumerate(cycles):
                if cycle.op == "search":
                    line.set(stimulus.edge(index) + SEARCH_LINE_DELAY, level_of(cycle))
            lines.append(line.source())
        lines.append(f"xslwire{bit} sl{bit} slb{bit} vddc vddc 0 sl_wire")
    search = " ".join([f"sl{bit}" for bit in range(BITS)] + [f"slb{bit}" for bit in range(BITS)])
    lines += word_and_dummy(search, "vdd_word", "vdd_dummy", "vdd_bias")
    # The fifteen other rows are one instance of fifteen in parallel, holding row 1 of the array bench's table: their
    # sources on vbp, search-line gates and enable loads are all the word sees of them. Fifteen separate rows gave the
    # same figures within 2 mV and 0.01 ns in slow_cold sample 1, at 3.6 times the run time.
    s1, s0 = stored_pins(table.entries()[1])
    lines += ["", "* the other fifteen rows", f"xload lml lmatch lhit {search} {s1} {s0} vbp mloff en vdd vdd 0 match_row m={ROWS - 1}"]
    probe_lines, _, _ = charge_probe()
    lines += [""] + probe_lines
    lines += [""] + probe(["ml"], probe_start(cycles))
    lines += control_ic("") + [match_latch_ic(["xword", "xdummy", "xprobe", "xload"])]
    saved = ["v(clk)", "v(evalb)", "v(mloff)", "v(done)", "v(ml)", "v(dml)", "v(match)", "v(vbp)", "i(vword)", "i(vbias)", "v(force)", "v(xword.sense)",
             "v(qml)", "i(vramp)", f"v(sl{TIMED_LINE})", f"i(vsl{TIMED_LINE})"]
    lines += ["", TIGHT_OPTIONS, f".tran 100p {tend * 1e9:.3f}n", "", ".control", BLOCK_OPERATING_POINT, "save " + " ".join(saved), "run",
              "set wr_singlescale", "set wr_vecnames", "wrdata word.txt " + " ".join(saved), ".endc", ".end"]
    return lines


READ_ROWS = (5, 10, 15)
PATTERN = 0xC35A


def readback_words():
    """Row k holds code (column + k) mod 3 of 1, 0 and x in each column, so that every column reads all three codes
    and both outputs of every column take both levels. An x bit carries the data bit of PATTERN, which the write must
    ignore."""
    words = []
    for index in range(len(READ_ROWS)):
        data = care = 0
        for column in range(BITS):
            code = (column + index) % 3
            if code < 2:
                care |= 1 << column
            if code == 0 or code == 2 and PATTERN >> column & 1:
                data |= 1 << column
        words.append((data, care))
    return words


def readback_cycles():
    cycles = [Cycle("write", addr=row, wdata=data, wcare=care, note=f"write row {row}") for row, (data, care) in zip(READ_ROWS, readback_words())]
    return cycles + [Cycle("read", addr=row, note=f"read row {row}") for row in READ_ROWS]


def readback_deck():
    """Each read row starts at full care with its written data inverted, so that every stored x is written over a
    care code; every other row holds the first row's data inverted."""
    cycles = readback_cycles()
    tend = stimulus.edge(len(cycles)) + 0.5e-9
    lines = head("* haaf-match readback bench: writes with mixed care and their reads at low storage supply", tend)
    lines += ["", "* inputs through 500 ohm"] + sources(cycles, SEED + 1) + [""] + macro_instance()
    start = {cycle.addr: ~cycle.wdata & table.FULL for cycle in cycles if cycle.op == "write"}
    other = start[READ_ROWS[0]]
    lines += ["", "* read rows hold their data inverted, other rows the first row's"]
    lines += held_start(lambda row, column: (start.get(row, other) >> column & 1, 1 - (start.get(row, other) >> column & 1)))
    saved = ["v(clk)"] + [f"v(rdata{bit})" for bit in range(BITS)] + [f"v(rcare{bit})" for bit in range(BITS)]
    lines += ["", MACRO_LOOSE_OPTIONS, f".tran 100p {tend * 1e9:.3f}n", "", ".control", MACRO_OPERATING_POINT, "save " + " ".join(saved), "run",
              "set wr_singlescale", "set wr_vecnames", "wrdata readback.txt " + " ".join(saved), ".endc", ".end"]
    return lines


def idle_power(level, start, stop):
    window = f"from={start * 1e9:.3f}n to={stop * 1e9:.3f}n"
    return [f"meas tran idle_{level} avg i(vddc) {window}", f"meas tran storage_{level} avg v(vddc_supply) {window}",
            f"meas tran periphery_idle_{level} avg i(vdd) {window}", f"meas tran periphery_{level} avg v(vdd_supply) {window}",
            f"let power_{level} = -idle_{level} * storage_{level}",
            f"let power_total_{level} = power_{level} - periphery_idle_{level} * periphery_{level}"]


def leakage_deck():
    """The macro idle with a written table, first at the corner's storage supply and then at 1.2 V. Beside the storage
    figures, the total idle power from both supplies, so that a cut in storage power cannot hide a rise on vdd."""
    cycles = [Cycle("idle")] * 2
    tend = stimulus.edge(len(cycles))
    rows = table.entries()
    kept = ("power_low", "power_total_low")
    lines = head("* haaf-match leakage bench: idle storage current at two storage supplies", tend)
    lines += ["", "* inputs through 500 ohm, all low"] + sources([Cycle("idle")], SEED + 2) + [""] + macro_instance()
    lines += ["", "* the searched table"]
    lines += held_start(lambda row, column: (rows[row].data >> column & 1, (rows[row].care & ~rows[row].data) >> column & 1))
    lines += ["", MACRO_LOOSE_OPTIONS, f".tran 100p {tend * 1e9:.3f}n", "", ".control", MACRO_OPERATING_POINT, "save i(vddc) i(vdd) v(vddc_supply) v(vdd_supply)", "run"]
    lines += idle_power("low", tend * 0.5, tend)
    lines += ["* reset starts a new plot, so the first figures are kept as variables"] + [f'set {name} = "$&{name}"' for name in kept]
    lines += ["alterparam vddc = 1.2", "reset", MACRO_OPERATING_POINT, "run"] + idle_power("high", tend * 0.5, tend)
    lines += [f"let {name} = ${name}" for name in kept]
    lines += ["let ratio = power_low / power_high", "print power_low power_high ratio power_total_low power_total_high", ".endc", ".end"]
    return lines


ENERGY_SEARCHES = 10
# each group's supplies; the rows' sources are split in time at the dummy's crossing by the post step
ENERGY_GROUPS = {"race": ["vdd_source"], "window": ["vdd_source"], "dummy_outputs": ["vdd_dummy", "vdd_rows"],
                 "search_lines": ["vdd_search"], "key_latches": ["vdd_latch"], "control_nets": ["vdd_nets"],
                 "control_state": ["vdd_control"], "bias": ["vdd_bias"], "write_read": ["vdd_word", "vdd_column", "vddc_supply"]}
# the search energy budget by block group, pJ a search
BUDGET_PJ = {"race": 0.33, "window": 0.14, "dummy_outputs": 0.04, "search_lines": 0.38, "key_latches": 0.12, "control_nets": 0.20,
             "control_state": 0.08, "bias": 0.11, "write_read": 0.0}


def energy_cycles():
    rng = random.Random(SEED + 3)
    cycles = [Cycle("idle", note="settle")]
    cycles += [Cycle("search", key=rng.getrandbits(16), care=table.FULL, note="random key") for _ in range(ENERGY_SEARCHES)]
    return cycles + [Cycle("idle", note="drain")]


def held_keys(cycles):
    """Key and care as from a register loaded once a cycle: each cycle's inputs hold until the next search's key."""
    current = (0, 0)
    for cycle in cycles:
        if cycle.op == "search":
            current = (cycle.key, cycle.care)
        yield current
    while True:
        yield current


def energy_deck():
    """Random full-care keys against the searched table, set by initial conditions, each block group on its own supply.
    The deck writes each supply's current with mloff and the dummy's hit output, from which the post step splits the
    sources' charge at the dummy's crossing."""
    cycles = energy_cycles()
    tend = stimulus.edge(len(cycles))
    rows = table.entries()
    lines = head("* haaf-match energy bench: random keys, each block group on its own supply", tend)
    lines = [line for line in lines if not line.startswith("vdd vdd_supply")]
    lines += [f"v{name} {name} 0 {{vdd}}" for name in levels.SUPPLIES]
    lines += ["", "* inputs through 500 ohm, key and care changing once a cycle"] + [pin.source() for pin in stimulus.pins(cycles, held_keys(cycles)).values()] + [""]
    nets = [{"vss": "0", "vddc_pin": "vddc_supply"}.get(port, port) for port in levels.macro_ports(levels.SUPPLIES)]
    lines.append("xmacro " + " ".join(nets) + " tcam_blocks")
    lines += [f"c{name} {name} 0 {OUTPUT_LOAD}" for name in [f"match{row}" for row in range(ROWS)] + [f"rdata{bit}" for bit in range(BITS)] + [f"rcare{bit}" for bit in range(BITS)]]
    lines += ["", "* the searched table"]
    lines += held_start(lambda row, column: (rows[row].data >> column & 1, (rows[row].care & ~rows[row].data) >> column & 1), "xmacro.")
    source = {name: f"v{name}" for name in levels.SUPPLIES} | {"vddc_supply": "vddc"}
    saved = ["v(clk)", "v(xmacro.mloff)", "v(xmacro.dhit)", "v(vddc_supply)"] + [f"i({source[name]})" for name in source]
    lines += ["", MACRO_LOOSE_OPTIONS, f".tran 100p {tend * 1e9:.3f}n", "", ".control", MACRO_OPERATING_POINT, "save " + " ".join(saved), "run",
              "set wr_singlescale", "set wr_vecnames", "wrdata energy.txt " + " ".join(saved), ".endc", ".end"]
    return lines


# power-up: each supply ramps from 0 V, one after the other, in one order and then the other
SUPPLY_RAMP = 1e-6
SUPPLY_START = 10e-9
SUPPLY_ORDERS = {"vdd_first": (SUPPLY_START, SUPPLY_START + SUPPLY_RAMP), "vddc_first": (SUPPLY_START + SUPPLY_RAMP, SUPPLY_START)}
# fully masked searches after the later supply's 90 % point, which match every row whatever the cells powered up
# holding, so the bench writes nothing
WAKE_SEARCHES = [0.2e-6, 0.5e-6, 1.0e-6, 2.0e-6]
POWERUP_TAIL = 1.0e-6


def supplies_up():
    return SUPPLY_START + SUPPLY_RAMP + 0.9 * SUPPLY_RAMP


def powerup_searches():
    return [supplies_up() + delay for delay in WAKE_SEARCHES]


def powerup_pins():
    """Every input low through the ramps; search high from one cycle before the first search on, and one clk pulse a
    search."""
    names = ["clk", "search", "write", "read"] + [f"{group}{bit}" for group, count in (("key", BITS), ("care", BITS), ("addr", 4), ("wdata", BITS), ("wcare", BITS))
                                                  for bit in range(count)]
    pins = {name: stimulus.Pin(name) for name in names}
    moments = powerup_searches()
    pins["search"].set(moments[0] - stimulus.PERIOD + stimulus.HOLD, 1)
    for moment in moments:
        pins["clk"].set(moment, 1)
        pins["clk"].set(moment + stimulus.PERIOD / 2, 0)
    return pins


def powerup_deck():
    """Both supplies from 0 V, first in one order and then, after a reset, in the other. No node is set: the run
    starts from 0 V everywhere, as unpowered supplies leave the macro."""
    tend = powerup_searches()[-1] + POWERUP_TAIL
    lines = [line for line in head("* haaf-match power-up bench: both supplies ramped from 0 V in either order, then fully masked searches", tend)
             if not line.startswith(("vdd ", "vddc "))]
    vdd_on, vddc_on = SUPPLY_ORDERS["vdd_first"]
    ramp = f"{SUPPLY_RAMP * 1e9:g}n"
    # The ramps drive the supply nets directly. Through 1 ohm, the typ run stopped with a timestep too small on the
    # supply node during the later ramp in both orders, once as the storage latches resolved together.
    lines += [f".param vdd_on={vdd_on * 1e9:g}n vddc_on={vddc_on * 1e9:g}n", "", "* supplies ramped from 0 V",
              f"vdd vdd_supply 0 pwl(0 0 {{vdd_on}} 0 {{vdd_on + {ramp}}} {{vdd}})",
              f"vddc vddc_supply 0 pwl(0 0 {{vddc_on}} 0 {{vddc_on + {ramp}}} {{vddc}})"]
    lines += ["", "* inputs through 500 ohm"] + [pin.source() for pin in powerup_pins().values()] + [""] + macro_instance()
    saved = ["v(vdd_supply)", "v(vddc_supply)", f"v({MACRO}vbp)", "v(clk)"] + [f"v(match{row})" for row in range(ROWS)]
    lines += ["", MACRO_LOOSE_OPTIONS, f".tran 10n {tend * 1e9:.3f}n uic", "", ".control"]
    for order, (vdd_on, vddc_on) in SUPPLY_ORDERS.items():
        if order != "vdd_first":
            lines += [f"alterparam vdd_on={vdd_on * 1e9:g}n", f"alterparam vddc_on={vddc_on * 1e9:g}n", "reset"]
        lines += ["save " + " ".join(saved), "run", "set wr_singlescale", "set wr_vecnames", f"wrdata powerup_{order}.txt " + " ".join(saved)]
    lines += [".endc", ".end"]
    return lines


def core_cycles():
    mismatch = WORD ^ 1 << 7
    return [Cycle("search", key=mismatch, care=table.FULL, note="one-bit mismatch at bit 7"),
            Cycle("search", key=WORD, care=table.FULL, note="match, timed"),
            Cycle("search", key=mismatch, care=table.FULL, note="one-bit mismatch at bit 7")]


def core_deck():
    """One word and its dummy as drawn, with ctrl, the sixteen search-line drivers and the bias as schematics. The
    other fifteen rows stand as load on the search lines and on mloff and en, and not on vbp."""
    cycles = core_cycles()
    tend = stimulus.edge(len(cycles))
    lines = ["* haaf-match core bench: one word and its dummy on the drawn core, with ctrl, drivers and bias",
             ".include ../spice/wires.spice"] + [f".include ../netlist/{leaf}.spice" for leaf in ["tcam_cmp", "match_row", "ml_delay", "ml_bias", "ctrl", "sl_driver"]]
    lines += ["", "* defaults for a run by hand; the corner's values come later and win", ".param vdd=1.2 vddc=0.8", "",
              "vddc vddc 0 {vddc}", "vdd vdd 0 {vdd}", ""]
    named = stimulus.pins(cycles, complements(cycles))
    lines += ["* inputs through 500 ohm"] + [named[name].source() for name in ["clk", "search"] + [f"key{bit}" for bit in range(BITS)] + [f"care{bit}" for bit in range(BITS)]]
    lines += ["", "xctrl clk search 0 0 done 0 0 0 0 men menb evalb wlen preb wen ren renb at0 at1 at2 at3 ab0 ab1 ab2 ab3 vdd vdd 0 ctrl"]
    lines += [f"x{net}wire {net} 0 control_wire" for net in BENCH_WIRES]
    lines += ["* the other fifteen rows on the enable nets"]
    lines += [f"c{net}rows {net} 0 {(ROWS - 1) * load:.1f}f" for net, load in ROW_ENABLE_LOAD.items()]
    for bit in range(BITS):
        lines.append(f"xsearch{bit} key{bit} care{bit} men menb sl{bit} slb{bit} vdd vdd 0 sl_driver")
        lines.append(f"xslwire{bit} sl{bit} slb{bit} vddc vddc 0 sl_wire")
        lines.append(f"csl{bit} sl{bit} 0 {(ROWS - 1) * ROW_SEARCH_LOAD:.1f}f")
        lines.append(f"cslb{bit} slb{bit} 0 {(ROWS - 1) * ROW_SEARCH_LOAD:.1f}f")
    search = " ".join([f"sl{bit}" for bit in range(BITS)] + [f"slb{bit}" for bit in range(BITS)])
    lines += word_and_dummy(search, "vdd", "vdd", "vdd") + [""]
    lines += control_ic("") + latch_ic("")[:BITS] + [match_latch_ic(["xword", "xdummy"])]
    # the timed key arrives one setup time before the second edge, and its lines follow it before clk rises
    timed = stimulus.edge(1) - stimulus.KEY_SETUP
    lines += ["", OPTIONS, f".tran 100p {tend * 1e9:.3f}n", "", ".control", BLOCK_OPERATING_POINT,
              "save v(vdd) v(sl7) v(slb7) v(mloff) v(match)", "run", "let half = v(vdd)[0] / 2",
              "* the matching search: bit 7 changes back to the stored value",
              f"meas tran sl_rise when v(sl7)=$&half rise=1 td={timed * 1e9:.3f}n",
              f"meas tran slb_fall when v(slb7)=$&half fall=1 td={timed * 1e9:.3f}n",
              "let edge = sl_rise", "if slb_fall gt sl_rise", "  let edge = slb_fall", "end",
              "meas tran match_rise when v(match)=$&half rise=1 td=$&edge",
              "meas tran mloff_rise when v(mloff)=$&half rise=1 td=$&edge",
              "let finish = match_rise", "if mloff_rise gt match_rise", "  let finish = mloff_rise", "end",
              "let delay_ns = (finish - edge) * 1e9"]
    samples = [stimulus.edge(index + 1) - 0.05e-9 for index in range(len(cycles))]
    lines += [f"meas tran seen{index} find v(match) at={moment * 1e9:.3f}n" for index, moment in enumerate(samples)]
    wrong = " + ".join(f"(seen{index} {'lt' if (cycle.key ^ WORD) & cycle.care == 0 else 'gt'} half)" for index, cycle in enumerate(cycles))
    lines += [f"let match_errors = {wrong}", "print delay_ns match_errors", ".endc", ".end"]
    return lines


def main(folder):
    folder = Path(folder)
    note = "* generated by python3 -m tcam.decks; do not edit"
    for name, lines in (("array", array_deck()), ("word", word_deck()), ("readback", readback_deck()), ("leakage", leakage_deck()), ("energy", energy_deck()), ("core", core_deck()),
                        ("powerup", powerup_deck())):
        (folder / f"{name}.sp").write_text(lines[0] + "\n" + note + "\n" + "\n".join(lines[1:]) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "benches")
