import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from conftest import CASES, ROOT, run_havic
from havic.compiler import design, netlist, passive_tiler
from havic.compiler.tiler import LAYERS
from havic.errors import HavicError

CAPACITOR = {"kit": "ihp-sg13g2", "primitive": "cmim_array", "device": "cap_cmim",
             "w": "5u", "l": "5u", "units": 8, "columns": 4,
             "nets": {"top": "OUT", "bottom": "Z"}}
RESISTOR = {"kit": "ihp-sg13g2", "primitive": "rppd_array", "device": "rppd",
            "w": "1u", "l": "8u", "units": 2, "strap": "series",
            "nets": {"a": "X", "b": "Z"}}


def load(table, name="cell"):
    return design.parse_design(table, Path(f"{name}.toml"))


# LOADER

def test_capacitor_grid_fills_rows_from_the_bottom(cases):
    cell = design.load(cases / "cap_grid.toml")
    assert (cell.rows, cell.columns) == (3, 2)
    assert cell.places() == [(0, 0), (0, 1), (1, 0), (1, 1), (2, 0)]
    assert cell.ports() == ["PLUS", "MINUS"]


def test_capacitor_columns_default_to_a_square():
    table = dict(CAPACITOR)
    del table["columns"]
    assert [load(dict(table, units=n)).columns for n in (1, 4, 8, 9, 10)] == [1, 2, 3, 3, 4]


@pytest.mark.parametrize("change, message", [
    ({"device": "cap_rfcmim"}, "built from cap_cmim"),
    ({"w": "1.13u"}, "breaks MIM.a"),
    ({"l": "5.002u"}, "off the 5 nm drawing grid"),
    ({"units": 0}, "not a whole number"),
    ({"units": 2.5}, "not a whole number"),
    ({"units": True}, "not a whole number"),
    ({"columns": 9}, "not between 1 and the unit count 8"),
    ({"nets": {"top": "OUT", "bottom": "OUT"}}, "must differ"),
    ({"nets": {"top": "OUT"}}, "needs exactly top and bottom"),
    ({"strap": "series"}, "unknown key 'strap'"),
])
def test_bad_capacitor_is_refused(change, message):
    with pytest.raises(HavicError, match=message):
        load(dict(CAPACITOR, **change))


@pytest.mark.parametrize("change, message", [
    ({"device": "rhigh"}, "built from rppd"),
    ({"w": "0.45u"}, "w of at least 0.5 um"),
    ({"l": "0.45u"}, "l of at least 0.5 um"),
    ({"strap": "mesh"}, "neither series nor parallel"),
    ({"nets": {"a": "X", "b": "J2"}}, "J2 clashes"),
    ({"nets": {"a": "X", "b": "X"}}, "must differ"),
    ({"columns": 2}, "unknown key 'columns'"),
])
def test_bad_resistor_is_refused(change, message):
    with pytest.raises(HavicError, match=message):
        load(dict(RESISTOR, **change))


def test_missing_key_is_refused():
    table = dict(RESISTOR)
    del table["strap"]
    with pytest.raises(HavicError, match="missing key 'strap'"):
        load(table)


# NETLIST

def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_capacitor_lines_put_the_top_plate_first(cases):
    lines = devices(netlist.subcircuit(design.load(cases / "cap_grid.toml")))
    assert len(lines) == 5
    assert lines[-1] == ["XC_R2C0", "PLUS", "MINUS", "cap_cmim", "w=3u", "l=4u"]


def test_series_chain_alternates_its_ends(cases):
    text = netlist.subcircuit(design.load(cases / "resistor_series.toml"))
    assert ".subckt resistor_series A B VSS" in text
    assert [line[:4] for line in devices(text)] == [
        ["XDUMMY_R0C0", "VSS", "VSS", "VSS"],
        ["XR_R0C1", "A", "J1", "VSS"],
        ["XR_R0C2", "J2", "J1", "VSS"],
        ["XR_R0C3", "J2", "B", "VSS"],
        ["XDUMMY_R0C4", "VSS", "VSS", "VSS"],
    ]


def test_even_series_chain_ends_on_the_bottom_row():
    cell = load(dict(RESISTOR, units=4))
    assert cell.ends()[1][0] == "X" and cell.ends()[4] == ("Z", "J3")


def test_parallel_units_share_their_ends_and_a_rail_port_comes_once(cases):
    cell = design.load(cases / "resistor_parallel.toml")
    assert cell.ports() == ["A", "VSS"]
    text = netlist.subcircuit(cell)
    assert [line[1:3] for line in devices(text)][1:4] == [["A", "VSS"]] * 3
    assert " m=" not in text


# LAYOUT PLANS

MIM = (0, 0, 5000, 5000)
PLATE_5 = (-600, -600, 5600, 5600)
PLATE_TOP = (-20, -20, 5020, 5020)


def test_every_capacitor_neighbour_pair_is_strapped_on_both_plates():
    table = dict(CAPACITOR, units=5, columns=2)
    plan = passive_tiler.capacitor_plan(load(table), MIM, PLATE_5, PLATE_TOP)
    assert len(plan.units) == 5
    # A 2 x 3 grid without its top right unit has 2 pairs across and 3 up
    metal5 = [b for b in plan.boxes["metal5"] if 800 in (b[2] - b[0], b[3] - b[1])]
    topmetal1 = [b for b in plan.boxes["topmetal1"] if 1960 in (b[2] - b[0], b[3] - b[1])]
    assert len(metal5) == len(topmetal1) == 5
    assert {text for _, text, _, _ in plan.labels} == {"OUT", "Z"}


