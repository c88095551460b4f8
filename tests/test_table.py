import itertools

from tcam import table


def ternary_match(entry, key, care):
    for bit in range(table.BITS):
        stored_care = entry.care >> bit & 1
        if stored_care and care >> bit & 1 and (entry.data >> bit & 1) != (key >> bit & 1):
            return False
    return True


def test_match_vector_agrees_with_bitwise_definition():
    rows = table.entries()
    for search in table.searches():
        assert table.match_vector(rows, search.key, search.care) == [ternary_match(entry, search.key, search.care) for entry in rows]


def test_key_set_reaches_every_position_in_both_senses():
    rows = table.entries()
    senses = set()
    for search, entry in itertools.product(table.searches(), rows):
        wrong = table.mismatching_bits(entry, search.key, search.care)
        if len(wrong) == 1:
            senses.add((wrong[0], entry.data >> wrong[0] & 1))
    assert senses == {(bit, stored) for bit in range(table.BITS) for stored in (0, 1)}


def test_table_holds_sixteen_stored_x_bits():
    assert table.dontcare_bits(table.entries()) == 16
    assert table.onebit_positions(table.entries(), table.searches()) == set(range(16))


def test_masked_key_matches_every_row_and_exact_key_one():
    rows = table.entries()
    assert all(table.match_vector(rows, 0x1234, 0))
    assert table.match_vector(rows, rows[9].data, table.FULL).count(True) >= 1
