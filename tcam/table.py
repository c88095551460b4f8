from dataclasses import dataclass

ROWS = 16
BITS = 16
FULL = (1 << BITS) - 1
BASE = 0x5A3C


@dataclass(frozen=True)
class Entry:
    data: int
    care: int


@dataclass(frozen=True)
class Search:
    key: int
    care: int
    purpose: str


def entries():
    """Row r holds BASE with bit r flipped, and one stored X at bit (r + 5) mod 16."""
    rows = []
    for row in range(ROWS):
        care = FULL & ~(1 << (row + 5) % BITS)
        rows.append(Entry((BASE ^ (1 << row)) & care, care))
    return rows


def searches():
    table = entries()
    keys = [Search(BASE, FULL, "one-bit mismatch in every row")]
    for row in range(0, ROWS, 2):
        keys.append(Search(BASE ^ (1 << row) ^ (1 << row + 1), FULL, f"one-bit mismatches of opposite sense in rows {row} and {row + 1}"))
    through_x = table[6]
    hidden = (row_x := (6 + 5) % BITS)
    keys.append(Search(through_x.data ^ (1 << hidden), FULL, f"row 6 matches through its stored X at bit {row_x}"))
    keys.append(Search(table[9].data, FULL, "row 9 matches exactly"))
    keys.append(Search(0x0000, 0x0000, "fully masked key matches every row"))
    keys.append(Search(BASE, 0x00FF, "upper byte masked"))
    return keys


def matches(entry, key, care):
    both = entry.care & care
    return (entry.data ^ key) & both == 0


def match_vector(table, key, care):
    return [matches(entry, key, care) for entry in table]


def mismatching_bits(entry, key, care):
    both = entry.care & care
    return [bit for bit in range(BITS) if (entry.data ^ key) >> bit & both >> bit & 1]


def onebit_positions(table, keys):
    """Bit positions at which some row differs from some full-care key in exactly that one bit."""
    found = set()
    for search in keys:
        for entry in table:
            wrong = mismatching_bits(entry, search.key, search.care)
            if len(wrong) == 1:
                found.add(wrong[0])
    return found


def dontcare_bits(table):
    return sum(BITS - bin(entry.care).count("1") for entry in table)
