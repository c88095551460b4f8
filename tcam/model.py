import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tcam import decks, measure, post, stimulus, table
from tcam.decks import BENCH_WIRES, ROW_ENABLE_LOAD, WORD
from tcam.levels import BITS, ROWS

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ["source", "charge", "pulldown", "launch", "delay", "search"]

# held match-line levels of the source bench, one for each of the seventeen rows on vbp, up past the mloff level of
# a matching line
LEVELS = [0.07 * step for step in range(17)]
EVAL_FALL = 1e-9
SOURCE_END = 10e-9

# charge bench: the line ramped with every search line low, with the word's key, then slowly for the threshold
CHARGE_RAMP = 4e-9
CHARGE_TO = 1.1
SLOW_TO = 0.8
MASKED = (0.5e-9, 0.5e-9 + CHARGE_RAMP)
KEYED = (5.0e-9, 5.0e-9 + CHARGE_RAMP)
SLOW = (10.0e-9, 18.0e-9)

# delay bench: the dummy's line and a matching row's line ramp at the race slope from the eval edge
RAMP_START = EVAL_FALL + 0.05e-9
DELAY_END = 6e-9



def supplies():
    return ["vdd vdd 0 {vdd}", "vddc vddc 0 {vddc}"]


def bench_source(name, points):
    """A bench input through 500 ohm, points as (time, volts expression)."""
    words = " ".join(f"{time * 1e9:.4f}n {level}" for time, level in points)
    return [f"v{name} {name}_in 0 pwl({words})", f"r{name} {name}_in {name} {stimulus.SOURCE_OHMS}"]


def eval_edge(net="evalb"):
    return bench_source(net, [(0, "{vdd}"), (EVAL_FALL, "{vdd}"), (EVAL_FALL + stimulus.EDGE, "0")])


def enable_loads(rows):
    """Wire of every enable net and the gate charge of the rows that the bench leaves out."""
    lines = [f"x{net}wire {net} 0 control_wire" for net in BENCH_WIRES if net in ROW_ENABLE_LOAD]
    lines += [f"c{net}rows {net} 0 {rows * load:.1f}f" for net, load in ROW_ENABLE_LOAD.items()]
    return lines


def grounded_row(name, line, vbp, storage="0"):
    search = " ".join(["0"] * 2 * BITS)
    pins = " ".join([storage] * 2 * BITS)
    return f"x{name} {line} {name}_match {name}_hit {search} {pins} {vbp} mloff en vdd vdd 0 match_row"


def control(saved, end, data, operating_point=decks.BLOCK_OPERATING_POINT, analysis=None):
    analysis = analysis or f".tran 10p {end * 1e9:.3f}n"
    return ["", decks.TIGHT_OPTIONS, analysis, "", ".control", operating_point, "save " + " ".join(saved), "run",
            "set wr_singlescale", "set wr_vecnames", f"wrdata {data} " + " ".join(saved), ".endc", ".end"]


def source_deck():
    """Seventeen rows on the bias, every source switched on by one mloff edge, each line held at its own level."""
    lines = ["* haaf-match model block bench: row source current against the match-line level, with the full vbp load"]
    lines += supplies() + [""] + eval_edge("mloff") + ["ven en 0 {vdd}"]
    lines += [f"x{net}wire {net} 0 control_wire" for net in ("mloff", "en", "vbp")]
    lines += ["", "xbias vbp vdd vddc 0 ml_bias"]
    for index, level in enumerate(LEVELS):
        lines.append(grounded_row(f"row{index}", f"ml{index}", "vbp"))
        lines.append(f"vml{index} ml{index} 0 {level:.3f}")
    lines.append(decks.match_latch_ic([f"xrow{index}" for index in range(len(LEVELS))]))
    saved = ["v(mloff)", "v(vbp)"] + [f"i(vml{index})" for index in range(len(LEVELS))]
    return lines + control(saved, SOURCE_END, "source.txt")


