from fractions import Fraction

import pytest

from havic.compiler import pattern
from havic.errors import HavicError


def test_interdigitated_row():
    grid = pattern.interdigitated(["A", "B"], 2)
    assert grid.text() == "ABAB\n"


def test_common_centroid_rows():
    grid = pattern.common_centroid(["A", "B"], 2)
    assert grid.text() == "ABBA\nBAAB\n"


def test_common_centroid_of_three_devices_coincides():
    grid = pattern.common_centroid(["A", "B", "C"], 2)
    assert grid.centroid("A") == grid.centroid("B") == grid.centroid("C")


def test_dummy_ring_surrounds_pattern():
    grid = pattern.dummy_ring(pattern.interdigitated(["A", "B"], 1))
    assert grid.text() == "DDDD\nDABD\nDDDD\n"
    assert grid.count("D") == 10


def test_dummy_ends_on_one_row():
    grid = pattern.dummy_ends(pattern.interdigitated(["A", "B"], 1))
    assert grid.text() == "DABD\n"


def test_dummy_ends_add_no_dummy_rows():
    grid = pattern.dummy_ends(pattern.interdigitated(["A", "B"], 2, rows=3))
    assert grid.text() == "DABABD\n" * 3
    assert grid.count("D") == 6


def test_centroids_of_common_centroid_coincide():
    grid = pattern.dummy_ring(pattern.common_centroid(["A", "B"], 2))
    assert grid.centroid("A") == grid.centroid("B") == (Fraction(3, 2), Fraction(5, 2))


def test_centroids_of_interdigitated_row_differ_by_one_column():
    grid = pattern.interdigitated(["A", "B"], 2)
    assert grid.centroid("A") == (0, 1)
    assert grid.centroid("B") == (0, 2)


def test_mirror_spreads_pairs_outward_from_the_reference():
    grid = pattern.mirror(["A", "B", "C"], [1, 2, 10])
    assert grid.text() == "CCCBCCACCBCCC\n"


def test_mirror_repeats_the_row():
    grid = pattern.mirror(["A", "B"], [2, 4], rows=2)
    assert grid.text() == "BAB\nBAB\n"


@pytest.mark.parametrize("devices, units, rows", [
    (["A", "B", "C"], [1, 2, 10], 1),
    (["A", "B"], [2, 4], 2),
    (["A", "B"], [2, 2], 1),
    (["A", "B", "C"], [3, 4, 8], 1),
    (["A", "B", "C"], [6, 12, 6], 3),
])
def test_centroids_of_mirror_coincide(devices, units, rows):
    grid = pattern.dummy_ring(pattern.mirror(devices, units, rows))
    assert len({grid.centroid(label) for label in devices}) == 1
    assert [grid.count(label) for label in devices] == units


@pytest.mark.parametrize("devices, units, rows", [
    (["A", "B", "C", "E"], [2, 2, 4, 2], 1),
    (["A", "B", "C"], [6, 4, 4], 1),
    (["A", "B"], [2, 4], 2),
])
def test_centroids_of_mirror_with_dummy_ends_coincide(devices, units, rows):
    grid = pattern.dummy_ends(pattern.mirror(devices, units, rows))
    assert len({grid.centroid(label) for label in devices}) == 1
    assert all(row[0] == row[-1] == "D" for row in grid.rows)


def test_centre_square():
    grid = pattern.centre(["A", "B"], 3)
    assert grid.text() == "BBB\nBAB\nBBB\n"
    assert grid.count("B") == 8


