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


def storage_ic(value_of):
    """value_of(row, column) gives (s1, s0) as 0 or 1, in vddc units."""
    lines = []
    for row in range(ROWS):
        words = []
        for column in range(BITS):
            s1, s0 = value_of(row, column)
            for name, value in (("s1", s1), ("s0", s0)):
                words.append(f"v(xmacro.xblocks.xarray.{name}_{row}_{column})={'{vddc}' if value else 0}")
                words.append(f"v(xmacro.xblocks.xarray.xstore{row}_{column}.{name}b)={0 if value else '{vddc}'}")
        lines.append(".ic " + " ".join(words))
    return lines


def control_ic(prefix="xmacro.xblocks."):
    """Power-up state of the operation flip-flops and the eval latch, which have no reset pin."""
    nodes = ["xctrl.search_pending", "xctrl.write_pending", "xctrl.read_pending", "xctrl.eval_state", "mloff"]
    return [".ic " + " ".join(f"v({prefix}{node})=0" for node in nodes)]


def latch_ic(prefix="xmacro.xblocks."):
    """Idle state of the key, care, match and read latches: search lines low, match outputs low, read nodes reset."""
    lines = []
    for bit in range(BITS):
        nodes = {"key_master": 0, "key_master_b": 1, "care_master": 0, "care_master_b": 1, "sl_slave": 0, "sl_slave_b": 1, "slb_slave": 0, "slb_slave_b": 1}
        lines.append(".ic " + " ".join(f"v({prefix}xsearch{bit}.{node})={'{vdd}' if high else 0}" for node, high in nodes.items()))
    for bit in range(BITS):
        nodes = {"read1b": 0, "read1": 1, "read0b": 0, "read0": 1}
        lines.append(".ic " + " ".join(f"v({prefix}xcolumn{bit}.{node})={'{vdd}' if high else 0}" for node, high in nodes.items()))
    lines.append(match_latch_ic([f"{prefix}xarray.xrow{row}" for row in range(ROWS)] + [f"{prefix}xarray.xdummy"]))
    return lines


def match_latch_ic(rows):
    return ".ic " + " ".join(f"v({row}.hold)=0 v({row}.holdb)={{vdd}}" for row in rows)


# the operating point comes from a transient with every latch started by .ic, for 400 ns so that vbp settles on its
# decoupling. On the macro, direct and gmin stepping never converged and source stepping cost about 6,000 Newton
# iterations against 600 at 4 ns steps. The word bench tries source stepping first, which failed in 4 of 40 mismatch
# samples at slow_cold, and 4 ns steps failed in one sample at typ, so its transient takes 1 ns steps. Gear, because
# trapezoidal steps of 4 ns ring and leave a false operating point. reltol 2e-3 saves a fifth of the transient's
# iterations.
OPTIONS = ".option method=gear reltol=2e-3"
OPERATING_POINT = "optran 0 0 0 4n 400n 0"
WORD_OPERATING_POINT = "optran 0 0 1 1n 400n 0"


RAMP, RAMP_FROM, RAMP_TO = stimulus.RAMP, stimulus.RAMP_FROM, stimulus.RAMP_TO


