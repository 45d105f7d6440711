import tomllib

import pytest

from havic.compiler import design
from havic.errors import HavicError


def table(cases, name="small_nmos.toml"):
    with open(cases / name, "rb") as handle:
        return tomllib.load(handle)


def test_ports_in_label_order_with_rail_last(cases):
    cell = design.load(cases / "small_nmos.toml")
    assert cell.ports() == ["DA", "G", "DB", "VSS"]
    cell = design.load(cases / "small_pmos.toml")
    assert cell.ports() == ["DA", "GA", "S", "DB", "GB", "VDD"]


def test_pattern_file_is_read(cases):
    cell = design.load(cases / "small_pmos.toml")
    assert cell.pattern.text().startswith("DDDDDD\nDABBAD\n")


def test_device_with_no_unit_is_refused(cases):
    data = table(cases)
    data["nets"]["C"] = {"d": "DC", "g": "G", "s": "VSS"}
    with pytest.raises(HavicError, match="device C has no unit"):
        design.from_table(data, cases / "small_nmos.toml")


def test_unit_with_no_device_is_refused(cases):
    data = table(cases)
    del data["nets"]["B"]
    with pytest.raises(HavicError, match="pattern device B has no nets"):
        design.from_table(data, cases / "small_nmos.toml")


@pytest.mark.parametrize("key, value, message", [
    ("l", "0.12u", "below the kit"),
    ("w", "0.1u", "below the kit"),
    ("w", "2", "is not a size"),
    ("ng", 0, "whole number"),
    ("primitive", "spiral_inductor", "unknown primitive"),
])
def test_bad_sizes_are_refused(cases, key, value, message):
    data = table(cases)
    data[key] = value
    with pytest.raises(HavicError, match=message):
        design.from_table(data, cases / "small_nmos.toml")


def test_narrow_finger_off_grid_is_refused(cases):
    data = table(cases)
    data["w"], data["ng"] = "0.505u", 2
    with pytest.raises(HavicError, match="10 nm grid"):
        design.from_table(data, cases / "small_nmos.toml")


def test_sizes_for_spice():
    assert design.spice_size(design.micrometres("150n", "w")) == "0.15u"
    assert design.spice_size(design.micrometres("2u", "w")) == "2u"


# PRIMITIVES

def load_case(cases, name, change=None):
    data = table(cases, name)
    if change:
        change(data)
    return design.from_table(data, cases / name)


def pattern_file(name):
    def change(data):
        del data["pattern"]
        data["pattern_file"] = name
    return change


def third_device(data):
    data["pattern"]["devices"] = ["A", "B", "C"]
    data["nets"]["C"] = {"d": "D3", "g": "INP", "s": "TAIL"}


def pair_sources_apart(data):
    data["nets"]["B"]["s"] = "TAIL2"


def interdigitated_pair(data):
    data["pattern"] = {"generator": "interdigitated", "devices": ["A", "B"],
                       "units": 2, "dummy_ring": 1}


@pytest.mark.parametrize("change", [None, pattern_file("abba_ring.pattern")])
def test_diff_pair_is_accepted(cases, change):
    assert load_case(cases, "diff_pair.toml", change).primitive == "diff_pair"


@pytest.mark.parametrize("change, message", [
    (third_device, "exactly two devices, not 3"),
    (pair_sources_apart, "same source net"),
    (pattern_file("pair_edge_open.pattern"), "dummy on every edge unit"),
])
def test_bad_diff_pair_is_refused(cases, change, message):
    with pytest.raises(HavicError, match=message):
        load_case(cases, "diff_pair.toml", change)


def test_diff_pair_with_centroids_apart_still_loads(cases):
    # A broken generator must reach the layout's centroid check
    cell = load_case(cases, "diff_pair.toml", interdigitated_pair)
    assert cell.pattern.centroid("A") != cell.pattern.centroid("B")
    assert cell.matched


def single_device(data):
    data["pattern"].update(devices=["A"], units=[1])
    del data["nets"]["B"]


def gates_apart(data):
    data["nets"]["B"]["g"] = "VBP"


def mirror_sources_apart(data):
    data["nets"]["B"]["s"] = "VSS2"


def reference_listed_second(data):
    data["pattern"].update(devices=["B", "A"], units=[1, 2])


def diode_on_second_label(data):
    data["nets"]["A"]["d"] = "IOUT"
    data["nets"]["B"]["d"] = "VBN"
    pattern_file("mirror_row_ends.pattern")(data)


@pytest.mark.parametrize("change", [None, pattern_file("mirror_row_ends.pattern")])
def test_current_mirror_is_accepted(cases, change):
    cell = load_case(cases, "current_mirror.toml", change)
    assert cell.primitive == "current_mirror"
    assert cell.device_order[0] == "A"


@pytest.mark.parametrize("change, message", [
    (single_device, "at least two devices"),
    (gates_apart, "same gate net"),
    (mirror_sources_apart, "same source net"),
    (reference_listed_second, "reference B of a current_mirror must be diode connected"),
    (diode_on_second_label, "reference A of a current_mirror must be diode connected"),
    (pattern_file("mirror_row_open.pattern"), "row 0 from the bottom lacks"),
])
def test_bad_current_mirror_is_refused(cases, change, message):
    with pytest.raises(HavicError, match=message):
        load_case(cases, "current_mirror.toml", change)