def charge_deck():
    """A row with its source off and its reset open, whose line a source ramps: every search line low, then the
    word's key on its search lines, then slowly for its sense threshold."""
    lines = ["* haaf-match model block bench: match-line charge to the threshold and the sense threshold"]
    lines += supplies()
    change = (MASKED[1] + KEYED[0]) / 2
    back = (KEYED[1] + SLOW[0]) / 2
    ramp = [(0, 0), (MASKED[0], 0), (MASKED[1], CHARGE_TO), (MASKED[1] + 0.1e-9, 0), (KEYED[0], 0), (KEYED[1], CHARGE_TO),
            (KEYED[1] + 0.1e-9, 0), (SLOW[0], 0.2), (SLOW[1], SLOW_TO)]
    lines.append("vramp line 0 pwl(" + " ".join(f"{time * 1e9:.4f}n {level}" for time, level in ramp) + ")")
    for bit in range(BITS):
        for name, level in ((f"sl{bit}", WORD >> bit & 1), (f"slb{bit}", 1 - (WORD >> bit & 1))):
            pin = stimulus.Pin(name)
            pin.set(change, level)
            pin.set(back, 0)
            lines.append(pin.source())
        lines.append(f"xslwire{bit} sl{bit} slb{bit} vddc vddc 0 sl_wire")
    search = " ".join([f"sl{bit}" for bit in range(BITS)] + [f"slb{bit}" for bit in range(BITS)])
    s1, s0 = decks.stored_pins(table.Entry(WORD, table.FULL))
    lines.append(f"xprobe line match hit {search} {s1} {s0} vdd 0 vdd vdd vdd 0 match_row")
    lines.append("cmatch match 0 5f")
    lines.append(decks.match_latch_ic(["xprobe"]))
    saved = ["v(line)", "i(vramp)", "v(xprobe.sense)"]
    return lines + control(saved, SLOW[1] + 0.5e-9, "charge.txt")


def pulldown_deck():
    """A row with its source off, its reset open and one compare stack conducting: bit 0's search line high on a
    storage gate at the storage supply."""
    lines = ["* haaf-match model block bench: one mismatching compare stack's current against the match-line level"]
    search = " ".join(["vdd"] + ["0"] * (2 * BITS - 1))
    storage = " ".join(["0"] * BITS + ["vddc"] + ["0"] * (BITS - 1))
    lines += supplies() + ["", f"xrow line match hit {search} {storage} vdd 0 vdd vdd vdd 0 match_row", "vline line 0 0"]
    return lines + ["", decks.TIGHT_OPTIONS, ".dc vline 0 0.9 0.01", "", ".control", "save v(line) i(vline)", "run",
                    "set wr_singlescale", "set wr_vecnames", "wrdata pulldown.txt v(line) i(vline)", ".endc", ".end"]


def launch_cycles():
    return decks.core_cycles()[:2]


def launch_deck():
    """ctrl and the sixteen search-line drivers through two searches, the second changing bit 7. The dummy's hit is a
    bench input, raised 1.5 ns after each clk edge, so that ml_delay ends each search."""
    cycles = launch_cycles()
    end = stimulus.edge(len(cycles))
    lines = ["* haaf-match model block bench: clk to search-line edge and search-line edge to eval"]
    lines += supplies() + [""]
    named = stimulus.pins(cycles, decks.complements(cycles))
    lines += [named[name].source() for name in ["clk", "search"] + [f"key{bit}" for bit in range(BITS)] + [f"care{bit}" for bit in range(BITS)]]
    points = [(0, "0")]
    for index in range(len(cycles)):
        rise, fall = stimulus.edge(index) + 1.5e-9, stimulus.edge(index) + 3.0e-9
        points += [(rise, "0"), (rise + stimulus.EDGE, "{vdd}"), (fall, "{vdd}"), (fall + stimulus.EDGE, "0")]
    lines += bench_source("dhit", points)
    lines += ["", "xctrl clk search 0 0 done 0 0 0 0 men menb evalb wlen preb wen ren renb at0 at1 at2 at3 ab0 ab1 ab2 ab3 vdd vdd 0 ctrl",
              "xdelay dhit evalb mloff done en vdd vdd 0 ml_delay"]
    lines += [f"x{net}wire {net} 0 control_wire" for net in BENCH_WIRES if net != "vbp"]
    lines += [f"c{net}rows {net} 0 {(ROWS + 1) * load:.1f}f" for net, load in ROW_ENABLE_LOAD.items()]
    for bit in range(BITS):
        lines.append(f"xsearch{bit} key{bit} care{bit} men menb sl{bit} slb{bit} vdd vdd 0 sl_driver")
        lines.append(f"xslwire{bit} sl{bit} slb{bit} vddc vddc 0 sl_wire")
        lines += [f"csl{bit} sl{bit} 0 {(ROWS + 1) * decks.ROW_SEARCH_LOAD:.1f}f", f"cslb{bit} slb{bit} 0 {(ROWS + 1) * decks.ROW_SEARCH_LOAD:.1f}f"]
    lines += decks.control_ic("") + decks.latch_ic("")[:BITS]
    saved = ["v(clk)", "v(sl7)", "v(slb7)", "v(evalb)", "v(mloff)"]
    return lines + control(saved, end, "launch.txt")


