import math
import sys
import tomllib
from pathlib import Path

from havic.blocks import block
from havic.compiler import design
from havic.compiler import pattern as patterns
from havic.errors import HavicError

REFERENCE = "beta_ref"
# Folder beside the sized file that holds its floorplan, under the same name
FLOORPLANS = "floorplans"
CORE_PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "VBN", "VBC"]
BLOCK_PORTS = ["VDD", "VSS", "INP", "INN", "OUT"]

# Drain, gate and source of each device of the core
TERMINALS = {
    "M1": ("MIRROR", "INN", "TAIL"),
    "M2": ("X", "INP", "TAIL"),
    "M3": ("MIRROR", "MIRROR", "VDD"),
    "M4": ("X", "MIRROR", "VDD"),
    "M5": ("TAIL", "VBN", "VSS"),
    "M6": ("OUT", "X", "VDD"),
    "M7": ("OC", "VBN", "VSS"),
    "M7C": ("OUT", "VBC", "OC"),
}
DEVICE = {"M1": "sg13_lv_nmos", "M2": "sg13_lv_nmos", "M3": "sg13_lv_pmos",
          "M4": "sg13_lv_pmos", "M5": "sg13_lv_nmos", "M6": "sg13_lv_pmos",
          "M7": "sg13_lv_nmos", "M7C": "sg13_lv_nmos"}

# Instance, cell and the devices it holds, labelled A and B in this order
ARRAYS = [
    ("XPAIR", "miller_core_pair", ["M1", "M2"]),
    ("XLOAD", "miller_core_load", ["M3", "M4"]),
    ("XTAIL", "miller_core_tail", ["M5"]),
    ("XDRIVE", "miller_core_drive", ["M6"]),
    ("XSINK", "miller_core_sink", ["M7"]),
    ("XCASCODE", "miller_core_cascode", ["M7C"]),
]
RESISTOR = ("XRZ", "miller_core_rz", {"a": "X", "b": "RC"})
CAPACITOR = ("XCC", "miller_core_cc", {"top": "OUT", "bottom": "RC"})


def is_sized(data):
    """A sizing engine's output, as opposed to a block file."""
    return isinstance(data, dict) and "devices" in data


def load(path):
    """A block file, or the sizing engine's file of the op-amp."""
    return design.load_with(parse_any, path, "block file")


def parse_any(data, path):
    if is_sized(data):
        return parse_sized(data, path)
    return block.parse_block(data, path)


def load_layout(path):
    """A block file, or the op-amp flattened onto its floorplan for the composer."""
    return design.load_with(parse_layout, path, "block file")


def parse_layout(data, path):
    if not is_sized(data):
        return block.parse_block(data, path)
    return flat_block(parse_sized(data, path), path.parent / FLOORPLANS / path.name)


def flat_block(opamp, plan_path):
    """The core's arrays and the reference in one level, placed by the floorplan.

    The netlist keeps miller_core as a subcircuit, and LVS matches the
    flattened layout against it, so the layout needs no core cell of its own.
    """
    plan = design.load_with(lambda data, _: data, plan_path, "floorplan")
    try:
        design.check_keys(plan, ("layout", "instances"))
    except HavicError as error:
        raise HavicError(f"{plan_path}: {error}") from None
    instances = []
    for instance in opamp.instances:
        if instance.name == "XCORE":
            instances += instance.cell.instances
        else:
            instances.append(instance)
    places = plan["instances"]
    if not isinstance(places, dict):
        raise HavicError(f"{plan_path}: instances is not a table")
    names = [instance.name for instance in instances]
    for name in places:
        if name not in names:
            raise HavicError(f"{plan_path}: instance {name} is not in {opamp.block}, whose "
                             f"instances are {', '.join(names)}")
    laid = []
    for instance in instances:
        entry = places.get(instance.name)
        if not isinstance(entry, dict):
            raise HavicError(f"{plan_path}: instance {instance.name} has no place")
        try:
            design.check_keys(entry, ("place", "orientation"))
        except HavicError as error:
            raise HavicError(f"{plan_path}: instance {instance.name}: {error}") from None
        laid.append(block.Instance(name=instance.name, cell=instance.cell,
                                   nets=dict(instance.nets), place=entry["place"],
                                   orientation=entry["orientation"]))
    return block.Block(block=opamp.block, source=opamp.source, kit=opamp.kit,
                       ports=list(opamp.ports), instances=laid, layout=plan["layout"])


