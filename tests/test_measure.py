import math

import numpy as np
import pytest

from tcam import measure, stimulus, table
from tcam.stimulus import Cycle

VDD = 1.2


def ramp_signal(time, moments, levels, width=50e-12):
    """A piecewise-linear signal that moves to levels[k] during width after moments[k]."""
    value = np.zeros_like(time)
    current = 0.0
    for moment, level in zip(moments, levels):
        after = time >= moment
        share = np.clip((time - moment) / width, 0, 1)
        value = np.where(after, current + (level - current) * share, value)
        current = level
    return value


def test_crossings_find_both_edges_and_their_sense():
    time = np.linspace(0, 4e-9, 4001)
    signal = ramp_signal(time, [1e-9, 3e-9], [1.2, 0.0], width=100e-12)
    rising = measure.crossings(time, signal, 0.6, +1)
    falling = measure.crossings(time, signal, 0.6, -1)
    assert rising == pytest.approx([1.05e-9], abs=2e-12)
    assert falling == pytest.approx([3.05e-9], abs=2e-12)
    assert len(measure.crossings(time, signal, 0.6)) == 2


def test_threshold_of_a_known_transfer_curve():
    force = np.linspace(0.15, 0.85, 141)
    sense = VDD - VDD / (1 + np.exp(-(force - 0.47) / 0.01))
    assert measure.threshold(force, sense, VDD / 2) == pytest.approx(0.47, abs=2e-3)
    with pytest.raises(measure.BadRun):
        measure.threshold(force, VDD - sense, VDD / 2)


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, data)


def test_read_waves_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(measure.BadRun):
        measure.read_waves(tmp_path / "absent.txt")
    broken = tmp_path / "broken.txt"
    broken.write_text("time v(a)\n0 1\n1e-9 oops\n")
    with pytest.raises(measure.BadRun):
        measure.read_waves(broken)
    short = tmp_path / "short.txt"
    short.write_text("time v(a) v(b)\n0 1\n1e-9 0\n")
    with pytest.raises(measure.BadRun):
        measure.read_waves(short)