def delay_deck():
    """The dummy and a matching row, their lines ramped at the race slope from the eval edge, with ml_delay closing
    the search. fit.spice, written by the model bench, gives the slope."""
    lines = ["* haaf-match model block bench: threshold crossing to mloff and to the match output"]
    lines += supplies() + ["", ".param race_slope=0.5e9", ".include fit.spice", ""] + eval_edge()
    ramp = f"pwl(0 0 {RAMP_START * 1e9:.4f}n 0 {{{RAMP_START:.4e} + {CHARGE_TO} / race_slope}} {CHARGE_TO})"
    lines += [f"vdummy dummy_line 0 {ramp}", f"vword word_line 0 {ramp}"]
    lines.append(grounded_row("dummy", "dummy_line", "vdd"))
    s1, s0 = decks.stored_pins(table.Entry(WORD, table.FULL))
    search = " ".join(["0"] * 2 * BITS)
    lines.append(f"xword word_line match hit {search} {s1} {s0} vdd mloff en vdd vdd 0 match_row")
    lines += ["cmatch match 0 5f", "xdelay dummy_hit evalb mloff done en vdd vdd 0 ml_delay"]
    lines += enable_loads(ROWS - 1)
    lines += [decks.match_latch_ic(["xdummy", "xword"]), ".ic v(mloff)={vdd} v(done)=0 v(en)=0"]
    saved = ["v(evalb)", "v(dummy_line)", "v(mloff)", "v(match)"]
    return lines + control(saved, DELAY_END, "delay.txt")


def search_deck():
    """One word, its dummy and the fifteen rows of the searched table, with ctrl, the sixteen search-line drivers,
    ml_delay and the bias, through the core bench's three searches."""
    cycles = decks.core_cycles()
    end = stimulus.edge(len(cycles))
    lines = ["* haaf-match model bench: one search on transistors at full care"]
    lines += supplies() + [""]
    named = stimulus.pins(cycles, decks.complements(cycles))
    lines += [named[name].source() for name in ["clk", "search"] + [f"key{bit}" for bit in range(BITS)] + [f"care{bit}" for bit in range(BITS)]]
    lines += ["", "xctrl clk search 0 0 done 0 0 0 0 men menb evalb wlen preb wen ren renb at0 at1 at2 at3 ab0 ab1 ab2 ab3 vdd vdd 0 ctrl"]
    lines += [f"x{net}wire {net} 0 control_wire" for net in BENCH_WIRES]
    for bit in range(BITS):
        lines.append(f"xsearch{bit} key{bit} care{bit} men menb sl{bit} slb{bit} vdd vdd 0 sl_driver")
        lines.append(f"xslwire{bit} sl{bit} slb{bit} vddc vddc 0 sl_wire")
    search = " ".join([f"sl{bit}" for bit in range(BITS)] + [f"slb{bit}" for bit in range(BITS)])
    lines += decks.word_and_dummy(search, "vdd", "vdd", "vdd")
    lines += ["", "* the other fifteen rows, holding the array bench's table"]
    rows = table.entries()
    for row in range(1, ROWS):
        s1, s0 = decks.stored_pins(rows[row])
        lines.append(f"xload{row} lml{row} lmatch{row} lhit{row} {search} {s1} {s0} vbp mloff en vdd vdd 0 match_row")
    lines += [""] + decks.control_ic("") + decks.latch_ic("")[:BITS]
    lines.append(decks.match_latch_ic(["xword", "xdummy"] + [f"xload{row}" for row in range(1, ROWS)]))
    saved = ["v(clk)", "v(sl7)", "v(slb7)", "v(evalb)", "v(mloff)", "v(match)", "v(ml)", "v(vbp)"]
    return lines + control(saved, end, "search.txt")


