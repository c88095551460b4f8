import math
import subprocess

import numpy as np
import pytest

from tcam import measure, model, stimulus
from tcam.levels import BITS
from test_measure import VDD, ramp_signal, write_table


def pwl(time, points):
    moments, levels = zip(*points)
    return np.interp(time, moments, levels)


def falling(time, moments, levels):
    """A signal that starts at VDD and moves to levels[k] after moments[k], as ramp_signal does from 0."""
    return VDD - ramp_signal(time, moments, [VDD - level for level in levels])


# source bench

def source_run(first, later, step=0.25e-9, leak=5e-6):
    """Held lines that carry leak before the eval edge, first[k] for step after it and later[k] from then on."""
    time = np.arange(0, model.SOURCE_END, 0.5e-12)
    start = model.EVAL_FALL + 25e-12
    waves = {"time": time, "v(mloff)": falling(time, [model.EVAL_FALL], [0.0]), "v(vbp)": np.full_like(time, 0.55)}
    for index, (early, late) in enumerate(zip(first, later)):
        waves[f"i(vml{index})"] = np.where(time < start, leak, np.where(time < start + step, early, late))
    return waves


def stepped_currents():
    count = len(model.LEVELS)
    return [(40 - index) * 1e-6 for index in range(count)], [(20 - index / 2) * 1e-6 for index in range(count)]


@pytest.mark.parametrize("window, share, lowest, highest", [(0.25e-9, 1.0, 40e-6, 24e-6), (1.0e-9, 0.25, 25e-6, 15e-6)])
def test_source_currents_average_each_line_over_the_window_after_eval(window, share, lowest, highest):
    first, later = stepped_currents()
    currents = model.source_currents(source_run(first, later), len(model.LEVELS), window)
    assert len(currents) == len(model.LEVELS)
    assert currents == pytest.approx([share * early + (1 - share) * late for early, late in zip(first, later)], rel=5e-3)
    assert currents[0] == pytest.approx(lowest, rel=5e-3)
    assert currents[16] == pytest.approx(highest, rel=5e-3)