def probe(nodes, start):
    """Closes a switch from each match line to one source after the last cycle and ramps it at 67 mV/ns, so that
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
    lines += [""] + probe([f"xmacro.xblocks.xarray.ml{row}" for row in range(ROWS)], start)
    lines += ["", "* power-up state: every entry x"] + storage_ic(lambda row, column: (0, 0)) + control_ic() + latch_ic()
    saved = ["v(clk)", "v(xmacro.xblocks.mloff)", "v(xmacro.xblocks.xarray.dml)", "v(xmacro.xblocks.vbp)", "v(force)"] + [f"v(match{row})" for row in range(ROWS)]
    saved += [f"v(xmacro.xblocks.xarray.ml{row})" for row in range(ROWS)] + [f"v(xmacro.xblocks.xarray.xrow{row}.sense)" for row in range(ROWS)]
    saved += [f"v(xmacro.xblocks.sl{bit})" for bit in range(BITS)] + [f"v(xmacro.xblocks.slb{bit})" for bit in range(BITS)]
    lines += ["", OPTIONS, f".tran 100p {tend * 1e9:.3f}n", "", ".control", OPERATING_POINT, "save " + " ".join(saved), "run",
              "set wr_singlescale", "set wr_vecnames", "wrdata array.txt " + " ".join(saved), ".endc", ".end"]
    return lines


WORD = 0xA5C3
IDLE_GAP = 2
SEARCH_LINE_DELAY = 0.3e-9


def word_cycles():
    keys = [WORD] + [WORD ^ 1 << bit for bit in range(BITS)]
    cycles = [Cycle("search", key=key, care=table.FULL, note="match" if key == WORD else f"one-bit mismatch at bit {(key ^ WORD).bit_length() - 1}") for key in keys]
    cycles += [Cycle("idle", note="idle") for _ in range(IDLE_GAP)]
    cycles += [Cycle("search", key=WORD ^ 1 << 7, care=table.FULL, note="one-bit mismatch at bit 7 after an idle gap")]
    cycles += [Cycle("search", key=WORD, care=table.FULL, note="match after a mismatch")]
    return cycles


LOAD_SOURCE = """* copies of a row's source path, standing for the 15 rows that this bench leaves out
.subckt row_source_load vbp evalb mloff vdd vddc vss
xswitch top enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xsource ml vbp top vdd sg13_lv_pmos w=3u l=0.5u ng=3 m=1
xreset ml evalb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xnorpa norm evalb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xnorpb en mloff norm vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xnorna en evalb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xnornb en mloff vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xenbp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xenbn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xtop ml vdd mid vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xbottom mid vddc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
cline ml vss 30f
.ends"""


def word_deck():
    cycles = word_cycles()
    tend = probe_start(cycles) + RAMP + 1e-9
    lines = ["* haaf-match word bench: one word, its dummy and sensing, with the full load on vbp",
             ".include ../spice/wires.spice"] + [f".include ../netlist/{leaf}.spice" for leaf in ["tcam_cmp", "match_row", "ml_delay", "ml_bias", "ctrl"]]
    lines += ["", "* defaults for a run by hand; the corner's values come later and win", ".param vdd=1.2 vddc=0.8", "",
              "vddc vddc 0 {vddc}", "vdd vdd 0 {vdd}", "vword vdd_word 0 {vdd}", "vdummy vdd_dummy 0 {vdd}", "vbias vdd_bias 0 {vdd}", ""]
    named = stimulus.pins(cycles, garbage(SEED))
    lines += ["* clock and operation through 500 ohm"] + [named[name].source() for name in ("clk", "search")]
    lines += ["", "* search lines from the bench, switching before eval as the drivers would",
              "xctrl clk search 0 0 mloff 0 0 0 0 men menb lp lpb eval evalb wlen preb wen ren renb at0 at1 at2 at3 ab0 ab1 ab2 ab3 vdd 0 ctrl"]
    lines += [f"c{name} {name} 0 40f" for name in ("men", "menb", "lp", "lpb")]
    for bit in range(BITS):
        for name, level_of in ((f"sl{bit}", lambda key: key >> bit & 1), (f"slb{bit}", lambda key: 1 - (key >> bit & 1))):
            line = stimulus.Pin(name)
            for index, cycle in enumerate(cycles):
                if cycle.op == "search":
                    line.set(stimulus.edge(index) + SEARCH_LINE_DELAY, level_of(cycle.key))
            lines.append(line.source())
        lines.append(f"xslwire{bit} sl{bit} slb{bit} vddc vddc 0 sl_wire")
        lines.append(f"csl{bit} sl{bit} 0 4.5f")
        lines.append(f"cslb{bit} slb{bit} 0 4.5f")
    search = " ".join([f"sl{bit}" for bit in range(BITS)] + [f"slb{bit}" for bit in range(BITS)])
    s1 = " ".join("vddc" if WORD >> bit & 1 else "0" for bit in range(BITS))
    s0 = " ".join("0" if WORD >> bit & 1 else "vddc" for bit in range(BITS))
    lines += ["", "* the word, its dummy, bias and delay element",
              f"xword ml match hit {search} {s1} {s0} vbp evalb mloff vdd_word 0 match_row", "cmatch match 0 5f",
              f"xdummy dml dmatch dhit {search} {' '.join(['0'] * 2 * BITS)} vbp evalb mloff vdd_dummy 0 match_row",
              "xdelay dhit mloff vdd 0 ml_delay", "xbias vbp vdd_bias vddc 0 ml_bias", ""]
    lines += LOAD_SOURCE.split("\n")
    lines += [f"xload{index} vbp evalb mloff vdd vddc 0 row_source_load" for index in range(15)]
    lines += [""] + probe(["ml"], probe_start(cycles))
    lines += control_ic("") + [match_latch_ic(["xword", "xdummy"])]
    saved = ["v(clk)", "v(eval)", "v(mloff)", "v(ml)", "v(dml)", "v(match)", "v(vbp)", "i(vword)", "i(vdummy)", "i(vbias)", "v(force)", "v(xword.sense)"]
    lines += ["", OPTIONS, f".tran 100p {tend * 1e9:.3f}n", "", ".control", WORD_OPERATING_POINT, "save " + " ".join(saved), "run",
              "set wr_singlescale", "set wr_vecnames", "wrdata word.txt " + " ".join(saved), ".endc", ".end"]
    return lines


READ_ROWS = (5, 10)
PATTERN = 0xC35A


def readback_cycles():
    first, second = READ_ROWS
    return [
        Cycle("write", addr=first, wdata=PATTERN, wcare=table.FULL, note=f"write row {first}"),
        Cycle("write", addr=second, wdata=~PATTERN & table.FULL, wcare=table.FULL, note=f"write row {second}"),
        Cycle("read", addr=first, note=f"read row {first}"),
        Cycle("read", addr=second, note=f"read row {second}"),
        Cycle("idle", note="idle"),
    ]


def readback_deck():
    """Both rows take complementary data in both cells; every other row starts with the data opposite to the first."""
    cycles = readback_cycles()
    tend = stimulus.edge(len(cycles)) + 0.5e-9
    lines = head("* haaf-match readback bench: two writes and two reads at low storage supply", tend)
    lines += ["", "* inputs through 500 ohm"] + sources(cycles, SEED + 1) + [""] + macro_instance()
    opposite = ~PATTERN & table.FULL
    lines += ["", "* other rows hold the first row's data inverted"]
    lines += storage_ic(lambda row, column: (opposite >> column & 1, 1 - (opposite >> column & 1)) if row not in READ_ROWS else (0, 0))
    lines += control_ic() + latch_ic()
    saved = ["v(clk)"] + [f"v(rdata{bit})" for bit in range(BITS)] + [f"v(rcare{bit})" for bit in range(BITS)]
    lines += ["", OPTIONS, f".tran 100p {tend * 1e9:.3f}n", "", ".control", OPERATING_POINT, "save " + " ".join(saved), "run",
              "set wr_singlescale", "set wr_vecnames", "wrdata readback.txt " + " ".join(saved), ".endc", ".end"]
    return lines


def leakage_deck():
    """The macro idle with a written table, first at the corner's storage supply and then at 1.2 V."""
    cycles = [Cycle("idle")] * 2
    tend = stimulus.edge(len(cycles))
    rows = table.entries()
    lines = head("* haaf-match leakage bench: idle storage current at two storage supplies", tend)
    lines += ["", "* inputs through 500 ohm, all low"] + sources([Cycle("idle")], SEED + 2) + [""] + macro_instance()
    lines += ["", "* the searched table"]
    lines += storage_ic(lambda row, column: (rows[row].data >> column & 1, (rows[row].care & ~rows[row].data) >> column & 1))
    lines += control_ic() + latch_ic()
    lines += ["", OPTIONS, f".tran 100p {tend * 1e9:.3f}n", "", ".control", OPERATING_POINT, "save i(vddc) v(vddc_supply)", "run",
              f"meas tran idle_low avg i(vddc) from={tend * 0.5e9:.3f}n to={tend * 1e9:.3f}n",
              f"meas tran storage_low avg v(vddc_supply) from={tend * 0.5e9:.3f}n to={tend * 1e9:.3f}n",
              "let power_low = -idle_low * storage_low", "* reset starts a new plot, so the first figure is kept as a variable",
              'set power_low = "$&power_low"', "alterparam vddc = 1.2", "reset", OPERATING_POINT, "run",
              f"meas tran idle_high avg i(vddc) from={tend * 0.5e9:.3f}n to={tend * 1e9:.3f}n",
              f"meas tran storage_high avg v(vddc_supply) from={tend * 0.5e9:.3f}n to={tend * 1e9:.3f}n",
              "let power_high = -idle_high * storage_high", "let power_low = $power_low", "let ratio = power_low / power_high",
              "print power_low power_high ratio", ".endc", ".end"]
    return lines


