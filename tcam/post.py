import os
import sys
from pathlib import Path

from tcam import decks, measure, table


def hex_vector(states):
    return f"{sum(1 << row for row, state in enumerate(states) if state):04x}"


def search_table(results):
    """One line a search: key, care, expected and measured match vectors as hex with row 0 in bit 0, and the delay."""
    lines = ["cycle  key   care  expected  measured  delay_ns  purpose"]
    for index, cycle, expected, seen, delay in results:
        timing = f"{delay * 1e9:.3f}" if delay is not None else "none"
        wrong = "" if list(seen) == list(expected) else "  (wrong)"
        lines.append(f"{index:5d}  {cycle.key:04x}  {cycle.care:04x}  {hex_vector(expected):8s}  {hex_vector(seen):8s}  {timing:8s}  {cycle.note}{wrong}")
    return "\n".join(lines) + "\n"


def array(folder, vdd):
    waves = measure.read_waves(folder / "array.txt")
    figures, results = measure.array_figures(waves, decks.array_cycles(), table.entries(), vdd)
    searches = search_table(results)
    (folder / "searches.txt").write_text(searches)
    print(searches, end="")
    return figures


def word(folder, vdd):
    _, masked, keyed = decks.charge_probe()
    waves = measure.read_waves(folder / "word.txt")
    figures = measure.word_figures(waves, decks.word_cycles(), decks.WORD, vdd, (masked, keyed))
    line = measure.line_capacitance(waves, f"sl{decks.TIMED_LINE}", f"vsl{decks.TIMED_LINE}", vdd)
    figures.update({"sl_cap_ff": line * 1e15, "sl_cap_drawn_ff": decks.SEARCH_LINE_DRAWN_FF})
    return figures


def readback(folder, vdd):
    return measure.readback_figures(measure.read_waves(folder / "readback.txt"), decks.readback_cycles(), vdd)


def energy(folder, vdd):
    waves = measure.read_waves(folder / "energy.txt")
    return measure.energy_figures(waves, decks.energy_cycles(), decks.ENERGY_GROUPS, decks.BUDGET_PJ, vdd, table.ROWS * table.BITS)


def powerup(folder, vdd):
    runs = {order: measure.read_waves(folder / f"powerup_{order}.txt") for order in decks.SUPPLY_ORDERS}
    # the corner's storage supply is the level that its ramp ends at
    storage = min(float(measure.column(waves, "v(vddc_supply)")[-1]) for waves in runs.values())
    supplies = {"v(vdd_supply)": vdd, "v(vddc_supply)": storage}
    return measure.powerup_figures(runs, decks.powerup_searches(), [True] * table.ROWS, supplies, vdd)


BENCHES = {"array": array, "word": word, "readback": readback, "energy": energy, "powerup": powerup}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m tcam.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    return report(lambda: BENCHES[argv[1]](folder, float(os.environ.get("SIGNOFF_VDD", "1.2"))))


def report(figures_of):
    """Prints each figure as signoff reads it, or the reason that the run gave none."""
    try:
        figures = figures_of()
    except (measure.BadRun, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
