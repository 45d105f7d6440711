import re
import shutil
import tomllib

import pytest

from conftest import ROOT, run_havic
from havic.blocks import block, core
from havic.compiler import pattern as patterns
from havic.errors import HavicError

SIZED = ROOT / "designs" / "miller_opamp.toml"

# Drain, gate, source and bulk of every unit, on the nets of miller_core
UNIT_NETS = {
    "M1": ("MIRROR", "INN", "TAIL", "VSS"),
    "M2": ("X", "INP", "TAIL", "VSS"),
    "M3": ("MIRROR", "MIRROR", "VDD", "VDD"),
    "M4": ("X", "MIRROR", "VDD", "VDD"),
    "M5": ("TAIL", "VBN", "VSS", "VSS"),
    "M6": ("OUT", "X", "VDD", "VDD"),
    "M7": ("OC", "VBN", "VSS", "VSS"),
    "M7C": ("OUT", "VBC", "OC", "VSS"),
}
# Instance of miller_core holding each device, and the device's letter there
PLACE = {
    "M1": ("XPAIR", "A"), "M2": ("XPAIR", "B"),
    "M3": ("XLOAD", "A"), "M4": ("XLOAD", "B"),
    "M5": ("XTAIL", "A"), "M6": ("XDRIVE", "A"),
    "M7": ("XSINK", "A"), "M7C": ("XCASCODE", "A"),
}


@pytest.fixture(scope="module")
def sized():
    with open(SIZED, "rb") as handle:
        return tomllib.load(handle)


# EDITED COPIES

def sections(text):
    """The file's text, cut before each table header."""
    return re.split(r"(?m)^(?=\[)", text)


def edit(text, header, old=None, new=None):
    """Replace the pattern old by new in one table, or drop the table when old is None."""
    parts = sections(text)
    for number, part in enumerate(parts):
        if part.startswith(f"[{header}]\n"):
            if old is None:
                parts[number] = ""
            else:
                parts[number], found = re.subn(old, new, part)
                assert found == 1, f"{old!r} in [{header}]"
            return "".join(parts)
    raise AssertionError(f"no table [{header}]")


def with_units(text, header, units):
    return edit(text, header, r"(?m)^units = .*$", f"units = {units}")