def test_source_currents_refuse_a_window_past_the_end_and_a_missing_eval_edge():
    first, later = stepped_currents()
    waves = source_run(first, later)
    with pytest.raises(measure.BadRun):
        model.source_currents(waves, len(model.LEVELS), model.SOURCE_END - 0.5e-9)
    waves["v(mloff)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(measure.BadRun):
        model.source_currents(waves, len(model.LEVELS), 1e-9)


# effective current and settled level

def test_effective_current_is_the_harmonic_mean_over_the_swing():
    levels = np.array(model.LEVELS)
    full, reach, threshold = 40e-6, 0.6, 0.5
    currents = full * (1 - levels / reach)

    # threshold / ((reach / full) ln(reach / (reach - threshold))) = 18.60 uA, where the arithmetic mean over the
    # swing would give 23.33 uA
    assert model.effective_current(model.LEVELS, currents, threshold) == pytest.approx(18.604e-6, rel=1e-3)
    assert model.effective_current(model.LEVELS, np.full(len(levels), 26e-6), threshold) == pytest.approx(26e-6, rel=1e-9)


def test_effective_current_refuses_a_threshold_above_the_sweep_and_a_dead_source():
    levels = np.array(model.LEVELS)
    currents = 40e-6 * (1 - levels / 1.2)
    with pytest.raises(measure.BadRun):
        model.effective_current(model.LEVELS, currents, 1.2)
    currents[5] = 0.0
    with pytest.raises(measure.BadRun):
        model.effective_current(model.LEVELS, currents, 0.5)


def test_effective_current_refuses_a_source_that_runs_out_below_the_threshold():
    levels = np.array(model.LEVELS)

    # positive at 0.54 V, zero at 0.57 V, so the line never reaches 0.58 V
    currents = 40e-6 * (1 - levels / 0.57)
    with pytest.raises(measure.BadRun):
        model.effective_current(model.LEVELS, currents, 0.58)


def pulldown_sweep(conductance):
    line = np.round(np.linspace(0, 0.9, 91), 2)
    return line, conductance * line


@pytest.mark.parametrize("stacks, meeting", [(1, 0.3), (2, 0.1714)])
def test_settle_level_meets_a_linear_pull_down(stacks, meeting):
    source = 40e-6 * (1 - np.array(model.LEVELS) / 1.2)
    line, stack = pulldown_sweep(100e-6)

    # 40 uA (1 - v / 1.2 V) against 100 uS per stack meets at 40 / (33.3 + 100 n) V
    assert model.settle_level(model.LEVELS, source, line, stack, stacks) == pytest.approx(meeting, abs=1e-4)


def test_settle_level_takes_the_first_meeting():
    source = 40e-6 * (1 - np.array(model.LEVELS) / 1.2)
    line = np.round(np.linspace(0, 0.9, 91), 2)

    # 128.6 uS up to 0.35 V overtakes at 40 / (33.3 + 128.6) V, falls behind and overtakes again near 0.8 V
    stack = pwl(line, [(0, 0), (0.35, 45e-6), (0.45, 10e-6), (0.9, 90e-6)])
    assert model.settle_level(model.LEVELS, source, line, stack) == pytest.approx(0.2471, abs=1e-4)


def test_settle_level_refuses_a_pull_down_that_never_overtakes():
    source = 40e-6 * (1 - np.array(model.LEVELS) / 1.2)
    line, stack = pulldown_sweep(5e-6)
    with pytest.raises(measure.BadRun):
        model.settle_level(model.LEVELS, source, line, stack)


# charge bench

def charge_run(fixed=25e-15, stack=0.8e-15, extra=0.2e-15, threshold=0.46, keyed_top=model.CHARGE_TO):
    """The charge bench's ramps into fixed plus BITS * stack, the keyed ramp also taking BITS * extra in its first
    0.1 ns and stopping at keyed_top. The sense output follows the line linearly through VDD / 2 at threshold in the
    slow ramp and falls at 0.3 V in the masked ramp, which the slow sweep must ignore."""
    time = np.arange(0, model.SLOW[1] + 0.5e-9, 0.5e-12)
    slope = model.CHARGE_TO / model.CHARGE_RAMP
    volts = pwl(time, [(0, 0), (model.MASKED[0], 0), (model.MASKED[1], model.CHARGE_TO), (model.MASKED[1] + 0.1e-9, 0),
                       (model.KEYED[0], 0), (model.KEYED[1], model.CHARGE_TO), (model.KEYED[1] + 0.1e-9, 0),
                       (model.SLOW[0], 0.2), (model.SLOW[1], model.SLOW_TO)])
    keyed = (time >= model.KEYED[0]) & (time < model.KEYED[1])
    volts = np.where(keyed, np.minimum(volts, keyed_top), volts)
    slow_slope = (model.SLOW_TO - 0.2) / (model.SLOW[1] - model.SLOW[0])

    current = np.zeros_like(time)
    current = np.where((time >= model.MASKED[0]) & (time < model.MASKED[1]), fixed * slope, current)
    current = np.where(keyed, (fixed + BITS * stack) * slope, current)
    current = np.where(keyed & (time < model.KEYED[0] + 0.1e-9), current + BITS * extra / 0.1e-9, current)
    current = np.where(time >= model.SLOW[0], (fixed + BITS * stack) * slow_slope, current)

    early = pwl(time, [(0, VDD), (2.0e-9, VDD), (2.05e-9, 0), (4.6e-9, 0), (4.65e-9, VDD)])
    transfer = VDD * np.clip((threshold + 0.2 - volts) / 0.4, 0, 1)
    sense = np.where(time < model.SLOW[0], early, transfer)
    return {"time": time, "v(line)": volts, "i(vramp)": -current, "v(xprobe.sense)": sense}


def test_charge_figures_of_a_known_line():
    figures = model.charge_figures(charge_run(), VDD)

    # 25 fF and 16 x 0.8 fF to 0.46 V, with 0.2 fC more on each stack
    assert figures["threshold"] == pytest.approx(0.46, abs=1e-3)
    assert figures["q_fixed"] * 1e15 == pytest.approx(11.5, rel=5e-3)
    assert figures["q_stack"] * 1e15 == pytest.approx(0.568, rel=1e-2)
    assert figures["c_fixed"] * 1e15 == pytest.approx(25, rel=1e-2)
    assert figures["c_stack"] * 1e15 == pytest.approx(0.8, rel=1e-2)


def test_charge_threshold_moves_with_the_sense_output():
    figures = model.charge_figures(charge_run(threshold=0.52), VDD)
    assert figures["threshold"] == pytest.approx(0.52, abs=1e-3)
    assert figures["q_fixed"] * 1e15 == pytest.approx(13.0, rel=5e-3)
    assert figures["q_stack"] * 1e15 == pytest.approx(0.616, rel=1e-2)


def test_charge_figures_refuse_a_short_run_a_silent_sense_and_a_stalled_ramp():
    waves = charge_run()
    cut = {name: values[waves["time"] < 12e-9] for name, values in waves.items()}
    with pytest.raises(measure.BadRun):
        model.charge_figures(cut, VDD)

    silent = dict(waves, **{"v(xprobe.sense)": np.full_like(waves["time"], VDD)})
    with pytest.raises(measure.BadRun):
        model.charge_figures(silent, VDD)

    # the keyed ramp stops at 0.45 V, short of the threshold
    with pytest.raises(measure.BadRun):
        model.charge_figures(charge_run(keyed_top=0.45), VDD)


# swing above threshold

def line_ramp(capacitance, top=1.1, start=1e-9, length=4e-9):
    """A charge-bench ramp into a fixed capacitance, as waves over the whole bench."""
    time = np.arange(0, start + length + 1e-9, 1e-12)
    slope = top / length
    volts = pwl(time, [(0, 0), (start, 0), (start + length, top), (start + length + 0.1e-9, 0)])
    current = np.where((time >= start) & (time < start + length), capacitance * slope, 0.0)
    return {"time": time, "v(line)": volts, "i(vramp)": -current}, (start, start + length)


def curves(masked_farad, keyed_farad):
    masked, ramp = line_ramp(masked_farad)
    keyed, _ = line_ramp(keyed_farad)
    return model.charge_curve(masked, ramp), model.charge_curve(keyed, ramp)


def test_charge_curve_follows_a_fixed_capacitance():
    volts, charge = curves(28e-15, 40e-15)[1]
    assert np.interp(0.5, volts, charge) == pytest.approx(20e-15, rel=2e-3)
    assert np.interp(1.0, volts, charge) == pytest.approx(40e-15, rel=2e-3)


def test_charge_curve_refuses_a_falling_ramp():
    waves, ramp = line_ramp(28e-15)
    waves["v(line)"] = waves["v(line)"][::-1]
    with pytest.raises(measure.BadRun):
        model.charge_curve(waves, ramp)


def test_swing_of_a_constant_source_into_fixed_capacitance():
    masked, keyed = curves(28e-15, 40e-15)
    levels = np.array(model.LEVELS)
    high = model.mloff_swing(masked, keyed, levels, np.full(levels.size, 20e-6), 0.5, 0.5e-9)

    # 20 uA into 40 fF for 0.5 ns is 0.25 V; 12 fF more on the keyed line is 0.75 fF a bit
    assert high["level"] == pytest.approx(0.75, abs=1e-3)
    assert high["i_high"] == pytest.approx(20e-6, rel=5e-3)
    assert high["c_fixed"] == pytest.approx(28e-15, rel=5e-3)
    assert high["c_stack"] == pytest.approx(0.75e-15, rel=2e-2)


def test_swing_of_a_source_that_weakens_as_the_line_climbs():
    masked, keyed = curves(28e-15, 40e-15)
    levels = np.array(model.LEVELS)
    currents = 40e-6 * (1 - levels / 1.2)

    # dV/dt = I(V) / C gives V = 1.2 - 0.7 exp(-t / 1.2 ns), 0.7386 V at 0.5 ns; the mean current is the charge over the time
    high = model.mloff_swing(masked, keyed, levels, currents, 0.5, 0.5e-9)
    assert high["level"] == pytest.approx(0.7386, abs=2e-3)
    assert high["i_high"] == pytest.approx(40e-15 * 0.2386 / 0.5e-9, rel=1e-2)


def test_swing_refuses_a_dead_source_and_a_line_past_the_held_levels():
    masked, keyed = curves(28e-15, 40e-15)
    levels = np.array(model.LEVELS)
    with pytest.raises(measure.BadRun):
        model.mloff_swing(masked, keyed, levels, np.where(levels > 0.7, 0.0, 20e-6), 0.5, 0.5e-9)
    with pytest.raises(measure.BadRun):
        model.mloff_swing(masked, keyed, levels, np.full(levels.size, 20e-6), 0.5, 2e-9)


# launch and search benches

def search_lines(time, later_edges):
    """Bit 7's lines through the core bench's searches: bit 7 low, then high at the moments later_edges gives for
    sl7 and slb7, then low again."""
    sl_edge, slb_edge = later_edges
    sl7 = ramp_signal(time, [sl_edge, 12.55e-9], [VDD, 0.0])
    slb7 = ramp_signal(time, [2.55e-9, slb_edge, 12.6e-9], [VDD, 0.0, VDD])
    return sl7, slb7


def clock(time):
    moments = [stimulus.edge(index) + half for index in range(3) for half in (0, stimulus.PERIOD / 2)]
    return ramp_signal(time, moments, [VDD, 0.0] * 3, width=stimulus.EDGE)


def launch_run(later_edges=(7.55e-9, 7.70e-9), race=7.9e-9, end=stimulus.edge(2)):
    time = np.arange(0, end, 1e-12)
    sl7, slb7 = search_lines(time, later_edges)
    return {"time": time, "v(clk)": clock(time), "v(sl7)": sl7, "v(slb7)": slb7,
            "v(mloff)": falling(time, [2.8e-9, 4.0e-9, race, 9.0e-9], [0.0, VDD, 0.0, VDD])}


@pytest.mark.parametrize("later_edges", [(7.55e-9, 7.70e-9), (7.70e-9, 7.55e-9)])
def test_launch_times_from_the_later_line_of_bit_7(later_edges):
    figures = model.launch_figures(launch_run(later_edges), VDD)

    # clk crosses at 7.030 ns, the later line at 7.725 ns and evalb at 7.925 ns
    assert figures["t_launch"] == pytest.approx(0.695e-9, abs=1e-12)
    assert figures["t_sl"] == pytest.approx(0.2e-9, abs=1e-12)


def test_launch_keeps_an_eval_edge_ahead_of_the_search_lines():
    figures = model.launch_figures(launch_run(race=7.6e-9), VDD)
    assert figures["t_launch"] == pytest.approx(0.695e-9, abs=1e-12)
    assert figures["t_sl"] == pytest.approx(-0.1e-9, abs=1e-12)


def test_launch_refuses_a_line_that_stays_and_a_run_cut_short():
    waves = launch_run()
    waves["v(sl7)"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.BadRun):
        model.launch_figures(waves, VDD)
    with pytest.raises(measure.BadRun):
        model.launch_figures(launch_run(end=7.65e-9), VDD)


def search_run(later_edges=(7.55e-9, 7.70e-9), closing=9.0e-9, output=9.1e-9, outputs=(0.0, VDD, 0.0), end=stimulus.edge(3),
               lines=(0.15, 0.9, 0.2)):
    """The core bench's three searches, with outputs[k] the match output's level at the end of search k and lines[k]
    the word's match line while mloff rises in search k."""
    time = np.arange(0, end + 0.5e-12, 1e-12)
    sl7, slb7 = search_lines(time, later_edges)
    first, timed, last = outputs
    return {"time": time, "v(clk)": clock(time), "v(sl7)": sl7, "v(slb7)": slb7,
            "v(evalb)": falling(time, [2.8e-9, 4.6e-9, 7.9e-9, 9.6e-9, 12.9e-9, 14.6e-9], [0.0, VDD] * 3),
            "v(mloff)": ramp_signal(time, [4.0e-9, 4.5e-9, closing, closing + 0.5e-9, 14.0e-9, 14.5e-9], [VDD, 0.0] * 3),
            "v(match)": ramp_signal(time, [4.1e-9, 7.9e-9, output, 12.9e-9, 14.1e-9], [first, 0.0, timed, 0.0, last]),
            "v(ml)": ramp_signal(time, [3.5e-9, 5.5e-9, 8.5e-9, 10.5e-9, 13.5e-9, 15.5e-9], [lines[0], 0.0, lines[1], 0.0, lines[2], 0.0]),
            "v(vbp)": np.full_like(time, 0.55)}


@pytest.mark.parametrize("later_edges", [(7.55e-9, 7.70e-9), (7.70e-9, 7.55e-9)])
@pytest.mark.parametrize("closing, output", [(9.0e-9, 9.1e-9), (9.1e-9, 9.0e-9)])
def test_search_delay_runs_from_the_later_line_to_the_later_of_mloff_and_match(later_edges, closing, output):
    figures = model.search_figures(search_run(later_edges, closing, output), VDD, 0.5)

    # 7.725 ns to 9.125 ns
    assert figures["delay"] == pytest.approx(1.4e-9, abs=1e-12)
    assert figures["errors"] == 0


@pytest.mark.parametrize("outputs, errors", [((VDD, VDD, 0.0), 1), ((0.0, 0.55 * VDD, 0.0), 1), ((0.0, VDD, VDD), 1),
                                             ((VDD, VDD, VDD), 2)])
def test_search_counts_each_wrong_or_undecided_output(outputs, errors):
    assert model.search_figures(search_run(outputs=outputs), VDD, 0.5)["errors"] == errors


@pytest.mark.parametrize("lines, margin", [((0.15, 0.9, 0.2), 0.3), ((0.2, 0.9, 0.15), 0.3), ((0.1, 0.62, 0.1), 0.12),
                                           ((0.1, 0.9, 0.45), 0.05)])
def test_search_margin_is_the_least_side_at_each_mloff_rise(lines, margin):
    assert model.search_figures(search_run(lines=lines), VDD, 0.5)["margin"] == pytest.approx(margin, abs=1e-9)


def test_search_refuses_a_run_cut_before_the_timed_output():
    with pytest.raises(measure.BadRun):
        model.search_figures(search_run(end=9.05e-9), VDD, 0.5)
    waves = search_run()
    waves["v(mloff)"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.BadRun):
        model.search_figures(waves, VDD, 0.5)


def test_search_refuses_a_run_cut_before_the_last_sample():
    with pytest.raises(measure.BadRun):
        model.search_figures(search_run(end=15e-9), VDD, 0.5)


# delay bench

def delay_run(output, closing=2.4e-9, slope=0.5e9, end=model.DELAY_END):
    """The dummy's line ramped at slope from RAMP_START, mloff rising at closing, and the match output low from the
    eval edge until output."""
    time = np.arange(0, end, 1e-12)
    top = model.RAMP_START + model.CHARGE_TO / slope
    return {"time": time, "v(evalb)": falling(time, [model.EVAL_FALL], [0.0]),
            "v(dummy_line)": pwl(time, [(0, 0), (model.RAMP_START, 0), (top, model.CHARGE_TO), (end, model.CHARGE_TO)]),
            "v(mloff)": ramp_signal(time, [closing, closing + 1.0e-9], [VDD, 0.0]),
            "v(match)": falling(time, [model.EVAL_FALL, output], [0.0, VDD])}


@pytest.mark.parametrize("output, latch", [(2.3e-9, 0.0), (2.6e-9, 0.2e-9)])
def test_delay_from_the_threshold_crossing_to_mloff_and_on_to_a_later_output(output, latch):
    figures = model.delay_figures(delay_run(output), VDD, 0.47)

    # 0.47 V at 0.5 V/ns from 1.05 ns is 1.99 ns; mloff crosses at 2.425 ns
    assert figures["t_delay"] == pytest.approx(0.435e-9, abs=1e-12)
    assert figures["t_latch"] == pytest.approx(latch, abs=1e-12)


def test_delay_refuses_an_output_that_never_rises_and_a_run_cut_short():
    waves = delay_run(2.6e-9)
    waves["v(match)"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.BadRun):
        model.delay_figures(waves, VDD, 0.47)
    with pytest.raises(measure.BadRun):
        model.delay_figures(delay_run(2.6e-9, end=2.2e-9), VDD, 0.47)


# missing columns

FIGURES = {
    "source": (lambda: source_run(*stepped_currents()), lambda waves: model.source_currents(waves, len(model.LEVELS), 1e-9)),
    "charge": (charge_run, lambda waves: model.charge_figures(waves, VDD)),
    "launch": (launch_run, lambda waves: model.launch_figures(waves, VDD)),
    "delay": (lambda: delay_run(2.6e-9), lambda waves: model.delay_figures(waves, VDD, 0.47)),
    "search": (search_run, lambda waves: model.search_figures(waves, VDD, 0.5)),
}


@pytest.mark.parametrize("bench, name", [("source", "v(mloff)"), ("source", "i(vml16)"), ("charge", "v(line)"),
                                         ("charge", "i(vramp)"), ("charge", "v(xprobe.sense)"), ("launch", "v(clk)"),
                                         ("launch", "v(slb7)"), ("launch", "v(mloff)"), ("delay", "v(dummy_line)"),
                                         ("delay", "v(mloff)"), ("delay", "v(match)"), ("search", "v(sl7)"),
                                         ("search", "v(mloff)"), ("search", "v(match)"), ("search", "v(ml)")])
def test_each_figure_refuses_a_missing_column(bench, name):
    build, figures = FIGURES[bench]
    waves = build()
    figures(waves)
    del waves[name]
    with pytest.raises(measure.BadRun):
        figures(waves)


# files

def test_source_file_read_back_gives_the_same_currents(tmp_path):
    first, later = stepped_currents()
    waves = source_run(first, later)
    path = tmp_path / "source.txt"
    write_table(path, {name.upper(): values for name, values in waves.items()})
    currents = model.source_currents(measure.read_waves(path), len(model.LEVELS), 1e-9)
    assert currents[0] == pytest.approx(25e-6, rel=5e-3)
    assert currents[16] == pytest.approx(15e-6, rel=5e-3)


def test_read_waves_refuses_a_missing_or_cut_bench_file(tmp_path):
    with pytest.raises(measure.BadRun):
        measure.read_waves(tmp_path / "charge.txt")

    # ngspice stopped while writing the last row
    path = tmp_path / "charge.txt"
    write_table(path, charge_run())
    text = path.read_text()
    path.write_text(text[: text.rindex(" ")] + "\n")
    with pytest.raises(measure.BadRun):
        measure.read_waves(path)

    path.write_text(text.replace("v(line) ", "", 1))
    with pytest.raises(measure.BadRun):
        measure.read_waves(path)


# the model in Icarus

FIT = {"T_LAUNCH_NS": 0.6, "T_SL_NS": 0.15, "Q_FIXED_FC": 12.4, "Q_STACK_FC": 0.45, "C_HIGH_FIXED_FF": 28.0,
       "C_HIGH_STACK_FF": 0.75, "I_SRC_UA": 25.0, "I_HIGH_UA": 24.0, "G_PD_US": 180.0, "V_TH": 0.5, "T_DELAY_NS": 0.47, "T_LATCH_NS": 0.02,
       "VDD": 1.2}


def test_model_delay_and_margin_of_a_known_fit(tmp_path):
    figures = model.run_model(tmp_path, FIT)

    # 0.15 + (12.4 + 16 x 0.45) / 25 + 0.47 + 0.02 = 0.15 + 0.784 + 0.49 ns
    assert figures["model_delay_ns"] == pytest.approx(1.424, abs=1e-3)

    # the matching line climbs 24 uA / 40 fF x 0.47 ns = 282 mV past threshold; the one-bit line sits
    # 0.5 - 25 / 180 = 361 mV below it
    assert figures["model_margin_mv"] == pytest.approx(282.0, abs=0.1)
    assert figures["model_errors"] == 0


@pytest.mark.parametrize("change", [{"T_SETUP_NS": 0.1}, {"I_SRC_UA": 0.01}, {"T_SL_NS": math.nan}],
                         ids=["unknown parameter", "race past the bench's end", "not a number"])
def test_model_refuses_a_broken_fit(tmp_path, change):
    with pytest.raises(measure.BadRun):
        model.run_model(tmp_path, dict(FIT, **change))


@pytest.mark.parametrize("name", list(FIT))
def test_model_refuses_a_fit_that_leaves_a_parameter_out(tmp_path, name):
    with pytest.raises(measure.BadRun):
        model.run_model(tmp_path, {key: value for key, value in FIT.items() if key != name})


def test_model_gives_unknown_outputs_for_an_unknown_key_care_or_search(tmp_path):
    binary = tmp_path / "unknown.vvp"
    sources = [model.ROOT / "model" / "tcam_model.sv", model.ROOT / "tests" / "cases" / "model_unknown_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True)
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    seen = dict(line.split(" = ") for line in ran.stdout.splitlines() if " = " in line)

    # rows 0 and 1 hold 0x00F0 and 0x00F1 at full care
    assert seen == {"known": "10", "unknown_key": "xx", "unknown_care": "xx", "masked_unknown_key": "11", "unknown_search": "xx"}


def test_model_refuses_missing_sources(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "ROOT", tmp_path / "elsewhere")
    with pytest.raises(measure.BadRun):
        model.run_model(tmp_path, FIT)


def test_model_refuses_a_fit_without_source_current(tmp_path):
    with pytest.raises(measure.BadRun):
        model.run_model(tmp_path, dict(FIT, I_SRC_UA=0.0))