ENERGY_SEARCHES = 10
BUDGET_PJ = {"vdd_control": 0.2, "vdd_search": 0.51, "vdd_rows": 0.44, "vdd_bias": 0.12, "vdd_word": 0.0, "vdd_column": 0.0, "vddc": 0.0}


def energy_cycles():
    rng = random.Random(SEED + 3)
    cycles = [Cycle("idle", note="settle")]
    cycles += [Cycle("search", key=rng.getrandbits(16), care=table.FULL, note="random key") for _ in range(ENERGY_SEARCHES)]
    return cycles + [Cycle("idle", note="drain")]


def energy_deck():
    """Random full-care keys against the searched table, set by initial conditions, each block group on its own supply."""
    cycles = energy_cycles()
    tend = stimulus.edge(len(cycles))
    start, stop = stimulus.edge(1), stimulus.edge(1 + ENERGY_SEARCHES)
    rows = table.entries()
    lines = head("* haaf-match energy bench: random keys, each block group on its own supply", tend)
    lines = [line for line in lines if not line.startswith("vdd vdd_supply")]
    lines += [f"v{name} {name} 0 {{vdd}}" for name in levels.SUPPLIES]
    lines += ["", "* inputs through 500 ohm"] + sources(cycles, SEED + 4) + [""]
    nets = [{"vss": "0", "vddc_pin": "vddc_supply"}.get(port, port) for port in levels.macro_ports(levels.SUPPLIES)]
    lines.append("xmacro " + " ".join(nets) + " tcam_blocks")
    lines += [f"c{name} {name} 0 {OUTPUT_LOAD}" for name in [f"match{row}" for row in range(ROWS)] + [f"rdata{bit}" for bit in range(BITS)] + [f"rcare{bit}" for bit in range(BITS)]]
    lines += ["", "* the searched table"]
    lines += [line.replace("xmacro.xblocks.", "xmacro.") for line in storage_ic(lambda row, column: (rows[row].data >> column & 1, (rows[row].care & ~rows[row].data) >> column & 1))]
    lines += control_ic("xmacro.") + latch_ic("xmacro.")
    supplies = levels.SUPPLIES + ["vddc"]
    currents = " ".join("i(vddc)" if name == "vddc" else f"i(v{name})" for name in supplies)
    lines += ["", OPTIONS, f".tran 100p {tend * 1e9:.3f}n", "", ".control", OPERATING_POINT, f"save {currents} v(vddc_supply) v(vdd_control)", "run"]
    for name in supplies:
        source = "vddc" if name == "vddc" else f"v{name}"
        lines.append(f"meas tran charge_{name} integ i({source}) from={start * 1e9:.3f}n to={stop * 1e9:.3f}n")
    lines.append(f"meas tran storage avg v(vddc_supply) from={start * 1e9:.3f}n to={stop * 1e9:.3f}n")
    lines.append(f"meas tran periphery avg v(vdd_control) from={start * 1e9:.3f}n to={stop * 1e9:.3f}n")
    for name in supplies:
        volts = "storage" if name == "vddc" else "periphery"
        lines.append(f"let e_{name}_pj = -charge_{name} * {volts} / {ENERGY_SEARCHES} * 1e12")
        lines.append(f"let budget_{name}_pj = {BUDGET_PJ[name]}")
    total = " + ".join(f"e_{name}_pj" for name in supplies)
    lines += [f"let e_search_pj = {total}", f"let fj_per_bit = e_search_pj * 1000 / {ROWS * BITS}",
              "print " + " ".join(f"e_{name}_pj budget_{name}_pj" for name in supplies) + " e_search_pj fj_per_bit", ".endc", ".end"]
    return lines


def main(folder):
    folder = Path(folder)
    note = "* generated by python3 -m tcam.decks; do not edit"
    for name, lines in (("array", array_deck()), ("word", word_deck()), ("readback", readback_deck()), ("leakage", leakage_deck()), ("energy", energy_deck())):
        (folder / f"{name}.sp").write_text(lines[0] + "\n" + note + "\n" + "\n".join(lines[1:]) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "benches")