@pytest.mark.parametrize("side", [3, 5])
def test_centroids_of_centre_lie_in_the_centre(side):
    grid = pattern.dummy_ring(pattern.centre(["A", "B"], side))
    middle = Fraction((side + 1) // 2)
    assert grid.centroid("A") == grid.centroid("B") == (middle, middle)


def test_parse_reads_top_row_first():
    grid = pattern.parse("# comment\nAB\nBA\n")
    assert grid.rows == [["B", "A"], ["A", "B"]]


def test_generate_from_design_table():
    grid = pattern.generate({"generator": "common_centroid", "devices": ["A", "B"],
                             "units": 2, "dummy_ring": 1})
    assert grid.size == (4, 6)


def test_generate_with_dummy_ends():
    grid = pattern.generate({"generator": "interdigitated", "devices": ["A", "B"],
                             "units": 1, "rows": 2, "dummy_ends": 1})
    assert grid.text() == "DABD\nDABD\n"


@pytest.mark.parametrize("options", [
    {"dummy_ring": 1, "dummy_ends": 1},
    {"dummy_ends": 1, "dummy_ring": 1},
    {"dummy_ring": 0, "dummy_ends": 1},
])
def test_both_dummy_options_are_refused(options):
    spec = {"generator": "interdigitated", "devices": ["A"], "units": 2, **options}
    with pytest.raises(HavicError, match="dummy_ring or dummy_ends, not both"):
        pattern.generate(spec)


@pytest.mark.parametrize("key", ["dummy_ends", "dummy_ring"])
@pytest.mark.parametrize("value", ["1", "yes", 1.0, 1.5, -1, True, [1]])
def test_garbled_dummy_option_is_refused(key, value):
    spec = {"generator": "interdigitated", "devices": ["A"], "units": 2, key: value}
    with pytest.raises(HavicError, match=f"{key} .* is not a whole number of dummies"):
        pattern.generate(spec)


@pytest.mark.parametrize("text, message", [
    ("ABAB\nABA\n", "line 2 has 3 units, line 1 has 4"),
    ("AB?B\n", r"line 1 holds '\?'"),
    ("# top\nDDDD\nAbAB\n", "line 3 holds 'b'"),
    ("\n# only a comment\n", "empty"),
])
def test_bad_grid_is_refused(text, message):
    with pytest.raises(HavicError, match=message):
        pattern.parse(text)


def test_empty_grid_is_refused():
    with pytest.raises(HavicError, match="empty"):
        pattern.Pattern([])


def test_ragged_grid_is_refused():
    with pytest.raises(HavicError, match="row 1 has 1 units, row 0 has 2"):
        pattern.Pattern(["AB", "A"])


def test_centroid_of_missing_device_is_refused():
    with pytest.raises(HavicError, match="no unit of device C"):
        pattern.interdigitated(["A", "B"], 1).centroid("C")


@pytest.mark.parametrize("call, message", [
    (lambda: pattern.interdigitated([], 1), "at least one device"),
    (lambda: pattern.interdigitated(["A", "A"], 1), "named twice"),
    (lambda: pattern.interdigitated(["D"], 1), "cannot name a device"),
    (lambda: pattern.interdigitated(["A"], 0), "at least one unit"),
    (lambda: pattern.common_centroid(["A", "B"], 3), "even number"),
    (lambda: pattern.mirror(["A", "B"], [1, 3]), "B has 3 units a row"),
    (lambda: pattern.mirror(["A", "B"], [2, 3], rows=2), "B has 3 units"),
    (lambda: pattern.mirror(["A", "B"], [2, 4], rows=4), "A has 2 units"),
    (lambda: pattern.mirror(["A", "B"], 2), "one unit count for every device"),
    (lambda: pattern.mirror(["A", "B"], [2, 0]), "at least one unit"),
    (lambda: pattern.centre(["A", "B"], 4), "odd side of at least 3, not 4"),
    (lambda: pattern.centre(["A", "B"], 1), "odd side of at least 3, not 1"),
    (lambda: pattern.centre(["A", "B"], True), "odd side"),
    (lambda: pattern.centre(["A"], 3), "exactly two devices"),
    (lambda: pattern.centre(["A", "B", "C"], 3), "exactly two devices"),
    (lambda: pattern.centre(["A", "A"], 3), "named twice"),
    (lambda: pattern.generate({"generator": "spiral"}), "unknown pattern generator"),
    (lambda: pattern.generate({"generator": "interdigitated", "devices": ["A"]}),
     "interdigitated"),
])
def test_bad_generator_input_is_refused(call, message):
    with pytest.raises(HavicError, match=message):
        call()