DECKS = {"source": source_deck, "charge": charge_deck, "pulldown": pulldown_deck, "launch": launch_deck, "delay": delay_deck,
         "search": search_deck}


def write_decks(folder):
    note = "* generated by python3 -m tcam.model decks; the model bench puts the corner's models and cells ahead of the body"
    for name, make in DECKS.items():
        lines = make()
        (Path(folder) / f"model_{name}.sp").write_text(lines[0] + "\n" + note + "\n" + "\n".join(lines[1:]) + "\n")


# fitting

def source_currents(waves, level_count, window):
    """Mean source current into each held line over the window after the eval edge, in amperes."""
    time = measure.column(waves, "time")
    falls = measure.crossings(time, measure.column(waves, "v(mloff)"), float(np.max(measure.column(waves, "v(mloff)"))) / 2, -1)
    if not falls.size:
        raise measure.BadRun("mloff never fell in the source bench")
    start = falls[0]
    if time[-1] < start + window:
        raise measure.BadRun(f"the source bench ends {(start + window - time[-1]) * 1e9:.2f} ns before its window")
    grid = np.linspace(start, start + window, 1001)
    currents = []
    for index in range(level_count):
        current = np.interp(grid, time, measure.column(waves, f"i(vml{index})"))
        currents.append(float(np.trapezoid(current, grid) / window))
    return np.array(currents)


def effective_current(levels, currents, threshold):
    """The current that charges a line from 0 to threshold in the same time as the level-dependent source does, for a
    constant capacitance: the harmonic mean of the current over the swing."""
    levels, currents = np.asarray(levels), np.asarray(currents)
    if threshold > levels[-1]:
        raise measure.BadRun(f"the threshold {threshold:.3f} V lies above the highest held level {levels[-1]:.3f} V")
    grid = np.linspace(0, threshold, 201)
    current = np.interp(grid, levels, currents)
    if np.any(current <= 0):
        raise measure.BadRun("a source carries no current below the threshold")
    inverse = 1 / current
    return float(threshold / np.trapezoid(inverse, grid))


def settle_level(levels, source, line, pulldown, stacks=1):
    """The line level at which the source current equals the pull-down of the given number of conducting stacks."""
    excess = np.interp(line, levels, source) - stacks * np.asarray(pulldown)
    found = measure.crossings(np.asarray(line), excess, 0.0, -1)
    if not found.size:
        raise measure.BadRun("the pull-down never overtakes the source over the swept levels")
    return float(found[0])


def charge_figures(waves, vdd):
    time = measure.column(waves, "time")
    volts, current = measure.column(waves, "v(line)"), -measure.column(waves, "i(vramp)")
    slow = time >= SLOW[0]
    threshold = measure.threshold(volts[slow], measure.column(waves, "v(xprobe.sense)")[slow], vdd / 2)
    fixed = measure.ramp_charge(time, volts, current, *MASKED, threshold)
    keyed = measure.ramp_charge(time, volts, current, *KEYED, threshold)
    span = 0.05
    fixed_slope, keyed_slope = ((measure.ramp_charge(time, volts, current, *ramp, threshold + span) - measure.ramp_charge(time, volts, current, *ramp, threshold - span)) / (2 * span)
                                for ramp in (MASKED, KEYED))
    return {"threshold": threshold, "q_fixed": fixed, "q_stack": (keyed - fixed) / BITS, "c_fixed": fixed_slope, "c_stack": (keyed_slope - fixed_slope) / BITS}


