import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent

# run as a script, so the project's own package is put on the path by hand
sys.path.insert(0, str(ROOT))

from tcam import decks, measure, stimulus, table  # noqa: E402

CORNERS = ["typ", "fast_hot", "fs_hot", "slow_cold", "sf_cold"]
SIZE = (6.4, 4.0)
DPI = 100
SHOWN_FROM, SHOWN_TO = -0.3e-9, 2.0e-9
MATCH_COLOR, MISMATCH_COLOR, LIMIT_COLOR = "tab:blue", "tab:red", "0.35"

# energy bench block groups, as the bench names them
GROUPS = [("race", "race"), ("window", "window"), ("dummy_outputs", "dummy,\noutputs"), ("search_lines", "search\nlines"),
          ("key_latches", "key\nlatches"), ("control_nets", "control\nnets"), ("control_state", "control\nstate"), ("bias", "bias")]


def limits():
    with open(ROOT / "signoff" / "tcam.limits.toml", "rb") as stream:
        rows = tomllib.load(stream)["spec"]
    return {row["name"]: row.get("max", row.get("min")) for row in rows}


def figure():
    return plt.subplots(figsize=SIZE, dpi=DPI, layout="constrained")


def save(plot, path):
    plot.savefig(path, dpi=DPI, facecolor="white")
    plt.close(plot)
    print(f"{path}: {path.stat().st_size / 1024:.1f} kB")


def word_waves(folder):
    found = sorted(Path(folder).glob("spec/word/*/word.txt"))
    if len(found) != 1:
        raise measure.BadRun(f"{folder} holds {len(found)} word bench waveforms, not one")
    return measure.read_waves(found[0])


def match_line(folder, path):
    waves = word_waves(folder)
    cycles = decks.word_cycles()
    time, line = measure.column(waves, "time"), measure.column(waves, "v(ml)")
    vdd = float(measure.column(waves, "v(clk)").max())
    half = vdd / 2
    window = measure.probe_window(waves, cycles)
    threshold = measure.threshold(measure.column(waves, "v(force)")[window], measure.column(waves, "v(xword.sense)")[window], half)
    evals = measure.crossings(time, measure.column(waves, "v(evalb)"), half, -1)
    rises = measure.crossings(time, measure.column(waves, "v(mloff)"), half, +1)

    # pair each search with its eval edge in turn, as the word bench's own measure does
    searches = [(index, cycle) for index, cycle in enumerate(cycles) if cycle.op == "search"]
    evals = evals[evals < stimulus.edge(len(cycles))]
    if len(evals) != len(searches):
        raise measure.BadRun(f"{len(evals)} eval edges for {len(searches)} searches")
    matching, mismatching = None, None
    for (index, cycle), start in zip(searches, evals):
        closing = measure.first_after(rises, start)
        if closing is None:
            raise measure.BadRun(f"the search of cycle {index} has no mloff rise")
        level = measure.value_at(time, line, closing)
        wrong = bin((cycle.key ^ decks.WORD) & cycle.care).count("1")
        if wrong == 0 and cycle.care == table.FULL and matching is None:
            matching = (start, closing, level, cycle)
        if wrong == 1 and (mismatching is None or level > mismatching[2]):
            mismatching = (start, closing, level, cycle)
    if matching is None or mismatching is None:
        raise measure.BadRun("the word bench has no full-care matching search or no one-bit mismatch")

    plot, axes = figure()
    for (start, closing, level, cycle), color, label in ((matching, MATCH_COLOR, "matching search"),
                                                         (mismatching, MISMATCH_COLOR, cycle_note(mismatching[3]))):
        shown = (time >= start + SHOWN_FROM) & (time <= start + SHOWN_TO)
        axes.plot((time[shown] - start) * 1e9, line[shown], color=color, label=label)
        axes.axvline((closing - start) * 1e9, color=color, linestyle=":", linewidth=1)
        axes.plot([(closing - start) * 1e9], [level], "o", color=color, markersize=4)
    axes.axhline(threshold, color=LIMIT_COLOR, linestyle="--", linewidth=1, label=f"sense threshold, {threshold * 1e3:.0f} mV")
    axes.plot([], [], color="0.2", linestyle=":", marker="o", markersize=4, label="mloff rise")
    axes.set_xlim(SHOWN_FROM * 1e9, SHOWN_TO * 1e9)
    axes.set_ylim(0, vdd)
    axes.set_xlabel("time from the eval edge (ns)")
    axes.set_ylabel("match line v(ml) (V)")
    axes.legend(loc="upper left", fontsize=8, frameon=False)
    axes.grid(alpha=0.3)
    save(plot, path)


def cycle_note(cycle):
    bit = ((cycle.key ^ decks.WORD) & cycle.care).bit_length() - 1
    return f"one-bit mismatch at bit {bit}"