def array_run(cycles, rows, outputs_of, line_at_close, thresholds, dips=None, sl_delays=None, eval_delays=None, output_delays=None):
    """Synthetic array waves: clk rising at every cycle edge and falling half a period later; in each search one
    search-line edge 0.2 ns after the edge, eval rising 0.6 ns after it and falling 1.6 ns after it, the match
    outputs moving 1.0 ns after it, mloff falling 0.6 ns and rising 1.2 ns after it, and vbp dipping by the given
    volts between 0.5 and 0.9 ns after it. Every edge takes 50 ps, so a line crosses 10 % and 90 % of its swing 5 ps
    and 45 ps after it starts, and half supply 25 ps after."""
    ramp_start = stimulus.edge(len(cycles)) + 1.0e-9
    end = ramp_start + 12.5e-9
    time = np.arange(0, end, 5e-12)
    searches = [index for index, cycle in enumerate(cycles) if cycle.op == "search"]
    sl_delays = sl_delays or [0.2e-9] * len(searches)
    eval_delays = eval_delays or [0.6e-9] * len(searches)
    output_delays = output_delays or [1.0e-9] * len(searches)
    clock_moments = [moment for index in range(len(cycles)) for moment in (stimulus.edge(index), stimulus.edge(index) + stimulus.PERIOD / 2)]
    waves = {"time": time, "v(clk)": ramp_signal(time, clock_moments, [VDD, 0.0] * len(cycles))}
    sl_moments = [stimulus.edge(index) + delay for index, delay in zip(searches, sl_delays)]
    toggles = [VDD if k % 2 == 0 else 0.0 for k in range(len(sl_moments))]
    waves["v(xmacro.xblocks.sl0)"] = ramp_signal(time, sl_moments, toggles)
    for name in ["sl", "slb"]:
        for bit in range(table.BITS):
            waves.setdefault(f"v(xmacro.xblocks.{name}{bit})", np.zeros_like(time))
    eval_moments, eval_levels, mloff_moments, mloff_levels = [], [], [], []
    for index, delay in zip(searches, eval_delays):
        eval_moments += [stimulus.edge(index) + delay, stimulus.edge(index) + 1.6e-9]
        eval_levels += [VDD, 0.0]
        # mloff idles high, falls as the race starts and rises as the dummy crosses
        mloff_moments += [stimulus.edge(index) + 0.6e-9, stimulus.edge(index) + 1.2e-9]
        mloff_levels += [VDD, 0.0]
    waves["v(xmacro.xblocks.evalb)"] = VDD - ramp_signal(time, eval_moments, eval_levels)
    waves["v(xmacro.xblocks.mloff)"] = VDD - ramp_signal(time, mloff_moments, mloff_levels)
    waves["v(xmacro.xblocks.xarray.dml)"] = np.zeros_like(time)
    bias = np.full_like(time, 0.4)
    for number, index in enumerate(searches):
        dip = dips[number] if dips else 0.0
        bias = np.where((time > stimulus.edge(index) + 0.5e-9) & (time < stimulus.edge(index) + 0.9e-9), 0.4 - dip, bias)
    waves["v(xmacro.xblocks.vbp)"] = bias
    for row in range(table.ROWS):
        moments = [stimulus.edge(index) + output_delays[number] for number, index in enumerate(searches)]
        levels = [VDD if outputs_of(number, row) else 0.0 for number in range(len(searches))]
        waves[f"v(match{row})"] = ramp_signal(time, moments, levels)
        line = np.zeros_like(time)
        for number, index in enumerate(searches):
            closing = stimulus.edge(index) + 1.2e-9 + 25e-12
            line = np.where((time > closing - 0.3e-9) & (time < closing + 0.3e-9), line_at_close(number, row), line)
        waves[f"v(xmacro.xblocks.xarray.ml{row})"] = line
    force = np.where(time < ramp_start, 0.3, 0.3 + 0.033e9 * (time - ramp_start))
    waves["v(force)"] = force
    for row in range(table.ROWS):
        waves[f"v(xmacro.xblocks.xarray.xrow{row}.sense)"] = VDD - VDD / (1 + np.exp(-(force - thresholds[row]) / 0.005))
    return waves


def small_case():
    rows = table.entries()
    cycles = [Cycle("write", addr=0)] + [Cycle("search", key=search.key, care=search.care) for search in table.searches()[:3]]
    expected = [table.match_vector(rows, cycle.key, cycle.care) for cycle in cycles if cycle.op == "search"]
    return rows, cycles, expected


def test_array_figures_count_errors_and_pick_the_worst_margin():
    rows, cycles, expected = small_case()
    thresholds = [0.45] * table.ROWS

    def lines(number, row):
        return 0.2 if not expected[number][row] else 0.7

    waves = array_run(cycles, rows, lambda number, row: expected[number][row], lines, thresholds)
    figures, _ = measure.array_figures(waves, cycles, rows, VDD)
    assert figures["match_errors"] == 0
    assert figures["margin_mv"] == pytest.approx(250, abs=3)
    assert figures["delay_ns"] == pytest.approx(1.0, abs=0.03)

    wrong = lambda number, row: (not expected[number][row]) if (number, row) == (1, 4) else expected[number][row]
    waves = array_run(cycles, rows, wrong, lines, thresholds)
    assert measure.array_figures(waves, cycles, rows, VDD)[0]["match_errors"] == 1


@pytest.mark.parametrize("low_row", [2, 11])
def test_array_margin_takes_the_lowest_row_in_either_order(low_row):
    rows, cycles, expected = small_case()
    thresholds = [0.45] * table.ROWS
    thresholds[low_row] = 0.35

    def lines(number, row):
        return 0.2 if not expected[number][row] else 0.9

    waves = array_run(cycles, rows, lambda number, row: expected[number][row], lines, thresholds)
    figures, _ = measure.array_figures(waves, cycles, rows, VDD)
    assert figures["margin_mv"] == pytest.approx(150, abs=3)
    assert figures["threshold_min_mv"] == pytest.approx(350, abs=3)