def charge_curve(waves, ramp):
    """Charge delivered into the line against its voltage along one ramp of the charge bench."""
    time = measure.column(waves, "time")
    volts, current = measure.column(waves, "v(line)"), -measure.column(waves, "i(vramp)")
    inside = (time >= ramp[0]) & (time <= ramp[1])
    time, volts, current = time[inside], volts[inside], current[inside]
    if volts.size < 2 or np.any(np.diff(volts) < -1e-4):
        raise measure.BadRun(f"the charge ramp from {ramp[0] * 1e9:.2f} ns does not rise steadily")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    return volts, charge


def mloff_swing(masked, keyed, levels, currents, threshold, t_delay):
    """Where a matching line at full care stands when mloff rises, t_delay after it passed the threshold, and the
    mean source current and line capacitance over that swing. The line climbs as dV = dQ / I(V), with the keyed
    ramp's charge and the source bench's current at each level."""
    top = min(keyed[0][-1], levels[-1])
    grid = np.linspace(threshold, top, 2001)
    charge = np.interp(grid, *keyed)
    current = np.interp(grid, levels, currents)
    if np.any(current <= 0):
        raise measure.BadRun("a source carries no current between the threshold and the highest held level")
    elapsed = np.concatenate([[0.0], np.cumsum(np.diff(charge) * (1 / current[1:] + 1 / current[:-1]) / 2)])
    if elapsed[-1] < t_delay:
        raise measure.BadRun(f"a matching line passes {top:.2f} V before mloff rises")
    level = float(np.interp(t_delay, elapsed, grid))
    swing = level - threshold
    if swing <= 0:
        raise measure.BadRun("mloff rises before a matching line passes the threshold")
    keyed_charge = float(np.interp(level, *keyed) - np.interp(threshold, *keyed))
    masked_charge = float(np.interp(level, *masked) - np.interp(threshold, *masked))
    return {"level": level, "i_high": keyed_charge / t_delay, "c_fixed": masked_charge / swing,
            "c_stack": (keyed_charge - masked_charge) / swing / BITS}


def timed_line_edge(waves, half):
    """The later of bit 7's two search-line edges from the timed key's arrival, one setup time before the second clk
    edge, where the timed search changes that bit. The lines follow the key in the low half of clk, so they move
    before the edge."""
    time = measure.column(waves, "time")
    arrival = stimulus.edge(1) - stimulus.KEY_SETUP
    edges = [measure.first_after(measure.crossings(time, measure.column(waves, name), half), arrival, arrival + 3e-9) for name in ("v(sl7)", "v(slb7)")]
    if None in edges:
        raise measure.BadRun("bit 7's search lines did not both switch after the timed key's arrival")
    return max(edges)


def launch_figures(waves, vdd):
    """Clock edge to the bit 7 search-line edge, and that edge to the race start (mloff falling), in the second search."""
    time = measure.column(waves, "time")
    half = vdd / 2
    clock = stimulus.edge(1)
    line_edge = timed_line_edge(waves, half)
    clock_edge = measure.first_after(measure.crossings(time, measure.column(waves, "v(clk)"), half, +1), clock - 0.5e-9)
    race = measure.first_after(measure.crossings(time, measure.column(waves, "v(mloff)"), half, -1), clock)
    if clock_edge is None or race is None:
        raise measure.BadRun("the launch bench has no clk rise or no race start in its second search")
    return {"t_launch": line_edge - clock_edge, "t_sl": race - line_edge}


def delay_figures(waves, vdd, threshold):
    time = measure.column(waves, "time")
    half = vdd / 2
    crossing = measure.first_after(measure.crossings(time, measure.column(waves, "v(dummy_line)"), threshold, +1), 0)
    closing = measure.first_after(measure.crossings(time, measure.column(waves, "v(mloff)"), half, +1), 0)
    output = measure.first_after(measure.crossings(time, measure.column(waves, "v(match)"), half, +1), 0)
    if None in (crossing, closing, output):
        raise measure.BadRun("the delay bench's line, mloff or match output never crossed")
    return {"t_delay": closing - crossing, "t_latch": max(0.0, output - closing)}