@pytest.mark.parametrize("name, change, matched", [
    ("diff_pair.toml", None, True),
    ("current_mirror.toml", None, True),
    ("small_nmos.toml", None, False),
    ("small_pmos.toml", None, False),
    ("diff_pair.toml", lambda data: data.update(primitive="mos_array"), True),
    ("current_mirror.toml", lambda data: data.update(primitive="mos_array"), False),
    ("small_nmos.toml", lambda data: data.update(pattern={
        "generator": "centre", "devices": ["A", "B"], "side": 3, "dummy_ring": 1}), True),
])
def test_matched_arrays(cases, name, change, matched):
    assert load_case(cases, name, change).matched is matched


# DUMMY OPTIONS

def ends_instead_of_ring(rows):
    def change(data):
        del data["pattern"]["dummy_ring"]
        data["pattern"].update(dummy_ends=1, rows=rows)
    return change


@pytest.mark.parametrize("rows", [1, 3])
def test_dummy_ends_take_no_dummy_rows(cases, rows):
    cell = load_case(cases, "small_nmos.toml", ends_instead_of_ring(rows))
    assert cell.pattern.text() == "DABD\n" * rows
    assert not cell.matched


def test_current_mirror_takes_dummy_ends(cases):
    cell = load_case(cases, "current_mirror.toml", ends_instead_of_ring(1))
    assert cell.pattern.text() == "DBABD\n"
    assert cell.matched


def test_diff_pair_with_dummy_ends_is_refused(cases):
    def change(data):
        del data["pattern"]["dummy_ring"]
        data["pattern"]["dummy_ends"] = 1
    with pytest.raises(HavicError, match="dummy on every edge unit"):
        load_case(cases, "diff_pair.toml", change)


@pytest.mark.parametrize("option, message", [
    ({"dummy_ends": 1}, "dummy_ring or dummy_ends, not both"),
    ({"dummy_ring": "one"}, "dummy_ring 'one' is not a whole number of dummies"),
])
def test_bad_dummy_options_are_refused(cases, option, message):
    with pytest.raises(HavicError, match=message):
        load_case(cases, "small_nmos.toml", lambda data: data["pattern"].update(option))


@pytest.mark.parametrize("value", ['"1"', "0.5", "false", "-1"])
def test_garbled_dummy_ends_is_refused_with_the_file_name(cases, tmp_path, value):
    text = (cases / "small_nmos.toml").read_text()
    text = text.replace("dummy_ring = 1", f"dummy_ends = {value}")
    path = tmp_path / "garbled.toml"
    path.write_text(text)
    with pytest.raises(HavicError, match=r"garbled.toml: dummy_ends .* is not a whole number"):
        design.load(path)


# LAYOUT RULES

def test_layout_rules_are_read(cases):
    cell = load_case(cases, "small_nmos.toml",
                     lambda data: data.update(keep_apart=[["DA", "G"]], flip_rows=True))
    assert cell.keep_apart == [("DA", "G")] and cell.flip_rows


def test_layout_rules_default_to_none(cases):
    cell = load_case(cases, "small_nmos.toml")
    assert cell.keep_apart == [] and cell.flip_rows is False


@pytest.mark.parametrize("value, message", [
    ("DA G", "is not a list of net pairs"),
    (["DA", "G"], "entry 'DA' is not a pair of net names"),
    ([["DA"]], r"entry \['DA'\] is not a pair"),
    ([["DA", "G", "DB"]], "is not a pair of net names"),
    ([["DA", 3]], "is not a pair of net names"),
    ([["DA", "D A"]], "is not a pair of net names"),
    ([["DA", "DA"]], "pairs DA with itself"),
    ([["DA", "OUT"]], "keep_apart names OUT, which no unit of the array uses"),
])
def test_garbled_keep_apart_is_refused(cases, value, message):
    with pytest.raises(HavicError, match=message):
        load_case(cases, "small_nmos.toml", lambda data: data.update(keep_apart=value))


@pytest.mark.parametrize("value", ["yes", 1, 0, [True]])
def test_garbled_flip_rows_is_refused(cases, value):
    with pytest.raises(HavicError, match="flip_rows .* is neither true nor false"):
        load_case(cases, "small_nmos.toml", lambda data: data.update(flip_rows=value))


def test_flip_rows_of_one_row_is_refused(cases):
    def one_row(data):
        data["pattern"]["rows"] = 1
        data["flip_rows"] = True
    with pytest.raises(HavicError, match="flip_rows needs a pattern of at least two rows"):
        load_case(cases, "ends_rows.toml", one_row)


def test_misspelt_layout_rule_is_refused_with_the_file_name(cases, tmp_path):
    text = (cases / "small_nmos.toml").read_text()
    path = tmp_path / "misspelt.toml"
    path.write_text(text.replace("[nets]", 'keep_appart = [["DA", "G"]]\n\n[nets]'))
    with pytest.raises(HavicError, match="misspelt.toml: unknown key 'keep_appart'"):
        design.load(path)