def copy(folder, text, name="miller_opamp.toml", reference=True):
    """A sized file in its own folder, with the reference's files beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    if reference:
        for path in (ROOT / "designs").glob("beta_ref*.toml"):
            shutil.copy(path, folder / path.name)
    path = folder / name
    path.write_text(text)
    return path


def pair_units(text, units):
    return with_units(with_units(text, "devices.M1", units), "devices.M2", units)


def pair_file(folder, count):
    """The committed file for no count, else a copy with that many units a side."""
    if count is None:
        return SIZED
    return copy(folder, pair_units(SIZED.read_text(), count))


# NETLIST READING

def subcircuits(text):
    """Each .subckt as its name, ports and body lines, in file order."""
    found = {}
    for match in re.finditer(r"(?ms)^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends$", text):
        found[match.group(1)] = (match.group(2).split(), match.group(3).splitlines())
    return found


def units(text, instance, letter, device):
    """Every unit of one device inside an instance of miller_core, on the core's nets.

    A line's nets are mapped through the instance line, so that a port
    wired to the wrong core net shows up as a wrong terminal.
    """
    cells = subcircuits(text)
    line = next(line.split() for line in cells["miller_core"][1] if line.split()[0] == instance)
    ports, body = cells[line[-1]]
    nets = dict(zip(ports, line[1:-1]))
    found = []
    for unit in body:
        fields = unit.split()
        if fields[0].startswith(f"X{letter}_") and device in fields:
            terminals = fields[1:fields.index(device)]
            found.append(tuple(nets[terminal] if terminal in nets else terminal
                               for terminal in terminals))
    return found


@pytest.fixture(scope="module")
def written():
    return block.write(core.load(SIZED))


# SUBCIRCUITS AND PORTS

def test_primitives_once_then_core_reference_and_block(written):
    names = [line.split()[1] for line in written.splitlines() if line.startswith(".subckt")]
    assert len(names) == len(set(names))
    core_cells = ["miller_core_pair", "miller_core_load", "miller_core_tail",
                  "miller_core_drive", "miller_core_sink", "miller_core_cascode",
                  "miller_core_rz", "miller_core_cc"]
    reference_cells = ["beta_ref_pair", "beta_ref_pmos", "beta_ref_rs", "beta_ref_mirror",
                       "beta_ref_cascode", "beta_ref_start", "beta_ref_pull"]
    assert names == core_cells + reference_cells + ["miller_core", "beta_ref", "miller_opamp"]


def test_block_and_core_ports(written):
    lines = written.splitlines()
    assert ".subckt miller_opamp VDD VSS INP INN OUT" in lines
    assert ".subckt miller_core VDD VSS INP INN OUT VBN VBC" in lines


def test_reference_copies_and_start_up_ground_sit_on_vss(written):
    cells = subcircuits(written)
    line = next(line.split() for line in cells["miller_opamp"][1] if line.startswith("XREF "))
    nets = dict(zip(cells["beta_ref"][0], line[1:-1]))
    assert nets == {"VDD": "VDD", "VSS": "VSS", "VSS_START": "VSS", "VBN": "VBN",
                    "VBC": "VBC", "TAIL": "VSS", "SINK": "VSS"}


def test_reference_without_its_start_up_ground_is_refused(tmp_path):
    path = copy(tmp_path, SIZED.read_text())
    reference = tmp_path / "beta_ref.toml"
    # The branch's ground back on VSS, and VSS_START gone from the ports
    text = reference.read_text().replace('VSS_START = "VSS_START"', 'VSS_START = "VSS"')
    text = text.replace('"VSS", "VSS_START", ', '"VSS", ').replace("VSS_START = 2, ", "")
    assert text.count("VSS_START") == 1
    reference.write_text(text)
    with pytest.raises(HavicError, match="beta_ref has the ports VDD VSS VBN VBC TAIL SINK, "
                                         "not VDD VSS VSS_START VBN VBC TAIL SINK"):
        core.load(path)


def test_no_multiplier(written):
    assert not [token for token in written.lower().split() if token.startswith("m=")]


# UNIT COUNTS

@pytest.mark.parametrize("label", list(PLACE))
def test_mos_unit_count_is_the_sized_count(written, sized, label):
    instance, letter = PLACE[label]
    entry = sized["devices"][label]
    assert len(units(written, instance, letter, entry["device"])) == entry["units"]


def test_dummies_are_counted_apart(written, sized):
    pair = subcircuits(written)["miller_core_pair"][1]
    dummies = [line for line in pair if line.startswith("XDUMMY_")]
    active = [line for line in pair if line.startswith(("XA_", "XB_"))]
    assert len(dummies) + len(active) == len(pair)
    assert all(line.split()[1:5] == ["VSS"] * 4 for line in dummies)
    assert len(active) == 2 * sized["devices"]["M1"]["units"]


def test_capacitor_unit_count_is_the_sized_count(written, sized):
    lines = [line for line in written.splitlines() if " cap_cmim " in line]
    assert len(lines) == sized["capacitor"]["units"]


def test_resistor_unit_count_is_the_sized_count(written, sized):
    assert len(units(written, "XRZ", "R", "rppd")) == sized["resistor"]["units"]


# TERMINALS

@pytest.mark.parametrize("label", list(PLACE))
def test_every_mos_unit_on_its_nets(written, sized, label):
    instance, letter = PLACE[label]
    found = units(written, instance, letter, sized["devices"][label]["device"])
    assert found and set(found) == {UNIT_NETS[label]}


def test_resistor_runs_in_series_from_x_to_rc(written):
    found = units(written, "XRZ", "R", "rppd")
    assert {bulk for _, _, bulk in found} == {"VSS"}
    remaining = [(low, high) for low, high, _ in found]
    node = "X"
    while remaining:
        step = next(ends for ends in remaining if node in ends)
        remaining.remove(step)
        node = step[1] if step[0] == node else step[0]
    assert node == "RC"


def test_capacitor_top_plate_on_out(written):
    found = units(written, "XCC", "C", "cap_cmim")
    assert found and set(found) == {("OUT", "RC")}


# INPUT PAIR PATTERN

def pair_pattern(path):
    loaded = core.load(path)
    inner = next(instance.cell for instance in loaded.instances if instance.name == "XCORE")
    return next(instance.cell for instance in inner.instances
                if instance.name == "XPAIR").pattern


@pytest.mark.parametrize("count", [None, 2, 12])
def test_pair_centroids_coincide(tmp_path, sized, count):
    grid = pair_pattern(pair_file(tmp_path, count))
    assert grid.count("A") == grid.count("B") == (count or sized["devices"]["M1"]["units"])
    assert grid.centroid("A") == grid.centroid("B")


@pytest.mark.parametrize("count", [None, 12])
def test_pair_has_dummies_on_every_edge(tmp_path, count):
    rows = pair_pattern(pair_file(tmp_path, count)).rows
    edge = rows[0] + rows[-1] + [row[0] for row in rows] + [row[-1] for row in rows]
    assert set(edge) == {patterns.DUMMY}


# CAPACITOR COUNT

def test_capacitor_count_follows_the_file(tmp_path):
    text = with_units(SIZED.read_text(), "capacitor", 7)
    written = block.write(core.load(copy(tmp_path, text)))
    assert len([line for line in written.splitlines() if " cap_cmim " in line]) == 7


# REFUSED FILES

@pytest.mark.parametrize("change, message", [
    (lambda text: edit(text, "devices.M7C"), "no device M7C"),
    (lambda text: edit(text, "devices.M6", '"sg13_lv_pmos"', '"sg13_lv_nmos"'),
     "device M6 is 'sg13_lv_nmos', not sg13_lv_pmos"),
    (lambda text: with_units(text, "devices.M2", 12), "M1 and M2 differ in units"),
    (lambda text: pair_units(text, 9),
     "the input pair needs an even number of units a side, not 9"),
    (lambda text: with_units(text, "devices.M5", 8.5),
     "device M5 has units 8.5, not a whole number"),
    (lambda text: with_units(text, "devices.M5", "8.0"),
     "device M5 has units 8.0, not a whole number"),
    (lambda text: with_units(text, "devices.M7", '"48"'),
     "device M7 has units '48', not a whole number"),
    (lambda text: with_units(text, "capacitor", 7.5),
     "miller_core_cc: units 7.5 is not a whole number of units"),
    (lambda text: edit(text, "capacitor"), "missing key 'capacitor'"),
    (lambda text: edit(text, "capacitor").replace("kit = ", "capacitor = 15\nkit = "),
     "capacitor is not a table"),
    (lambda text: text.replace('block = "miller_opamp"', 'block = "other_opamp"'),
     "block 'other_opamp' differs from the file name's stem 'miller_opamp'"),
    (lambda text: text.replace('kit = "ihp-sg13g2"', 'kit = "nokit"'), "unknown kit 'nokit'"),
    (lambda text: edit(text, "capacitor", r"(?m)^units = ", "units = = "),
     "block file is not valid TOML"),
])
def test_bad_sized_file_is_refused(tmp_path, change, message):
    path = copy(tmp_path, change(SIZED.read_text()))
    with pytest.raises(HavicError, match=f"miller_opamp.toml: {re.escape(message)}"):
        core.load(path)


def test_reference_must_sit_beside_the_file(tmp_path):
    path = copy(tmp_path, SIZED.read_text(), reference=False)
    with pytest.raises(HavicError, match="miller_opamp.toml: .*beta_ref.toml: block file not found"):
        core.load(path)


def test_file_named_apart_from_its_block_is_refused(tmp_path):
    path = copy(tmp_path, SIZED.read_text(), name="opamp_copy.toml")
    with pytest.raises(HavicError, match="block 'miller_opamp' differs from the file "
                                         "name's stem 'opamp_copy'"):
        core.load(path)


# COMMAND

def test_command_writes_the_committed_netlist(tmp_path):
    result = run_havic("netlist", "designs/miller_opamp.toml", "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "miller_opamp.spice").read_text() == \
        (ROOT / "netlists" / "miller_opamp.spice").read_text()


# ARRAY FILES

def test_committed_array_files_follow_the_sized_file():
    for name, text in core.array_files(SIZED).items():
        assert (ROOT / "designs" / name).read_text() == text, name


def test_array_files_follow_an_edited_count(tmp_path):
    files = core.array_files(copy(tmp_path, with_units(SIZED.read_text(), "capacitor", 7)))
    assert "\nunits = 7\n" in files["miller_core_cc.toml"]


def test_array_files_of_a_bad_sized_file_are_refused(tmp_path):
    path = copy(tmp_path, edit(SIZED.read_text(), "devices.M7C"))
    with pytest.raises(HavicError, match="no device M7C"):
        core.array_files(path)


def test_load_row_shares_a_centroid_with_dummies_at_the_ends():
    grid = core.load_row(7)
    assert grid.count("A") == grid.count("B") == 7
    assert grid.centroid("A") == grid.centroid("B")
    assert grid.rows[0][0] == grid.rows[0][-1] == patterns.DUMMY


@pytest.mark.parametrize("units", [6, 8])
def test_load_row_of_another_count_is_refused(units):
    with pytest.raises(HavicError, match=f"drawn for 7 units a side, not {units}"):
        core.load_row(units)


@pytest.mark.parametrize("units, rows", [(8, 2), (84, 6), (48, 6), (7, 1), (9, 3), (12, 2)])
def test_row_count_prefers_even_rows(units, rows):
    assert core.row_count(units) == rows


def test_single_device_arrays_have_end_dummies_and_no_dummy_rows(tmp_path):
    loaded = core.load(SIZED)
    inner = next(instance.cell for instance in loaded.instances if instance.name == "XCORE")
    for instance in inner.instances:
        if instance.name not in ("XTAIL", "XDRIVE", "XSINK", "XCASCODE", "XLOAD"):
            continue
        for row in instance.cell.pattern.rows:
            assert row[0] == row[-1] == patterns.DUMMY
            assert set(row[1:-1]) - {patterns.DUMMY} and row.count(patterns.DUMMY) <= 3


# LAYOUT RULES OF THE ARRAYS

def array_table(name):
    return tomllib.loads(core.array_files(SIZED)[f"{name}.toml"])


@pytest.mark.parametrize("name, apart, flip", [
    ("miller_core_drive", [["X", "OUT"]], True),
    ("miller_core_cascode", [["OC", "OUT"]], None),
    ("miller_core_sink", None, None),
    ("miller_core_tail", None, None),
    ("miller_core_pair", None, None),
    ("miller_core_load", None, None),
])
def test_arrays_keep_x_and_oc_apart_from_out(name, apart, flip):
    data = array_table(name)
    assert data.get("keep_apart") == apart
    assert data.get("flip_rows") == flip


def test_the_drive_array_of_the_block_flips_its_rows():
    loaded = core.load(SIZED)
    inner = next(instance.cell for instance in loaded.instances if instance.name == "XCORE")
    drive = next(instance.cell for instance in inner.instances if instance.name == "XDRIVE")
    assert drive.flip_rows and drive.keep_apart == [("X", "OUT")]


def test_a_single_row_array_does_not_flip():
    grid = patterns.Pattern([["D", "A", "A", "D"]])
    nets = {"A": {"d": "OUT", "g": "X", "s": "VDD"}}
    assert core.layout_rules(nets, grid) == {"keep_apart": [["X", "OUT"]]}