def search_figures(waves, vdd, threshold):
    """The core bench's measure: from the later of bit 7's search-line edges to the later of mloff and match rising,
    and the word's margin at each mloff rise against the charge bench's threshold."""
    time = measure.column(waves, "time")
    half = vdd / 2
    line_edge = timed_line_edge(waves, half)
    closing = measure.first_after(measure.crossings(time, measure.column(waves, "v(mloff)"), half, +1), line_edge)
    output = measure.first_after(measure.crossings(time, measure.column(waves, "v(match)"), half, +1), line_edge)
    if closing is None or output is None:
        raise measure.BadRun("the timed search has no mloff rise or no match rise")
    cycles = decks.core_cycles()
    if time[-1] < stimulus.edge(len(cycles)) - 0.05e-9:
        raise measure.BadRun(f"the search bench ends at {time[-1] * 1e9:.2f} ns, before its last search is sampled")
    rises = measure.crossings(time, measure.column(waves, "v(mloff)"), half, +1)
    line = measure.column(waves, "v(ml)")
    errors, margins = 0, []
    for index, cycle in enumerate(cycles):
        level = measure.value_at(time, measure.column(waves, "v(match)"), stimulus.edge(index + 1) - 0.05e-9)
        expected = (cycle.key ^ WORD) & cycle.care == 0
        errors += abs(level - half) < 0.3 * vdd or (level > half) != expected
        rise = measure.first_after(rises, stimulus.edge(index), stimulus.edge(index + 1))
        if rise is None:
            raise measure.BadRun(f"search {index} of the search bench has no mloff rise in its cycle")
        at_mloff = measure.value_at(time, line, rise)
        margins.append(at_mloff - threshold if expected else threshold - at_mloff)
    return {"delay": max(closing, output) - line_edge, "errors": errors, "margin": min(margins)}


# runs

def spiceinit(folder):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    text = kit.read_text() if kit.exists() else ""
    if "osdi" not in text:
        raise measure.BadRun(f"{kit} does not load the kit's device models")
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")