def parse_sized(data, path):
    for key in ("kit", "block", "devices", "capacitor", "resistor"):
        if key not in data:
            raise HavicError(f"missing key {key!r}")
    kit = data["kit"]
    design.kit_folder(kit)
    name = block.plain_name(data["block"], "block name")
    if name != path.stem:
        raise HavicError(f"block {name!r} differs from the file name's stem {path.stem!r}")
    for key in ("devices", "capacitor", "resistor"):
        if not isinstance(data[key], dict):
            raise HavicError(f"{key} is not a table")
    devices = data["devices"]
    for label, kind in DEVICE.items():
        entry = devices.get(label)
        if not isinstance(entry, dict):
            raise HavicError(f"no device {label}")
        if entry.get("device") != kind:
            raise HavicError(f"device {label} is {entry.get('device')!r}, not {kind}")
        units = entry.get("units")
        if not isinstance(units, int) or isinstance(units, bool) or units < 1:
            raise HavicError(f"device {label} has units {units!r}, not a whole number")
    for one, other in (("M1", "M2"), ("M3", "M4")):
        for key in ("w", "l", "units"):
            if devices[one].get(key) != devices[other].get(key):
                raise HavicError(f"{one} and {other} differ in {key}")

    source = path.as_posix()
    folder = path.parent
    instances = []
    for instance, cell, labels in ARRAYS:
        array = mos_cell(cell, source, kit, labels, devices)
        nets = {port: port for port in array.ports()}
        instances.append(block.Instance(name=instance, cell=array, nets=nets))
    for (instance, cell, nets), table, primitive in (
            (RESISTOR, data["resistor"], "rppd_array"),
            (CAPACITOR, data["capacitor"], "cmim_array")):
        array = passive_cell(cell, source, kit, primitive, table, nets)
        instances.append(block.Instance(name=instance, cell=array,
                                        nets={port: port for port in array.ports()}))
    block.check_nets(CORE_PORTS, instances)
    core = block.Block(block="miller_core", source=source, kit=kit, ports=list(CORE_PORTS),
                       instances=instances)

    reference = block.load(folder / f"{REFERENCE}.toml")
    if reference.kit != kit:
        raise HavicError(f"{REFERENCE} is in kit {reference.kit}, not {kit}")
    # The reference's two 4-unit copies serve its own bias bench. In the
    # op-amp their drains sit on VSS, so that they carry no current. The
    # start-up branch's own ground pin, which the bias bench measures, joins
    # VSS too.
    reference_nets = {"VDD": "VDD", "VSS": "VSS", "VSS_START": "VSS", "VBN": "VBN",
                      "VBC": "VBC", "TAIL": "VSS", "SINK": "VSS"}
    if set(reference.ports) != set(reference_nets):
        raise HavicError(f"{REFERENCE} has the ports {' '.join(reference.ports)}, "
                         f"not {' '.join(reference_nets)}")
    top = [
        block.Instance(name="XCORE", cell=core, nets={port: port for port in CORE_PORTS}),
        block.Instance(name="XREF", cell=reference, nets=reference_nets),
    ]
    block.check_nets(BLOCK_PORTS, top)
    return block.Block(block=name, source=source, kit=kit, ports=list(BLOCK_PORTS),
                       instances=top)


# ARRAY RULES
# Single-device arrays take a dummy at each end of every row and no dummy
# rows (DR-19), with an even row count where the units allow it
LOAD_ROW = "DBAABBAADBBAABBAD"
# Nets that no array runs on neighbouring tracks or trunks, because their
# coupling costs the loop's phase margin (DR-17)
KEEP_APART = [("X", "OUT"), ("OC", "OUT")]


