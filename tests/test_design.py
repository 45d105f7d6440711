import tomllib

import pytest

from havic import design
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
