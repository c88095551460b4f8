import math

import numpy as np

from tcam import stimulus, table


class BadRun(Exception):
    pass


def read_waves(path):
    try:
        with open(path) as stream:
            names = stream.readline().split()
            data = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise BadRun(f"cannot read {path}: {error}") from None
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise BadRun(f"{path} has {data.shape[1] if data.size else 0} columns under {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise BadRun(f"{path} holds a value that is not a number")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise BadRun(f"no column {name}") from None


def crossings(time, value, level, sense=0):
    """Times at which value crosses level, by linear interpolation; sense +1 rising only, -1 falling only."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if sense > 0:
        index = index[above[index + 1]]
    elif sense < 0:
        index = index[~above[index + 1]]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def first_after(times, start, stop=math.inf):
    inside = times[(times >= start) & (times < stop)]
    return inside[0] if inside.size else None


def last_within(times, start, stop):
    inside = times[(times >= start) & (times < stop)]
    return inside[-1] if inside.size else None


def settling(time, value, vdd):
    """Times at which a rail-to-rail line crosses 10 % or 90 % of vdd, in order; the last one in a window is where it
    settled."""
    return np.sort(np.concatenate([crossings(time, value, 0.1 * vdd), crossings(time, value, 0.9 * vdd)]))


def threshold(force, sense, level):
    """The match-line voltage at which the sense inverter's output first falls through level."""
    found = crossings(force, sense, level, -1)
    if not found.size:
        raise BadRun("a sense output never crossed its half-supply level in the threshold sweep")
    return float(found[0])


def value_at(time, value, when):
    return float(np.interp(when, time, value))


def largest_excursion(time, value, start, stop):
    """The largest distance of value from its level at start, over start to stop."""
    inside = (time >= start) & (time <= stop)
    return float(np.max(np.abs(value[inside] - value_at(time, value, start))))


def probe_window(waves, cycles):
    """The slow ramp that the deck applies to the match lines after its last cycle."""
    time = column(waves, "time")
    start = stimulus.edge(len(cycles)) + 1.0e-9
    inside = time >= start
    if time[-1] < start + stimulus.RAMP:
        raise BadRun(f"the run ends at {time[-1] * 1e9:.2f} ns, before the threshold ramp")
    return inside


def array_figures(waves, cycles, entries, vdd):
    time = column(waves, "time")
    half = vdd / 2
    window = probe_window(waves, cycles)
    force = column(waves, "v(force)")[window]
    thresholds = [threshold(force, column(waves, f"v(xmacro.xblocks.xarray.xrow{row}.sense)")[window], half) for row in range(table.ROWS)]
    mloff = crossings(time, column(waves, "v(xmacro.xblocks.mloff)"), half, +1)
    lines = [crossings(time, column(waves, f"v(xmacro.xblocks.{name}{bit})"), half) for name in ("sl", "slb") for bit in range(table.BITS)]
    outputs = [column(waves, f"v(match{row})") for row in range(table.ROWS)]
    rising = [crossings(time, output, half, +1) for output in outputs]
    changes = [crossings(time, output, half) for output in outputs]
    match_lines = [column(waves, f"v(xmacro.xblocks.xarray.ml{row})") for row in range(table.ROWS)]
    bias = column(waves, "v(xmacro.xblocks.vbp)")
    clock = crossings(time, column(waves, "v(clk)"), half, +1)
    eval_rise = crossings(time, column(waves, "v(xmacro.xblocks.evalb)"), half, -1)
    settled = [settling(time, column(waves, f"v(xmacro.xblocks.{name}{bit})"), vdd) for name in ("sl", "slb") for bit in range(table.BITS)]

    errors, checked_positions, results = 0, set(), []
    full_delays, masked_delays, steps, matched_steps = [], [], [], []
    match_margins, mismatch_margins = [], []
    clk_to_eval, clk_to_match, sl_to_eval = [], [], []
    for index, cycle in enumerate(cycles):
        if cycle.op != "search":
            continue
        start, stop = stimulus.edge(index), stimulus.edge(index + 1)
        sample = stop - 0.05e-9
        expected = table.match_vector(entries, cycle.key, cycle.care)
        seen = []
        for row, output in enumerate(outputs):
            level = value_at(time, output, sample)
            state = level > half
            if abs(level - half) < 0.3 * vdd or state != expected[row]:
                errors += 1
            seen.append(state)
        for row, entry in enumerate(entries):
            wrong = table.mismatching_bits(entry, cycle.key, cycle.care)
            if len(wrong) == 1:
                checked_positions.add(wrong[0])
        closing = first_after(mloff, start, stop)
        edges = [last_within(times, start - stimulus.KEY_SETUP, start + 2e-9) for times in lines]
        edges = [moment for moment in edges if moment is not None]
        delay = None
        if closing is not None and edges:
            outputs_done = [last_within(times, start, stop) for times in rising]
            last = max([closing] + [moment for moment in outputs_done if moment is not None])
            delay = last - max(edges)
            if cycle.care == table.FULL:
                full_delays.append(delay)
            elif cycle.care == 0:
                masked_delays.append(delay)
        timing = search_timing(start, stop, closing, clock, eval_rise, settled, changes)
        clk_to_eval.append(timing["clk_to_eval"])
        clk_to_match.append(timing["clk_to_match"])
        if timing["sl_to_eval"] is not None:
            sl_to_eval.append(timing["sl_to_eval"])
        if closing is None:
            errors += 1
        else:
            steps.append(largest_excursion(time, bias, start, closing))
            if all(expected):
                matched_steps.append(steps[-1])
            for row, entry in enumerate(entries):
                line = value_at(time, match_lines[row], closing)
                if expected[row]:
                    match_margins.append(line - thresholds[row])
                elif len(table.mismatching_bits(entry, cycle.key, cycle.care)) == 1:
                    mismatch_margins.append(thresholds[row] - line)
        results.append((index, cycle, expected, seen, delay))
    if not results:
        raise BadRun("the bench holds no search")
    figures = {
        "match_errors": errors,
        "onebit_positions": len(checked_positions),
        "dontcare_bits": table.dontcare_bits(entries),
        "delay_ns": max(full_delays) * 1e9 if full_delays else math.nan,
        "delay_masked_ns": max(masked_delays) * 1e9 if masked_delays else math.nan,
        "margin_mv": min(match_margins + mismatch_margins) * 1e3 if match_margins or mismatch_margins else math.nan,
        "margin_match_mv": min(match_margins) * 1e3 if match_margins else math.nan,
        "margin_mismatch_mv": min(mismatch_margins) * 1e3 if mismatch_margins else math.nan,
        "threshold_min_mv": min(thresholds) * 1e3,
        "threshold_max_mv": max(thresholds) * 1e3,
        "vbp_step_mv": max(steps) * 1e3 if steps else math.nan,
        "vbp_step_match_mv": max(matched_steps) * 1e3 if matched_steps else math.nan,
        "sl_to_eval_ns": float(np.min(sl_to_eval)) * 1e9 if sl_to_eval else math.nan,
        "clk_to_eval_ns": float(np.max(clk_to_eval)) * 1e9,
        "clk_to_match_ns": float(np.max(clk_to_match)) * 1e9,
    }
    return figures, results


def search_timing(start, stop, closing, clock, eval_rise, settled, changes):
    """Times of the search cycle from start to stop. The lines follow the key from its arrival one setup time before
    the edge, and the next search's key may move them once mloff has risen, so they are timed between those two. The
    search-line figure is None when no line moved in that span. A search without its clk rise, eval rise or mloff
    rise gives nan, so that the worst over the searches is nan."""
    rise = first_after(clock, start - stimulus.PERIOD / 4, start + stimulus.PERIOD / 4)
    began = first_after(eval_rise, start, stop)
    lines = [moment for moment in (last_within(times, start - stimulus.KEY_SETUP, closing if closing is not None else stop) for times in settled)
             if moment is not None]
    outputs = [moment for moment in (last_within(times, start, stop) for times in changes) if moment is not None]
    timing = {"clk_to_eval": math.nan, "clk_to_match": math.nan, "sl_to_eval": math.nan if lines else None}
    if rise is not None and began is not None:
        timing["clk_to_eval"] = began - rise
    if rise is not None and closing is not None:
        timing["clk_to_match"] = max([closing] + outputs) - rise
    if lines and began is not None:
        timing["sl_to_eval"] = began - max(lines)
    return timing


def ramp_charge(time, volts, current, start, stop, level):
    """Charge that a ramp source delivered from start until its voltage reached level."""
    inside = (time >= start) & (time <= stop)
    reached = crossings(time[inside], volts[inside], level, +1)
    if reached.size == 0:
        raise BadRun(f"the charge ramp from {start * 1e9:.2f} ns never reached {level:.3f} V")
    upto = inside & (time <= reached[0])
    return float(np.trapezoid(current[upto], time[upto]))


def word_figures(waves, cycles, word, vdd, charge_ramps=None):
    time = column(waves, "time")
    half = vdd / 2
    window = probe_window(waves, cycles)
    vth = threshold(column(waves, "v(force)")[window], column(waves, "v(xword.sense)")[window], half)
    mloff = column(waves, "v(mloff)")
    mloff_rise, done_fall = crossings(time, mloff, half, +1), crossings(time, column(waves, "v(done)"), half, -1)
    eval_rise = crossings(time, column(waves, "v(evalb)"), half, -1)
    line, bias = column(waves, "v(ml)"), column(waves, "v(vbp)")
    word_current, bias_current = (-column(waves, f"i({name})") for name in ("vword", "vbias"))

    searches = [(index, cycle) for index, cycle in enumerate(cycles) if cycle.op == "search"]
    early = eval_rise[eval_rise < stimulus.edge(0)]
    if early.size:
        raise BadRun(f"eval rose at {early[0] * 1e9:.2f} ns, before the first clock edge")
    pulses = eval_rise[eval_rise < stimulus.edge(len(cycles))]
    if len(pulses) != len(searches):
        raise BadRun(f"{len(pulses)} eval pulses for {len(searches)} searches")

    # a search held off past its own cycle slips into the next one, so each search takes the next eval pulse in turn
    margins, spans, slacks, late, steps, sources, matched_steps = [], [], [], 0, [], [], []
    for (index, cycle), began in zip(searches, pulses):
        closing = first_after(mloff_rise, began)
        if closing is None:
            raise BadRun(f"the eval pulse at {began * 1e9:.2f} ns has no mloff rise after it")
        matching = (cycle.key ^ word) & cycle.care == 0
        level = value_at(time, line, closing)
        margins.append(level - vth if matching else vth - level)
        ended = first_after(done_fall, closing)
        if ended is None:
            raise BadRun(f"mloff rose at {closing * 1e9:.2f} ns and done never fell after it")
        slacks.append(stimulus.edge(index + 1) - ended)
        if ended >= stimulus.edge(index + 1):
            late += 1
        spans.append(ended - began)
        step = largest_excursion(time, bias, began - 0.05e-9, closing)
        steps.append(step)
        if cycle.care == 0:
            matched_steps.append(step)
        # the stop switch cuts the source during mloff's own rise, so the race current is taken before it
        if not matching:
            sources.append(value_at(time, word_current, closing - 0.25e-9))
    quiet = np.zeros_like(time, dtype=bool)
    for index, cycle in enumerate(cycles):
        if cycle.op == "idle":
            quiet |= (time >= stimulus.edge(index) + 1e-9) & (time < stimulus.edge(index + 1))
    if not quiet.any():
        raise BadRun("the word bench has no idle cycle to take the bias current from")
    idle = float(np.mean(bias_current[quiet]))
    figures = {
        "margin_mv": min(margins) * 1e3,
        "margin_match_mv": margins[0] * 1e3,
        "threshold_mv": vth * 1e3,
        "eval_to_mloff_ns": max(spans) * 1e9,
        "late_searches": late,
        "cycle_slack_ns": min(slacks) * 1e9,
        "vbp_step_mv": max(steps) * 1e3,
        "vbp_step_match_mv": max(matched_steps) * 1e3 if matched_steps else math.nan,
        "bias_ua": idle * 1e6,
        "source_ua": float(np.mean(sources)) * 1e6 if sources else math.nan,
        "source_to_stack": float(np.mean(sources)) / idle if sources and idle > 0 else math.nan,
    }
    if charge_ramps:
        masked, keyed = charge_ramps
        volts, current = column(waves, "v(qml)"), -column(waves, "i(vramp)")
        fixed = ramp_charge(time, volts, current, *masked, vth)
        race = ramp_charge(time, volts, current, *keyed, vth)
        figures.update({"race_charge_fc": race * 1e15, "fixed_charge_fc": fixed * 1e15, "stack_charge_fc": (race - fixed) * 1e15})
    return figures


def line_capacitance(waves, line, source, vdd, before=0.3e-9, after=1.5e-9):
    """Mean capacitance of a line driven from a bench source, from the charge of each of its rising edges over the
    step it made."""
    time, volts, current = column(waves, "time"), column(waves, f"v({line})"), -column(waves, f"i({source})")
    values = []
    for rise in crossings(time, volts, vdd / 2, +1):
        start, stop = rise - before, rise + after
        if start < time[0] or stop > time[-1]:
            continue
        step = value_at(time, volts, stop) - value_at(time, volts, start)
        if step < 0.9 * vdd:
            raise BadRun(f"{line} rose by only {step:.3f} V around {rise * 1e9:.2f} ns")
        inside = (time >= start) & (time <= stop)
        values.append(float(np.trapezoid(current[inside], time[inside])) / step)
    if not values:
        raise BadRun(f"{line} has no complete rising edge")
    return float(np.mean(values))


def readback_figures(waves, cycles, vdd):
    """Each read is sampled just before the next clk rise, against the last write to its row."""
    time = column(waves, "time")
    half = vdd / 2
    stored, errors, bits = {}, 0, 0
    for index, cycle in enumerate(cycles):
        if cycle.op == "write":
            stored[cycle.addr] = (cycle.wdata & cycle.wcare, ~cycle.wdata & cycle.wcare)
        if cycle.op != "read":
            continue
        if cycle.addr not in stored:
            raise BadRun(f"cycle {index} reads row {cycle.addr}, which the bench never wrote")
        ones, zeros = stored[cycle.addr]
        sample = stimulus.edge(index + 1) - 0.05e-9
        for bit in range(table.BITS):
            data = value_at(time, column(waves, f"v(rdata{bit})"), sample)
            care = value_at(time, column(waves, f"v(rcare{bit})"), sample)
            one, zero = ones >> bit & 1, zeros >> bit & 1
            for level, wanted in ((data, one), (care, one ^ zero)):
                if abs(level - half) < 0.3 * vdd or (level > half) != bool(wanted):
                    errors += 1
            bits += 2
    if not bits:
        raise BadRun("the bench holds no read")
    return {"errors": errors, "bits": bits}


def drawn_charge(time, current, start, stop):
    """Charge drawn from a supply source over start to stop; charge flowing back in is not credited."""
    inside = (time >= start) & (time <= stop)
    if time[0] > start or time[-1] < stop - 1e-12:
        raise BadRun(f"the run does not cover {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return float(np.trapezoid(np.clip(-current[inside], 0, None), time[inside]))


def energy_figures(waves, cycles, groups, budgets, vdd, bits):
    """Energy a search of each block group over the searches and one cycle after them, and per bit. The sources'
    supply is split at each search's race: from mloff falling to the dummy's hit output rising is the race, and the
    rest of the cycle the window."""
    time = column(waves, "time")
    half = vdd / 2
    searches = [index for index, cycle in enumerate(cycles) if cycle.op == "search"]
    if not searches:
        raise BadRun("the bench holds no search")
    start, stop = stimulus.edge(searches[0]), stimulus.edge(searches[-1] + 2)
    races = np.zeros_like(time, dtype=bool)
    starts, crossings_seen = crossings(time, column(waves, "v(xmacro.mloff)"), half, -1), crossings(time, column(waves, "v(xmacro.dhit)"), half, +1)
    for index in searches:
        began = first_after(starts, stimulus.edge(index), stimulus.edge(index + 1))
        crossed = first_after(crossings_seen, began, stimulus.edge(index + 1)) if began is not None else None
        if began is None or crossed is None:
            raise BadRun(f"search {index} has no race start or no dummy crossing in its cycle")
        races |= (time >= began) & (time < crossed)
    inside = (time >= start) & (time <= stop)
    storage = float(np.mean(column(waves, "v(vddc_supply)")[inside]))
    figures = {}
    for group, supplies in groups.items():
        energy = 0.0
        for supply in supplies:
            current = column(waves, "i(vddc)" if supply == "vddc_supply" else f"i(v{supply})")
            if group == "race":
                current = np.where(races, current, 0.0)
            elif group == "window":
                current = np.where(races, 0.0, current)
            energy += drawn_charge(time, current, start, stop) * (storage if supply == "vddc_supply" else vdd)
        figures[f"e_{group}_pj"] = energy / len(searches) * 1e12
        figures[f"budget_{group}_pj"] = budgets[group]
    total = sum(figures[f"e_{group}_pj"] for group in groups)
    figures["e_search_pj"] = total
    figures["fj_per_bit"] = total * 1000 / bits
    return figures


def supplies_up(waves, levels):
    """The moment at which the later supply first reaches 90 % of its level; levels maps each supply's column to it."""
    time = column(waves, "time")
    moments = []
    for name, level in levels.items():
        reached = crossings(time, column(waves, name), 0.9 * level, +1)
        if not reached.size:
            raise BadRun(f"{name} never reached 90 % of {level:.3f} V")
        moments.append(float(reached[0]))
    return max(moments)


def correct_searches(waves, searches, expected, vdd):
    """For each search from its clk rise, whether every match output holds its expected level, away from mid-supply,
    just before the next search could start."""
    time = column(waves, "time")
    outputs = [column(waves, f"v(match{row})") for row in range(len(expected))]
    found = []
    for moment in searches:
        sample = moment + stimulus.PERIOD - 0.05e-9
        if sample > time[-1]:
            raise BadRun(f"the run ends at {time[-1] * 1e6:.3f} us, before the search at {moment * 1e6:.3f} us ends")
        levels = [value_at(time, output, sample) for output in outputs]
        found.append(all(abs(level - vdd / 2) >= 0.3 * vdd and (level > vdd / 2) == wanted for level, wanted in zip(levels, expected)))
    return found


def settled_after(time, value, start, quiet, band):
    """The last moment after start, within quiet, at which value lies more than band from its final level, its mean
    over the last stretch of quiet; start itself when it never does."""
    tail = quiet & (time > time[-1] - TAIL)
    if np.count_nonzero(tail) < 2:
        raise BadRun("the run has no quiet stretch at its end to take the final level from")
    final = float(np.mean(value[tail]))
    if np.ptp(value[tail]) > band / 2:
        raise BadRun(f"the level still moves by {np.ptp(value[tail]) * 1e3:.1f} mV over the end of the run")
    outside = time[quiet & (time >= start) & (np.abs(value - final) > band)]
    return (float(outside[-1]) if outside.size else start), final


TAIL = 0.5e-6


def wake_up(waves, searches, expected, supplies, vdd, band=10e-3, recovery=100e-9):
    """Time from the later supply's 90 % point to the clk rise of the first search from which every search returns the
    expected vector, and vbp's settling time from the same point, leaving out each search's cycle and the recovery
    after it."""
    time = column(waves, "time")
    up = supplies_up(waves, supplies)
    right = correct_searches(waves, searches, expected, vdd)
    if not right[-1]:
        raise BadRun(f"the last search, {(searches[-1] - up) * 1e6:.3f} us after the supplies, returns a wrong vector")
    first = len(right) - 1
    while first > 0 and right[first - 1]:
        first -= 1
    quiet = np.ones_like(time, dtype=bool)
    for moment in searches:
        quiet &= (time < moment) | (time > moment + stimulus.PERIOD + recovery)
    settled, final = settled_after(time, column(waves, "v(xmacro.xblocks.vbp)"), up, quiet, band)
    return {"wake": searches[first] - up, "vbp_settle": settled - up, "vbp_final": final, "right": sum(right)}


def powerup_figures(runs, searches, expected, supplies, vdd):
    """runs maps each supply order to its waves; the worse order gives each figure."""
    if not runs:
        raise BadRun("the power-up bench holds no run")
    figures = {}
    for order, waves in runs.items():
        found = wake_up(waves, searches, expected, supplies, vdd)
        figures[f"wake_{order}_us"] = found["wake"] * 1e6
        figures[f"vbp_settle_{order}_us"] = found["vbp_settle"] * 1e6
        figures[f"vbp_final_{order}_mv"] = found["vbp_final"] * 1e3
        figures[f"right_searches_{order}"] = found["right"]
    figures["wake_us"] = max(figures[f"wake_{order}_us"] for order in runs)
    figures["vbp_settle_us"] = max(figures[f"vbp_settle_{order}_us"] for order in runs)
    return figures