def simulate(name, folder, header, netlist):
    body = (ROOT / "benches" / f"model_{name}.sp").read_text().splitlines()
    deck = [body[0], f".include {header}", f".include {netlist}", f".include {ROOT / 'spice' / 'wires.spice'}"] + body[1:]
    path = folder / f"model_{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    log = folder / f"model_{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text().lower()
    if result.returncode != 0 or "aborted" in text or any(line.startswith("error") for line in text.splitlines()):
        raise measure.BadRun(f"ngspice stopped on {path.name} (exit {result.returncode}); see {log}")
    return measure.read_waves(folder / f"{name}.txt")


def fit(folder, header, netlist, vdd):
    charge_waves = simulate("charge", folder, header, netlist)
    charge = charge_figures(charge_waves, vdd)
    threshold = charge["threshold"]
    q_full = charge["q_fixed"] + BITS * charge["q_stack"]

    # the race window follows from the current it sets, so the mean is taken twice
    source_waves = simulate("source", folder, header, netlist)
    window = 1e-9
    for _ in range(2):
        currents = source_currents(source_waves, len(LEVELS), window)
        i_src = effective_current(LEVELS, currents, threshold)
        window = q_full / i_src

    pulldown = simulate("pulldown", folder, header, netlist)
    line, stack = measure.column(pulldown, "v(line)"), -measure.column(pulldown, "i(vline)")
    # the chord conductance that puts a one-bit line where the two currents meet, in terms of the effective source
    settled = settle_level(LEVELS, currents, line, stack)
    g_pd = i_src / settled

    launch = launch_figures(simulate("launch", folder, header, netlist), vdd)

    c_full = charge["c_fixed"] + BITS * charge["c_stack"]
    i_threshold = float(np.interp(threshold, LEVELS, currents))
    (folder / "fit.spice").write_text(f".param race_slope={i_threshold / c_full:.6e}\n")
    timing = delay_figures(simulate("delay", folder, header, netlist), vdd, threshold)
    high = mloff_swing(charge_curve(charge_waves, MASKED), charge_curve(charge_waves, KEYED), LEVELS, currents, threshold,
                       timing["t_delay"])

    return {"T_LAUNCH_NS": launch["t_launch"] * 1e9, "T_SL_NS": launch["t_sl"] * 1e9,
            "Q_FIXED_FC": charge["q_fixed"] * 1e15, "Q_STACK_FC": charge["q_stack"] * 1e15,
            "C_HIGH_FIXED_FF": high["c_fixed"] * 1e15, "C_HIGH_STACK_FF": high["c_stack"] * 1e15,
            "I_SRC_UA": i_src * 1e6, "I_HIGH_UA": high["i_high"] * 1e6, "G_PD_US": g_pd * 1e6, "V_TH": threshold,
            "T_DELAY_NS": timing["t_delay"] * 1e9, "T_LATCH_NS": timing["t_latch"] * 1e9, "VDD": vdd}


def model_parameters():
    """The parameters that tcam_model declares, each of which the fit must set."""
    try:
        text = (ROOT / "model" / "tcam_model.sv").read_text()
    except OSError as error:
        raise measure.BadRun(f"cannot read the model: {error}") from None
    names = re.findall(r"parameter\s+real\s+(\w+)", text)
    if not names:
        raise measure.BadRun("model/tcam_model.sv declares no parameter")
    return names


def run_model(folder, parameters):
    """Runs the model in Icarus through the transistor search's cycles and reads back its delay and margin."""
    declared = model_parameters()
    missing = [name for name in declared if name not in parameters]
    unknown = [name for name in parameters if name not in declared]
    if missing or unknown:
        raise measure.BadRun(f"the fit leaves out {', '.join(missing) or 'nothing'} and sets unknown {', '.join(unknown) or 'nothing'}")
    broken = [name for name, value in parameters.items() if not math.isfinite(value)]
    broken += [name for name in ("I_SRC_UA", "I_HIGH_UA", "G_PD_US") if not parameters[name] > 0]
    if broken:
        raise measure.BadRun(f"the fit gives no usable {', '.join(broken)}")
    (folder / "fit.svh").write_text(",\n".join(f".{name}({value:.6g})" for name, value in parameters.items()) + "\n")
    binary = folder / "model_tb.vvp"
    sources = [str(ROOT / "model" / "tcam_model.sv"), str(ROOT / "model" / "model_tb.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary), *sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise measure.BadRun(f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    (folder / "model_tb.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise measure.BadRun(f"vvp failed with exit {ran.returncode}")
    figures = {}
    for line in ran.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name.strip()] = float(value)
    for name in ("model_delay_ns", "model_margin_mv", "model_errors"):
        if name not in figures or not math.isfinite(figures[name]):
            raise measure.BadRun(f"the model bench printed no {name}")
    return figures


def bench():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    spiceinit(folder)
    parameters = fit(folder, header, netlist, vdd)
    transistors = search_figures(simulate("search", folder, header, netlist), vdd, parameters["V_TH"])
    model = run_model(folder, parameters)
    figures = {name.lower(): value for name, value in parameters.items() if name != "VDD"}
    figures.update({"transistor_errors": transistors["errors"], "transistor_margin_mv": transistors["margin"] * 1e3,
                    "margin_mv": model["model_margin_mv"], "errors": model["model_errors"]})

    # A delay is compared only between searches that both gave the table's match vector. Otherwise the delay
    # figures stay out, so that the delay row has no value and fails, while the margins are still printed.
    if transistors["errors"] or model["model_errors"]:
        print(f"wrong match outputs: {transistors['errors']} on transistors, {model['model_errors']:.0f} in the model; no delay is compared",
              file=sys.stderr)
        return figures
    figures.update({"transistor_delay_ns": transistors["delay"] * 1e9, "delay_ns": model["model_delay_ns"],
                    "delay_error_pct": abs(model["model_delay_ns"] - transistors["delay"] * 1e9) / (transistors["delay"] * 1e9) * 100})
    return figures


def main(argv):
    if len(argv) == 3 and argv[1] == "decks":
        write_decks(argv[2])
        return 0
    if len(argv) != 1:
        print("usage: python3 -m tcam.model [decks FOLDER]", file=sys.stderr)
        return 2
    return post.report(bench)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