def read_values(path):
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise measure.BadRun(f"cannot read {path}: {error}") from None
    if not rows or any(key not in rows[0] for key in ("row", "where", "value")):
        raise measure.BadRun(f"{path} has no row, where and value columns")
    return rows


def corner_values(rows, name):
    found = {row["where"]: float(row["value"]) for row in rows if row["row"] == name and row["where"] in CORNERS}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise measure.BadRun(f"no {name} figure at {', '.join(missing)}")
    return [found[corner] for corner in CORNERS]


def margin_corners(rows, bars, path):
    plot, (margin_axes, delay_axes) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, layout="constrained")
    places = range(len(CORNERS))
    for axes, name, unit in ((margin_axes, "margin", "mV"), (delay_axes, "search_delay", "ns")):
        values = corner_values(rows, name)
        axes.bar(places, values, color=MATCH_COLOR, width=0.6)
        for place, value in zip(places, values):
            axes.annotate(f"{value:.0f}" if unit == "mV" else f"{value:.2f}", (place, value), xytext=(0, 2),
                          textcoords="offset points", ha="center", fontsize=7)
        axes.axhline(bars[name], color=LIMIT_COLOR, linestyle="--", linewidth=1)
        axes.set_xticks(list(places), CORNERS, rotation=30, fontsize=8)
        axes.set_ylim(0, 1.15 * max(values + [bars[name]]))
        axes.grid(axis="y", alpha=0.3)
    margin_axes.set_ylabel("array.margin_mv (mV)")
    margin_axes.text(len(CORNERS) - 0.5, bars["margin"] + 5, f"least {bars['margin']:g} mV", ha="right", fontsize=7,
                     bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})
    delay_axes.set_ylabel("array.delay_ns (ns)")
    delay_axes.text(len(CORNERS) - 0.5, bars["search_delay"] + 0.05, f"most {bars['search_delay']:g} ns", ha="right", fontsize=7,
                    bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})
    save(plot, path)


def energy_figures(values, rows):
    log = Path(values).parent / "energy" / "typ" / "post.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise measure.BadRun(f"cannot read the energy bench's log: {error}") from None
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$", text, re.MULTILINE)}
    wanted = [f"{kind}_{name}_pj" for name, _ in GROUPS for kind in ("e", "budget")] + ["e_search_pj", "fj_per_bit"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise measure.BadRun(f"{log} prints no {', '.join(missing)}")

    # the log must be the one that made the search_energy row
    judged = [float(row["value"]) for row in rows if row["row"] == "search_energy" and row["where"] == "typ"]
    if len(judged) != 1 or abs(judged[0] - figures["fj_per_bit"]) > 1e-6 * judged[0]:
        raise measure.BadRun(f"{log} gives {figures['fj_per_bit']:.4g} fJ a bit, and {values} gives {judged}")
    return figures


def energy_blocks(values, rows, bars, path):
    figures = energy_figures(values, rows)
    names = [label for _, label in GROUPS]
    energies = [figures[f"e_{name}_pj"] for name, _ in GROUPS]
    budgets = [figures[f"budget_{name}_pj"] for name, _ in GROUPS]

    plot, axes = figure()
    places = list(range(len(names)))
    axes.bar([place - 0.2 for place in places], energies, width=0.4, color=MATCH_COLOR, label="measured")
    axes.bar([place + 0.2 for place in places], budgets, width=0.4, color=LIMIT_COLOR, alpha=0.5, label="budget")
    for place, energy in zip(places, energies):
        axes.annotate(f"{energy:.2f}", (place - 0.2, energy), xytext=(0, 2), textcoords="offset points", ha="center", fontsize=7)
    axes.set_title(f"{figures['e_search_pj']:.2f} pJ a search, {figures['fj_per_bit']:.2f} fJ a bit against {bars['search_energy']:g}", fontsize=9)
    axes.set_xticks(places, names, fontsize=7)
    axes.set_ylim(0, 1.2 * max(energies + budgets))
    axes.set_ylabel("energy a search at typ (pJ)")
    axes.legend(fontsize=8)
    axes.grid(axis="y", alpha=0.3)
    save(plot, path)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py")
    parser.add_argument("values", help="spec/values.csv of a signoff run of signoff/tcam.toml")
    parser.add_argument("--word", default=str(ROOT / "build" / "plots" / "word"), help="--out folder of the word bench's signoff sim")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    options = parser.parse_args(argv)
    out = Path(options.out)
    try:
        bars = limits()
        rows = read_values(options.values)
        match_line(options.word, out / "match_line.png")
        margin_corners(rows, bars, out / "margin_corners.png")
        energy_blocks(options.values, rows, bars, out / "energy_blocks.png")
    except (measure.BadRun, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