def test_resistor_heads_are_strapped_by_net(cases):
    cell = design.load(cases / "resistor_series.toml")
    body = (0, 0, 500, 2000)
    heads = [(20, -430, 480, -130), (20, 2130, 480, 2430)]
    plan = passive_tiler.resistor_plan(cell, body, heads, (-200, -610, 700, 2610))
    pitch = 1500
    metal1 = plan.boxes["metal1"]
    # J1 joins units 1 and 2 on top, J2 units 2 and 3 below
    assert (pitch + 20, 2130, 2 * pitch + 480, 2430) in metal1
    assert (2 * pitch + 20, -430, 3 * pitch + 480, -130) in metal1
    assert ("metal1_text", "A", pitch + 250, -280) in plan.labels
    assert ("metal1_text", "B", 3 * pitch + 250, 2280) in plan.labels


# BUILT LAYOUTS

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the tiler tests need the kit")
    out = tmp_path_factory.mktemp("build")
    names = ["cap_grid", "resistor_series", "resistor_parallel"]
    result = run_havic("build", *[CASES / f"{name}.toml" for name in names], "--out", out)
    assert result.returncode == 0, result.stderr
    return out


def texts(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    return sorted(s.text_string for s in top.shapes(index).each() if s.is_text())


def test_built_capacitor_places_a_pcell_a_unit_and_labels_both_plates(built):
    layout = db.Layout()
    layout.read(str(built / "gds" / "cap_grid.gds"))
    top = layout.cell("cap_grid")
    assert top.child_instances() == 5
    assert texts(layout, top, "topmetal1_text") == ["PLUS"]
    assert texts(layout, top, "metal5_text") == ["MINUS"]


def test_built_resistor_has_its_dummies_and_a_ptap_ring(built):
    layout = db.Layout()
    layout.read(str(built / "gds" / "resistor_series.gds"))
    top = layout.cell("resistor_series")
    assert top.child_instances() == 5
    assert texts(layout, top, "metal1_text") == ["A", "B", "VSS"]
    activ = db.Region(top.shapes(layout.layer(*LAYERS["activ"]))).merged()
    assert activ.count() == 1 and activ[0].holes() == 1


# VALUES
# Hand values from the kit's typical models. rppd has 260 ohm a square over
# w + 12 nm (6 nm in the subcircuit and 6 nm in r3_cmc) and 35 ohm um over w
# at each end. cap_cmim has 1.5 fF/um2 and 40 aF/um of edge.

def unit_resistance(w, l):
    return 260 * l / (w + 0.012) + 2 * 35 / w


def unit_capacitance(w, l):
    return 1.5e-15 * w * l + 40e-18 * 2 * (w + l)


CELLS = {
    "cmim_array_w5u_n8": 8 * unit_capacitance(5, 5),
    "cmim_array_w5u_n13": 13 * unit_capacitance(5, 5),
    "cmim_array_w7u_n4": 4 * unit_capacitance(7, 7),
    "rppd_array_w1u_l8u_s2": 2 * unit_resistance(1, 8),
    "rppd_array_w1u_l8u_s7": 7 * unit_resistance(1, 8),
    "rppd_array_w0p5u_l4u_p4": unit_resistance(0.5, 4) / 4,
}


def test_hand_values_are_the_planned_ones():
    assert CELLS["cmim_array_w5u_n8"] == pytest.approx(306.4e-15, abs=0.1e-15)
    assert CELLS["rppd_array_w1u_l8u_s2"] == pytest.approx(4250.6, abs=0.5)


def test_committed_netlists_simulate_to_the_hand_values(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    kit = design.kit_folder("ihp-sg13g2") / "libs.tech" / "ngspice"
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\n"
        + "".join(f"osdi '{kit}/osdi/{name}.osdi'\n" for name in ("psp103", "r3_cmc")))
    lines = ["* committed passive arrays at the typical corner",
             f".lib {kit}/models/cornerRES.lib res_typ",
             f".lib {kit}/models/cornerCAP.lib cap_typ"]
    prints = []
    for number, name in enumerate(CELLS):
        lines.append(f".include {ROOT}/netlists/{name}.spice")
        cell = design.load(ROOT / "designs" / f"{name}.toml")
        high = cell.nets["top"] if cell.primitive == "cmim_array" else cell.nets["a"]
        nodes = [f"n{number}" if port == high else "0" for port in cell.ports()]
        lines.append(f"V{number} n{number} 0 dc 1 ac 1")
        lines.append(f"X{number} {' '.join(nodes)} {name}")
        prints.append(f"v{number}")
    lines += [".control", "op",
              "print " + " ".join(f"abs(i({v}))" for v in prints),
              "ac lin 1 1e6 1e6",
              "print " + " ".join(f"abs(i({v}))" for v in prints),
              ".endc", ".end"]
    (tmp_path / "values.cir").write_text("\n".join(lines) + "\n")
    run = subprocess.run([ngspice, "-b", "values.cir"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    found = re.findall(r"^abs\(i\((v\d+)\)\) = (\S+)", run.stdout, re.MULTILINE)
    assert len(found) == 2 * len(CELLS), run.stdout
    direct, alternating = found[:len(CELLS)], found[len(CELLS):]
    for (name, hand), (_, dc), (_, ac) in zip(CELLS.items(), direct, alternating):
        if name.startswith("cmim"):
            value = float(ac) / (2 * math.pi * 1e6)
        else:
            value = 1 / float(dc)
        assert value == pytest.approx(hand, rel=0.005), name
