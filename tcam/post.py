import os
import sys
from pathlib import Path

from tcam import decks, measure, table


def array(folder, vdd):
    waves = measure.read_waves(folder / "array.txt")
    figures, results = measure.array_figures(waves, decks.array_cycles(), table.entries(), vdd)
    for index, cycle, expected, seen, delay in results:
        shown = "".join("1" if state else "0" for state in reversed(seen))
        wanted = "".join("1" if state else "0" for state in reversed(expected))
        timing = f"{delay * 1e9:.3f} ns" if delay is not None else "no delay"
        print(f"search {index:2d} key {cycle.key:04x} care {cycle.care:04x}: match[15:0] {shown} expected {wanted}, {timing} ({cycle.note})")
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


BENCHES = {"array": array, "word": word, "readback": readback, "energy": energy}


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