def mos_table(cell, kit, labels, devices):
    """The design-file table and pattern grid of one MOS array of the core."""
    first = devices[labels[0]]
    table = {
        "kit": kit,
        "primitive": "mos_array",
        "device": DEVICE[labels[0]],
        "w": first.get("w"),
        "l": first.get("l"),
        "ng": 1,
    }
    nets = {}
    for letter, label in zip("AB", labels):
        drain, gate, source_net = TERMINALS[label]
        nets[letter] = {"d": drain, "g": gate, "s": source_net}
    units = first["units"]
    if labels == ["M1", "M2"]:
        table["primitive"] = "diff_pair"
        grid = patterns.dummy_ring(centroid_rows(units))
    elif len(labels) == 2:
        table["primitive"] = "current_mirror"
        grid = load_row(units)
    else:
        rows = row_count(units)
        table["pattern"] = {"generator": "interdigitated", "devices": ["A"],
                            "units": units // rows, "rows": rows, "dummy_ends": 1}
        grid = patterns.generate(table["pattern"])
    table.update(layout_rules(nets, grid))
    table["nets"] = nets
    return table, grid


def layout_rules(nets, grid):
    """The kept-apart pairs among an array's nets, and whether its rows flip.

    An array whose every gate sits on a kept-apart net flips alternate rows,
    so that two rows share each of that net's gate tracks.
    """
    used = {net for table in nets.values() for net in table.values()}
    apart = [list(pair) for pair in KEEP_APART if set(pair) <= used]
    rules = {"keep_apart": apart} if apart else {}
    kept = {net for pair in apart for net in pair}
    gates = {table["g"] for table in nets.values()}
    if len(grid.rows) > 1 and gates <= kept:
        rules["flip_rows"] = True
    return rules


def load_row(units):
    """M3 and M4 in one row with a dummy at each end and one in the centre.

    Seven units a side cannot share a centroid in a full row. With the
    centre dummy the two halves mirror each other with the devices
    exchanged, and the grouping was chosen so that both sums match.
    """
    if units != LOAD_ROW.count("A"):
        raise HavicError(f"the load's row is drawn for {LOAD_ROW.count('A')} units a side, "
                         f"not {units}")
    return patterns.Pattern([list(LOAD_ROW)])


def mos_cell(cell, source, kit, labels, devices):
    table, grid = mos_table(cell, kit, labels, devices)
    table.pop("pattern", None)
    try:
        return design.from_grid(table, Path(source).with_name(f"{cell}.toml"), grid, source)
    except HavicError as error:
        raise HavicError(f"{cell}: {error}") from None


def centroid_rows(units):
    """Two rows of the repeated ABBA, the second with A and B swapped.

    Each row holds half of each device, and a column's two units always
    belong to both devices, so the centroids coincide for any even count.
    """
    if units % 2:
        raise HavicError(f"the input pair needs an even number of units a side, not {units}")
    forward = ["ABBA"[k % 4] for k in range(units)]
    backward = ["B" if label == "A" else "A" for label in forward]
    return patterns.Pattern([backward, forward])


def row_count(units):
    """The most rows up to the square root that divide the count, even ones first."""
    fitting = [rows for rows in range(1, math.isqrt(units) + 1) if units % rows == 0]
    even = [rows for rows in fitting if rows % 2 == 0]
    return max(even or fitting)


def passive_cell(cell, source, kit, primitive, table, nets):
    data = {key: table.get(key) for key in ("device", "w", "l", "units")}
    data.update(kit=kit, primitive=primitive, nets=dict(nets))
    if primitive == "rppd_array":
        data["strap"] = table.get("strap")
    missing = [key for key, value in data.items() if value is None]
    if missing:
        raise HavicError(f"{cell}: missing key {missing[0]!r}")
    try:
        array = design.parse_design(data, Path(source).with_name(f"{cell}.toml"))
    except HavicError as error:
        raise HavicError(f"{cell}: {error}") from None
    array.source = source
    return array


# ARRAY FILES
# The core's arrays are written out as design files, so that the tiler
# builds them and sign-off judges each one alone at the block's sizes

GENERATED = "# generated by havic core-arrays from {source}; do not edit\n"
PASSIVE = {"XRZ": ("rppd_array", "resistor"), "XCC": ("cmim_array", "capacitor")}


def file_text(source, table):
    lines = [GENERATED.format(source=source).rstrip("\n")]
    plain = {key: value for key, value in table.items() if key != "nets"}
    lines += [f"{key} = {design.toml_value(value)}" for key, value in plain.items()]
    lines += ["", "[nets]"]
    lines += [f"{key} = {design.toml_value(value)}" for key, value in table["nets"].items()]
    return "\n".join(lines) + "\n"


def array_files(path):
    """Every core array's design file, and pattern file where it has one, by name."""
    path = Path(path)
    load(path)
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    kit, devices = data["kit"], data["devices"]
    source = path.name
    files = {}
    for _, cell, labels in ARRAYS:
        table, grid = mos_table(cell, kit, labels, devices)
        if "pattern" not in table:
            name = f"{cell}.pattern"
            table = dict(table)
            nets = table.pop("nets")
            table["pattern_file"] = name
            table["nets"] = nets
            files[name] = GENERATED.format(source=source) + grid.text()
        files[f"{cell}.toml"] = file_text(source, table)
    for instance, cell, nets in (RESISTOR, CAPACITOR):
        primitive, key = PASSIVE[instance]
        entry = data[key]
        table = {"kit": kit, "primitive": primitive}
        table.update({name: entry[name] for name in ("device", "w", "l", "units")})
        if primitive == "rppd_array":
            table["strap"] = entry["strap"]
        table["nets"] = dict(nets)
        files[f"{cell}.toml"] = file_text(source, table)
    return files


def write_arrays(path, out):
    try:
        files = array_files(path)
    except HavicError as error:
        print(f"havic: error: {error}", file=sys.stderr)
        return 1
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (out / name).write_text(text)
    print(f"havic: wrote {len(files)} files of the core's arrays to {out}")
    return 0