def test_array_figures_refuse_a_run_cut_short():
    rows, cycles, expected = small_case()
    waves = array_run(cycles, rows, lambda number, row: expected[number][row], lambda number, row: 0.5, [0.45] * 16)
    cut = {name: values[: len(values) // 2] for name, values in waves.items()}
    with pytest.raises(measure.BadRun):
        measure.array_figures(cut, cycles, rows, VDD)


def test_readback_counts_each_wrong_bit():
    cycles = [Cycle("write", addr=1, wdata=0x00FF, wcare=0xFFFF), Cycle("read", addr=1)]
    time = np.arange(0, stimulus.edge(3), 10e-12)
    waves = {"time": time}
    for bit in range(16):
        waves[f"v(rdata{bit})"] = np.full_like(time, VDD if bit < 8 else 0.0)
        waves[f"v(rcare{bit})"] = np.full_like(time, VDD)
    assert measure.readback_figures(waves, cycles, VDD) == {"errors": 0, "bits": 32}
    waves["v(rdata3)"] = np.zeros_like(time)
    waves["v(rcare12)"] = np.full_like(time, VDD / 2)
    assert measure.readback_figures(waves, cycles, VDD)["errors"] == 2
    with pytest.raises(measure.BadRun):
        measure.readback_figures(waves, [Cycle("read", addr=4)], VDD)


def readback_waves(cycles, outputs):
    """outputs[k] gives (data, care) of read k; each holds from its own clk rise until the next."""
    time = np.arange(0, stimulus.edge(len(cycles) + 1), 10e-12)
    waves = {"time": time}
    reads = [index for index, cycle in enumerate(cycles) if cycle.op == "read"]
    for bit in range(16):
        for name, pick in (("rdata", 0), ("rcare", 1)):
            level = np.zeros_like(time)
            for index, value in zip(reads, outputs):
                level = np.where(time >= stimulus.edge(index), VDD * (value[pick] >> bit & 1), level)
            waves[f"v({name}{bit})"] = level
    return waves


def test_readback_checks_stored_x_on_both_outputs():
    cycles = [Cycle("write", addr=2, wdata=0x0FF0, wcare=0x3C3C), Cycle("read", addr=2)]
    right = (0x0FF0 & 0x3C3C, 0x3C3C)
    assert measure.readback_figures(readback_waves(cycles, [right]), cycles, VDD) == {"errors": 0, "bits": 32}
    care_stuck = readback_waves(cycles, [(right[0], 0xFFFF)])
    assert measure.readback_figures(care_stuck, cycles, VDD)["errors"] == 8
    data_of_x = readback_waves(cycles, [(0x0FF0, right[1])])
    assert measure.readback_figures(data_of_x, cycles, VDD)["errors"] == 4


def test_readback_stimulus_reads_every_code_in_every_column():
    from tcam import decks
    cycles = decks.readback_cycles()
    written = {cycle.addr: (cycle.wdata, cycle.wcare) for cycle in cycles if cycle.op == "write"}
    reads = [cycle.addr for cycle in cycles if cycle.op == "read"]
    assert set(reads) <= set(written) and 2 * table.BITS * len(reads) >= 64
    x_data = set()
    for column in range(table.BITS):
        codes = set()
        for row in reads:
            data, care = (word >> column & 1 for word in written[row])
            codes.add(data if care else "x")
            if not care:
                x_data.add(data)
        assert codes == {0, 1, "x"}
    assert x_data == {0, 1}


def word_run(match_level, mismatch_level, late_index=None, skipped_index=None, early=False):
    from tcam import decks
    cycles = decks.word_cycles()
    ramp_start = stimulus.edge(len(cycles)) + 1.0e-9
    time = np.arange(0, ramp_start + 12.5e-9, 5e-12)
    evalb_moments, evalb_levels, mloff_moments, mloff_levels, done_moments, done_levels = [], [], [], [], [], []
    if early:
        evalb_moments += [1.0e-9, 1.5e-9]
        evalb_levels += [0.0, VDD]
    line = np.zeros_like(time)
    for index, cycle in enumerate(cycles):
        if cycle.op != "search" or index == skipped_index:
            continue
        start = stimulus.edge(index)
        fall = 2.0e-9 if index != late_index else 5.5e-9
        evalb_moments += [start + 0.5e-9, start + 1.6e-9]
        evalb_levels += [0.0, VDD]
        mloff_moments += [start + 0.6e-9, start + 1.5e-9]
        mloff_levels += [VDD, 0.0]
        done_moments += [start + 1.5e-9, start + fall]
        done_levels += [VDD, 0.0]
        level = match_level if (cycle.key ^ decks.WORD) & cycle.care == 0 else mismatch_level
        line = np.where((time > start + 1.2e-9) & (time < start + 1.8e-9), level, line)
    force = np.where(time < ramp_start, 0.3, 0.3 + 0.033e9 * (time - ramp_start))
    evalb = VDD - ramp_signal(time, evalb_moments, [VDD - level for level in evalb_levels])
    return cycles, {
        "time": time, "v(evalb)": evalb, "v(mloff)": VDD - ramp_signal(time, mloff_moments, mloff_levels),
        "v(done)": ramp_signal(time, done_moments, done_levels),
        "v(ml)": line, "v(vbp)": np.full_like(time, 0.4), "i(vword)": np.full_like(time, -30e-6),
        "i(vbias)": np.full_like(time, -50e-6), "v(force)": force,
        "v(xword.sense)": VDD - VDD / (1 + np.exp(-(force - 0.5) / 0.005)),
    }


@pytest.mark.parametrize("match_level, mismatch_level, worst", [(0.75, 0.2, 250), (0.9, 0.35, 150)])
def test_word_margin_takes_the_worse_side(match_level, mismatch_level, worst):
    from tcam import decks
    cycles, waves = word_run(match_level, mismatch_level)
    figures = measure.word_figures(waves, cycles, decks.WORD, VDD)
    assert figures["margin_mv"] == pytest.approx(worst, abs=3)
    assert figures["threshold_mv"] == pytest.approx(500, abs=3)
    assert figures["late_searches"] == 0
    assert figures["cycle_slack_ns"] == pytest.approx(2.975, abs=0.01)
    assert figures["source_to_stack"] == pytest.approx(0.6, rel=0.01)


def test_word_counts_a_search_whose_mloff_ends_in_the_next_cycle():
    from tcam import decks
    cycles, waves = word_run(0.8, 0.2, late_index=3)
    figures = measure.word_figures(waves, cycles, decks.WORD, VDD)
    assert figures["late_searches"] == 1
    assert figures["cycle_slack_ns"] == pytest.approx(-0.525, abs=0.01)


@pytest.mark.parametrize("case", [{"skipped_index": 5}, {"early": True}])
def test_word_refuses_a_lost_or_early_eval_pulse(case):
    from tcam import decks
    cycles, waves = word_run(0.8, 0.2, **case)
    with pytest.raises(measure.BadRun):
        measure.word_figures(waves, cycles, decks.WORD, VDD)


def test_word_charge_is_the_ramp_current_up_to_threshold():
    from tcam import decks
    cycles, waves = word_run(0.8, 0.2)
    time = waves["time"]
    # 20 fF ramped at 0.2 V/ns from 1 ns, then 45 fF from 6 ns: 10 fC and 22.5 fC at the 0.5 V threshold
    volts = np.where(time < 1e-9, 0.0, np.where(time < 5e-9, 0.2e9 * (time - 1e-9), np.where(time < 6e-9, 0.0, 0.2e9 * (time - 6e-9))))
    current = np.where((time > 1e-9) & (time < 5e-9), 20e-15 * 0.2e9, np.where(time > 6e-9, 45e-15 * 0.2e9, 0.0))
    waves["v(qml)"], waves["i(vramp)"] = np.minimum(volts, 0.8), -current
    figures = measure.word_figures(waves, cycles, decks.WORD, VDD, ((1e-9, 5e-9), (6e-9, 10e-9)))
    assert figures["fixed_charge_fc"] == pytest.approx(10, rel=0.01)
    assert figures["race_charge_fc"] == pytest.approx(22.5, rel=0.01)
    assert figures["stack_charge_fc"] == pytest.approx(12.5, rel=0.02)


@pytest.mark.parametrize("dips", [(0.012, 0.004, 0.002), (0.002, 0.004, 0.012)])
def test_array_vbp_step_is_the_largest_dip(dips):
    rows, cycles, expected = small_case()
    waves = array_run(cycles, rows, lambda number, row: expected[number][row], lambda number, row: 0.2 if not expected[number][row] else 0.7,
                      [0.45] * table.ROWS, dips)
    assert measure.array_figures(waves, cycles, rows, VDD)[0]["vbp_step_mv"] == pytest.approx(12, abs=0.1)


# energy bench

def energy_run(race_ua=100.0, window_ua=20.0, returned_ua=50.0, crossing=1.0e-9, lost=None):
    """Each search: mloff falls 1 ns after its clk edge, the dummy's sense output falls crossing later; the sources draw
    race_ua until the crossing and window_ua for 0.5 ns after it; the bias draws 10 uA throughout and takes
    returned_ua back for 0.2 ns of each cycle."""
    from tcam import decks, levels
    cycles = decks.energy_cycles()
    time = np.arange(0, stimulus.edge(len(cycles)) + 1e-12, 1e-12)
    waves = {"time": time, "v(clk)": np.zeros_like(time), "v(vddc_supply)": np.full_like(time, 0.8)}
    mloff_times, mloff_levels, sense_times, sense_levels = [], [], [], []
    source = np.zeros_like(time)
    bias = np.full_like(time, -10e-6)
    for index, cycle in enumerate(cycles):
        start = stimulus.edge(index)
        bias = np.where((time >= start + 3e-9) & (time < start + 3.2e-9), returned_ua * 1e-6, bias)
        if cycle.op != "search":
            continue
        began = start + 1.0e-9
        mloff_times += [began, began + crossing + 0.2e-9]
        mloff_levels += [VDD, 0.0]
        if index != lost:
            sense_times += [began + crossing, began + 2.5e-9]
            sense_levels += [VDD, 0.0]
        source = np.where((time >= began) & (time < began + crossing), -race_ua * 1e-6, source)
        source = np.where((time >= began + crossing) & (time < began + crossing + 0.5e-9), -window_ua * 1e-6, source)
    waves["v(xmacro.mloff)"] = VDD - ramp_signal(time, mloff_times, mloff_levels, width=1e-12)
    waves["v(xmacro.dhit)"] = ramp_signal(time, sense_times, sense_levels, width=1e-12)
    for name in levels.SUPPLIES:
        waves[f"i(v{name})"] = np.zeros_like(time)
    waves["i(vvdd_source)"] = source
    waves["i(vvdd_bias)"] = bias
    waves["i(vddc)"] = np.zeros_like(time)
    return cycles, waves


def energy_of(cycles, waves):
    from tcam import decks
    return measure.energy_figures(waves, cycles, decks.ENERGY_GROUPS, decks.BUDGET_PJ, VDD, 256)


def test_energy_splits_the_sources_at_the_dummy_crossing():
    figures = energy_of(*energy_run())

    # 100 uA for 1 ns and 20 uA for 0.5 ns at 1.2 V; the bias draws 10 uA over the ten searches and the cycle after them,
    # 11 x 4.8 ns once the 0.2 ns of each cycle in which it takes charge back are left out
    assert figures["e_race_pj"] == pytest.approx(0.12, rel=2e-3)
    assert figures["e_window_pj"] == pytest.approx(0.012, rel=2e-2)
    assert figures["e_bias_pj"] == pytest.approx(10e-6 * 11 * 4.8e-9 / 10 * VDD * 1e12, rel=5e-3)
    assert figures["e_search_pj"] == pytest.approx(0.12 + 0.012 + 0.06336, rel=5e-3)
    assert figures["fj_per_bit"] == pytest.approx(figures["e_search_pj"] * 1000 / 256)


def test_energy_moves_charge_between_race_and_window_with_the_crossing():
    early, late = energy_of(*energy_run(crossing=0.5e-9)), energy_of(*energy_run(crossing=1.5e-9))
    assert early["e_race_pj"] == pytest.approx(0.06, rel=5e-3)
    assert late["e_race_pj"] == pytest.approx(0.18, rel=5e-3)
    assert early["e_window_pj"] == pytest.approx(0.012, rel=2e-2)
    assert late["e_window_pj"] == pytest.approx(0.012, rel=2e-2)


def test_energy_credits_no_returned_charge():
    assert energy_of(*energy_run(returned_ua=500.0))["e_bias_pj"] == pytest.approx(energy_of(*energy_run())["e_bias_pj"], rel=1e-6)


def test_energy_refuses_a_search_without_a_crossing_and_a_missing_supply():
    cycles, waves = energy_run(lost=4)
    with pytest.raises(measure.BadRun):
        energy_of(cycles, waves)
    cycles, waves = energy_run()
    del waves["i(vvdd_nets)"]
    with pytest.raises(measure.BadRun):
        energy_of(cycles, waves)
    cycles, waves = energy_run()
    cut = {name: values[waves["time"] < 40e-9] for name, values in waves.items()}
    with pytest.raises(measure.BadRun):
        energy_of(cycles, cut)


def line_edges(capacitance, rises, end=12e-9):
    """A line charged through 500 ohm from a source stepping to VDD at each moment in rises and back to 0 between."""
    time = np.arange(0, end, 1e-12)
    target = np.zeros_like(time)
    for number, rise in enumerate(rises):
        fall = rises[number + 1] - 1.5e-9 if number + 1 < len(rises) else end
        target[(time >= rise) & (time < fall)] = VDD
    volts = np.zeros_like(time)
    tau = 500 * capacitance
    for index in range(1, len(time)):
        volts[index] = volts[index - 1] + (target[index - 1] - volts[index - 1]) * (time[index] - time[index - 1]) / tau
    current = (target - volts) / 500
    return {"time": time, "v(sl7)": volts, "i(vsl7)": -current}


def test_line_capacitance_of_a_known_line():
    waves = line_edges(30e-15, [2e-9, 7e-9])
    assert measure.line_capacitance(waves, "sl7", "vsl7", VDD) == pytest.approx(30e-15, rel=0.02)


def test_line_capacitance_refuses_a_line_without_an_edge():
    waves = line_edges(30e-15, [])
    with pytest.raises(measure.BadRun):
        measure.line_capacitance(waves, "sl7", "vsl7", VDD)
    waves = line_edges(30e-15, [2e-9])
    del waves["i(vsl7)"]
    with pytest.raises(measure.BadRun):
        measure.line_capacitance(waves, "sl7", "vsl7", VDD)


# search timing of the array bench

def timed_case(**delays):
    """Row 3's output moves in every search, so that each search has an output edge to time."""
    rows, cycles, _ = small_case()
    waves = array_run(cycles, rows, lambda number, row: row == 3 and number % 2 == 0, lambda number, row: 0.2, [0.45] * table.ROWS, **delays)
    return measure.array_figures(waves, cycles, rows, VDD)[0]


def test_array_search_timing_of_known_edges():
    # clk crosses half supply 25 ps after each edge; the search line settles at its 10 % or 90 % point 245 ps after
    # it, eval rises through half supply 625 ps after it, row 3's output moves 1025 ps after it and mloff rises
    # 1225 ps after it
    figures = timed_case()
    assert figures["sl_to_eval_ns"] == pytest.approx(0.380, abs=0.003)
    assert figures["clk_to_eval_ns"] == pytest.approx(0.600, abs=0.003)
    assert figures["clk_to_match_ns"] == pytest.approx(1.200, abs=0.003)


def test_array_clk_to_match_takes_an_output_later_than_mloff():
    figures = timed_case(output_delays=[1.0e-9, 1.5e-9, 1.0e-9])
    assert figures["clk_to_match_ns"] == pytest.approx(1.500, abs=0.003)


@pytest.mark.parametrize("late", [0, 2])
def test_array_search_timing_takes_the_worst_search_in_either_order(late):
    eval_delays, sl_delays, output_delays = [0.6e-9] * 3, [0.2e-9] * 3, [1.0e-9] * 3
    eval_delays[late] = 0.9e-9
    sl_delays[2 - late] = 0.5e-9
    output_delays[late] = 1.4e-9
    figures = timed_case(eval_delays=eval_delays, sl_delays=sl_delays, output_delays=output_delays)
    assert figures["clk_to_eval_ns"] == pytest.approx(0.900, abs=0.003)
    assert figures["sl_to_eval_ns"] == pytest.approx(0.080, abs=0.003)
    assert figures["clk_to_match_ns"] == pytest.approx(1.400, abs=0.003)


def test_array_search_line_settling_after_eval_is_negative():
    figures = timed_case(sl_delays=[0.2e-9, 0.7e-9, 0.2e-9])
    assert figures["sl_to_eval_ns"] == pytest.approx(-0.120, abs=0.003)


def test_array_search_timing_refuses_a_missing_or_silent_eval():
    rows, cycles, expected = small_case()
    waves = array_run(cycles, rows, lambda number, row: expected[number][row], lambda number, row: 0.5, [0.45] * table.ROWS)
    del waves["v(xmacro.xblocks.evalb)"]
    with pytest.raises(measure.BadRun):
        measure.array_figures(waves, cycles, rows, VDD)
    waves = array_run(cycles, rows, lambda number, row: expected[number][row], lambda number, row: 0.5, [0.45] * table.ROWS)
    waves["v(xmacro.xblocks.evalb)"] = np.full_like(waves["time"], VDD)
    figures = measure.array_figures(waves, cycles, rows, VDD)[0]
    assert math.isnan(figures["clk_to_eval_ns"]) and math.isnan(figures["sl_to_eval_ns"])


# power-up bench

UP = 2.0e-6
SEARCHES = [UP + delay for delay in (0.2e-6, 0.5e-6, 1.0e-6, 2.0e-6)]
SUPPLIES = {"v(vdd_supply)": VDD, "v(vddc_supply)": 0.8}


def powerup_run(wrong=0, settle_from=UP, tau=0.2e-6, kick=0.1, later="vddc", end=SEARCHES[-1] + 1.0e-6, dip=0.008):
    """Supplies ramped over 1 us, the later one reaching 90 % at UP; vbp decaying from kick above its final 0.4 V with
    time constant tau from settle_from, and dipping by dip during each search; the first `wrong` searches return
    row 5 low."""
    time = np.arange(0, end, 1e-9)
    first, second = UP - 1.9e-6, UP - 0.9e-6
    ramps = {"vdd": first if later == "vddc" else second, "vddc": second if later == "vddc" else first}
    waves = {"time": time}
    for name, level in (("vdd", VDD), ("vddc", 0.8)):
        waves[f"v({name}_supply)"] = level * np.clip((time - ramps[name]) / 1e-6, 0, 1)
    bias = 0.4 + kick * np.exp(-np.clip(time - settle_from, 0, None) / tau)
    for moment in SEARCHES:
        bias = np.where((time > moment + 0.5e-9) & (time < moment + 2e-9), bias - dip, bias)
    waves["v(xmacro.xblocks.vbp)"] = bias
    for row in range(table.ROWS):
        level = np.zeros_like(time)
        for number, moment in enumerate(SEARCHES):
            high = not (number < wrong and row == 5)
            level = np.where(time >= moment + 1.5e-9, VDD if high else 0.0, level)
        waves[f"v(match{row})"] = level
    return waves


def powerup_of(runs):
    return measure.powerup_figures(runs, SEARCHES, [True] * table.ROWS, SUPPLIES, VDD)


def test_powerup_wake_is_the_first_search_of_a_right_run():
    assert powerup_of({"one": powerup_run()})["wake_us"] == pytest.approx(0.2, abs=1e-3)
    assert powerup_of({"one": powerup_run(wrong=2)})["wake_us"] == pytest.approx(1.0, abs=1e-3)


def test_powerup_wake_waits_for_every_later_search():
    waves = powerup_run()
    waves["v(match9)"] = np.where((waves["time"] > SEARCHES[1]) & (waves["time"] < SEARCHES[2]), 0.0, waves["v(match9)"])
    assert powerup_of({"one": waves})["wake_us"] == pytest.approx(1.0, abs=1e-3)


def test_powerup_vbp_settles_by_its_time_constant():
    # 100 mV decaying with 0.2 us to within 10 mV takes 0.2 us times ln(10), from 0.3 us after the supplies
    figures = powerup_of({"one": powerup_run(settle_from=UP + 0.3e-6)})
    assert figures["vbp_settle_us"] == pytest.approx(0.3 + 0.2 * math.log(10), abs=2e-3)
    assert figures["vbp_final_one_mv"] == pytest.approx(400, abs=0.1)


def test_powerup_vbp_already_settled_counts_from_the_supplies():
    assert powerup_of({"one": powerup_run(settle_from=0.0)})["vbp_settle_us"] == pytest.approx(0.0)


@pytest.mark.parametrize("worse", ["vdd_first", "vddc_first"])
def test_powerup_takes_the_worse_supply_order(worse):
    runs = {order: powerup_run(wrong=3 if order == worse else 0, tau=0.3e-6 if order == worse else 0.1e-6, later="vddc" if order == "vdd_first" else "vdd")
            for order in ("vdd_first", "vddc_first")}
    figures = powerup_of(runs)
    assert figures["wake_us"] == pytest.approx(2.0, abs=1e-3)
    assert figures["vbp_settle_us"] == pytest.approx(0.3 * math.log(10), abs=2e-3)


def test_powerup_times_from_the_later_supply():
    # the same waves with either supply later give the same figures
    early, late = powerup_of({"one": powerup_run(later="vdd")}), powerup_of({"one": powerup_run(later="vddc")})
    assert early["wake_us"] == pytest.approx(late["wake_us"]) == pytest.approx(0.2, abs=1e-3)


@pytest.mark.parametrize("case", ["last_wrong", "vbp_moving", "no_vbp", "supply_short", "cut"])
def test_powerup_refuses_a_run_it_cannot_judge(case):
    waves = powerup_run()
    if case == "last_wrong":
        waves = powerup_run(wrong=4)
    elif case == "vbp_moving":
        waves = powerup_run(tau=3e-6)
    elif case == "no_vbp":
        del waves["v(xmacro.xblocks.vbp)"]
    elif case == "supply_short":
        waves["v(vddc_supply)"] = np.minimum(waves["v(vddc_supply)"], 0.7)
    elif case == "cut":
        waves = {name: values[waves["time"] < SEARCHES[-1]] for name, values in waves.items()}
    with pytest.raises(measure.BadRun):
        powerup_of({"one": waves})
    with pytest.raises(measure.BadRun):
        powerup_of({})
