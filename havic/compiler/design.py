import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from havic.compiler import pattern as patterns
from havic.errors import HavicError

KITS = ("ihp-sg13g2",)

# Kit devices the compiler can tile, with the PCell that draws each and
# the supply its bulk, dummies and guard ring sit on
MOS_DEVICES = {
    "sg13_lv_nmos": {"pcell": "nmos", "polarity": "n", "rail": "VSS"},
    "sg13_lv_pmos": {"pcell": "pmos", "polarity": "p", "rail": "VDD"},
}

PRIMITIVES = ("mos_array", "diff_pair", "current_mirror")
PASSIVE_PRIMITIVES = {"cmim_array": "cap_cmim", "rppd_array": "rppd"}
TERMINALS = ("d", "g", "s")
# Layout rules of a MOS array, which the tiler follows and the netlister ignores
LAYOUT_KEYS = ("keep_apart", "flip_rows")
NET = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
SCALE = {"u": Decimal(1), "n": Decimal("0.001")}
MIN_WIDTH = Decimal("0.15")
MIN_LENGTH = Decimal("0.13")
# The PCells draw no contacts on a narrower finger off the 10 nm grid
CONTACT_WIDTH = Decimal("0.3")
FINGER_GRID = Decimal("0.01")


def micrometres(text, what):
    """'2u' or '150n' as a Decimal number of micrometres."""
    match = re.fullmatch(r"([0-9]*\.?[0-9]+)([un])", str(text))
    if not match:
        raise HavicError(f"{what} {text!r} is not a size such as '2u' or '150n'")
    return Decimal(match.group(1)) * SCALE[match.group(2)]


def spice_size(value):
    """Micrometres written for SPICE and for the PCells, as '0.5u'."""
    text = format(value.normalize(), "f")
    return f"{text}u"


@dataclass
class Array:
    """What every cell file gives: the cell, its kit device and unit size."""
    cell: str
    source: str
    kit: str
    primitive: str
    device: str
    w: Decimal
    l: Decimal


@dataclass
class Design(Array):
    """A MOS array."""
    ng: int
    pattern: patterns.Pattern
    nets: dict
    generator: str | None = None
    device_order: list | None = None
    keep_apart: list = field(default_factory=list)
    flip_rows: bool = False

    @property
    def matched(self):
        """True when every device of the array must share one centroid."""
        if self.primitive in ("diff_pair", "current_mirror"):
            return True
        return self.generator in ("common_centroid", "centre")

    @property
    def rail(self):
        return MOS_DEVICES[self.device]["rail"]

    @property
    def polarity(self):
        return MOS_DEVICES[self.device]["polarity"]

    @property
    def pcell(self):
        return MOS_DEVICES[self.device]["pcell"]

    @property
    def finger_width(self):
        return self.w / self.ng

    def ports(self):
        """Device nets in label order (drain, gate, source), the rail last."""
        order = []
        for label in self.pattern.labels():
            for terminal in TERMINALS:
                net = self.nets[label][terminal]
                if net not in order and net != self.rail:
                    order.append(net)
        return order + [self.rail]

    def unit_nets(self, label):
        """Drain, gate and source of one unit; a dummy sits on the rail."""
        if label == patterns.DUMMY:
            return {terminal: self.rail for terminal in TERMINALS}
        return self.nets[label]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise HavicError("PDK_ROOT is not set")
    if not Path(root).is_dir():
        raise HavicError(f"PDK_ROOT {root} is not a folder")
    return Path(root)


def kit_folder(kit):
    if kit not in KITS:
        raise HavicError(f"unknown kit {kit!r}; HAVIC builds for {', '.join(KITS)}")
    folder = pdk_root() / kit
    if not folder.is_dir():
        raise HavicError(f"kit {kit} is not installed under PDK_ROOT")
    return folder


def toml_value(value):
    """A value as TOML for a design file that we write."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return format(value, ".4g") if value != 0 else "0.0"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise HavicError(f"cannot write {value!r} to a design file")


def load_with(parse, path, what):
    """Read a TOML file and parse it, with the file's name on every error."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise HavicError(f"{path}: {what} not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise HavicError(f"{path}: {what} is not valid TOML: {error}") from None
    try:
        return parse(data, path)
    except HavicError as error:
        raise HavicError(f"{path}: {error}") from None


def load(path):
    return load_with(parse_design, path, "design file")


def parse_design(data, path):
    if data.get("primitive") == "cmim_array":
        return capacitor_array(data, path)
    if data.get("primitive") == "rppd_array":
        return resistor_array(data, path)
    return from_table(data, path)


def cell_name(path):
    cell = Path(path).stem
    if not NET.match(cell):
        raise HavicError(f"cell name {cell!r}, taken from the file name, is not a plain name")
    return cell


def check_keys(data, required, optional=()):
    unknown = sorted(set(data) - set(required) - set(optional))
    if unknown:
        raise HavicError(f"unknown key {unknown[0]!r}")
    for key in required:
        if key not in data:
            raise HavicError(f"missing key {key!r}")


def from_table(data, path):
    data = dict(data)
    check_keys(data, ("kit", "primitive", "device", "w", "l", "nets"),
               ("ng", "pattern", "pattern_file") + LAYOUT_KEYS)
    common = check_sizes(data, path)
    if ("pattern" in data) == ("pattern_file" in data):
        raise HavicError("give either a pattern table or a pattern_file")
    if "pattern" in data:
        grid = patterns.generate(data["pattern"])
        generator = data["pattern"]["generator"]
        order = list(data["pattern"].get("devices", grid.labels()))
    else:
        grid = patterns.read(path.parent / data["pattern_file"])
        generator = None
        order = grid.labels()
    return with_pattern(data, path, common, grid, generator, order)


def from_grid(data, path, grid, source):
    """A MOS array whose pattern another stage of the compiler chose."""
    data = dict(data)
    check_keys(data, ("kit", "primitive", "device", "w", "l", "nets"), ("ng",) + LAYOUT_KEYS)
    common = check_sizes(data, path)
    made = with_pattern(data, path, common, grid, None, grid.labels())
    made.source = source
    return made


def check_sizes(data, path):
    kit = data["kit"]
    kit_folder(kit)
    if data["primitive"] not in PRIMITIVES:
        raise HavicError(f"unknown primitive {data['primitive']!r}")
    device = data["device"]
    if device not in MOS_DEVICES:
        raise HavicError(f"unknown device {device!r} in kit {kit}")
    cell = cell_name(path)

    w = micrometres(data["w"], "width")
    l = micrometres(data["l"], "length")
    ng = data.get("ng", 1)
    if not isinstance(ng, int) or ng < 1:
        raise HavicError(f"ng {ng!r} is not a whole number of gates")
    if l < MIN_LENGTH:
        raise HavicError(f"length {data['l']} is below the kit's {MIN_LENGTH} um")
    finger = w / ng
    if finger < MIN_WIDTH:
        raise HavicError(f"finger width {finger} um is below the kit's {MIN_WIDTH} um")
    if finger < CONTACT_WIDTH and finger % FINGER_GRID:
        raise HavicError(
            f"finger width {finger} um is under 0.3 um and off the 10 nm grid")
    return cell, kit, device, w, l, ng


def with_pattern(data, path, common, grid, generator, order):
    cell, kit, device, w, l, ng = common
    nets = {}
    for label, table in data["nets"].items():
        if set(table) != set(TERMINALS):
            raise HavicError(f"device {label} needs exactly the nets d, g and s")
        for terminal, net in table.items():
            if not isinstance(net, str) or not NET.match(net):
                raise HavicError(f"device {label} net {terminal} = {net!r} is not a net name")
        nets[label] = dict(table)
    for label in grid.labels():
        if label not in nets:
            raise HavicError(f"pattern device {label} has no nets")
    for label in nets:
        if grid.count(label) == 0:
            raise HavicError(f"device {label} has no unit in the pattern")

    if data["primitive"] == "diff_pair":
        check_diff_pair(grid, nets)
    elif data["primitive"] == "current_mirror":
        check_current_mirror(grid, nets, order)
    used = {net for table in nets.values() for net in table.values()}
    used.add(MOS_DEVICES[device]["rail"])
    apart = kept_apart(data.get("keep_apart", []), used)
    flip = data.get("flip_rows", False)
    if not isinstance(flip, bool):
        raise HavicError(f"flip_rows {flip!r} is neither true nor false")
    if flip and len(grid.rows) < 2:
        raise HavicError("flip_rows needs a pattern of at least two rows")

    return Design(cell=cell, source=path.as_posix(), kit=kit,
                  primitive=data["primitive"], device=device, w=w, l=l, ng=ng,
                  pattern=grid, nets=nets, generator=generator, device_order=order,
                  keep_apart=apart, flip_rows=flip)


def kept_apart(entries, used):
    """Pairs of nets that the tiler keeps off neighbouring tracks and trunks."""
    if not isinstance(entries, list):
        raise HavicError(f"keep_apart {entries!r} is not a list of net pairs")
    pairs = []
    for entry in entries:
        if (not isinstance(entry, list) or len(entry) != 2
                or not all(isinstance(net, str) and NET.match(net) for net in entry)):
            raise HavicError(f"keep_apart entry {entry!r} is not a pair of net names")
        if entry[0] == entry[1]:
            raise HavicError(f"keep_apart pairs {entry[0]} with itself")
        for net in entry:
            if net not in used:
                raise HavicError(f"keep_apart names {net}, which no unit of the array uses")
        pairs.append(tuple(entry))
    return pairs


# PRIMITIVE CHECKS
# Centroids are not compared here. A fault planted in a generator has to
# build, so that the layout's centroid check is the one that catches it.

def shared_net(nets, terminal):
    return len({table[terminal] for table in nets.values()}) == 1


def check_diff_pair(grid, nets):
    if len(nets) != 2:
        raise HavicError(f"a diff_pair needs exactly two devices, not {len(nets)}")
    if not shared_net(nets, "s"):
        raise HavicError("the two devices of a diff_pair need the same source net")
    rows = grid.rows
    edge = rows[0] + rows[-1] + [row[0] for row in rows] + [row[-1] for row in rows]
    if any(label != patterns.DUMMY for label in edge):
        raise HavicError("a diff_pair needs a dummy on every edge unit of its pattern")


def check_current_mirror(grid, nets, order):
    if len(nets) < 2:
        raise HavicError("a current_mirror needs at least two devices")
    if not shared_net(nets, "g"):
        raise HavicError("every device of a current_mirror needs the same gate net")
    if not shared_net(nets, "s"):
        raise HavicError("every device of a current_mirror needs the same source net")
    reference = order[0]
    if nets[reference]["d"] != nets[reference]["g"]:
        raise HavicError(f"the reference {reference} of a current_mirror must be diode "
                         f"connected, with its drain on its gate net {nets[reference]['g']}")
    for number, row in enumerate(grid.rows):
        if row[0] != patterns.DUMMY or row[-1] != patterns.DUMMY:
            raise HavicError(f"a current_mirror needs a dummy at both ends of every "
                             f"row, which row {number} from the bottom lacks")


# PASSIVE ARRAYS

CAPACITOR_MIN_SIDE = Decimal("1.14")
RESISTOR_MIN_WIDTH = Decimal("0.5")
RESISTOR_MIN_LENGTH = Decimal("0.5")
DRAWING_GRID = Decimal("0.005")
STRAPS = ("series", "parallel")
RESISTOR_LABEL = "R"


@dataclass
class PassiveArray(Array):
    units: int


@dataclass
class CapacitorArray(PassiveArray):
    """cap_cmim units on a grid, filled row by row from the bottom left."""
    columns: int
    nets: dict
    pcell = "cmim"
    matched = False

    @property
    def rows(self):
        return -(-self.units // self.columns)

    def places(self):
        """(row, column) of every unit, bottom row first."""
        return [divmod(index, self.columns) for index in range(self.units)]

    def ports(self):
        return [self.nets["top"], self.nets["bottom"]]


@dataclass
class ResistorArray(PassiveArray):
    """rppd units in one row, a dummy at each end, strapped by pattern."""
    strap: str
    nets: dict
    pattern: patterns.Pattern
    pcell = "rppd"
    rail = "VSS"
    matched = False

    def ports(self):
        order = []
        for net in (self.nets["a"], self.nets["b"], self.rail):
            if net not in order:
                order.append(net)
        return order

    def ends(self):
        """Bottom and top net of every unit in column order, dummies on the rail.

        In series the chain climbs the first unit, drops through the second
        and so on, so a and b sit on the bottom row of contacts for an even
        count and at opposite sides for an odd one.
        """
        result = []
        k = 0
        for label in self.pattern.rows[0]:
            if label == patterns.DUMMY:
                result.append((self.rail, self.rail))
                continue
            k += 1
            if self.strap == "parallel":
                result.append((self.nets["a"], self.nets["b"]))
                continue
            low = self.nets["a"] if k == 1 else f"J{k - 1}"
            high = self.nets["b"] if k == self.units else f"J{k}"
            result.append((low, high) if k % 2 else (high, low))
        return result


def passive_common(data, path, primitive, required, optional=()):
    check_keys(data, ("kit", "primitive", "device", "w", "l", "units", "nets") + required,
               optional)
    kit = data["kit"]
    kit_folder(kit)
    device = PASSIVE_PRIMITIVES[primitive]
    if data["device"] != device:
        raise HavicError(f"a {primitive} is built from {device}, not {data['device']!r}")
    w = micrometres(data["w"], "width")
    l = micrometres(data["l"], "length")
    for name, value in (("width", w), ("length", l)):
        if value % DRAWING_GRID:
            raise HavicError(f"{name} {value} um is off the 5 nm drawing grid")
    units = data["units"]
    if not isinstance(units, int) or isinstance(units, bool) or units < 1:
        raise HavicError(f"units {units!r} is not a whole number of units")
    return cell_name(path), kit, device, w, l, units


def array_nets(data, terminals):
    table = data["nets"]
    if not isinstance(table, dict) or set(table) != set(terminals):
        raise HavicError(f"nets needs exactly {' and '.join(terminals)}")
    for terminal, net in table.items():
        if not isinstance(net, str) or not NET.match(net):
            raise HavicError(f"net {terminal} = {net!r} is not a net name")
    if len(set(table.values())) != len(table):
        raise HavicError(f"nets {' and '.join(terminals)} must differ")
    return dict(table)


def capacitor_array(data, path):
    cell, kit, device, w, l, units = passive_common(data, path, "cmim_array", (), ("columns",))
    if min(w, l) < CAPACITOR_MIN_SIDE:
        raise HavicError(f"a cap_cmim side under {CAPACITOR_MIN_SIDE} um breaks MIM.a")
    columns = data.get("columns", math.isqrt(units - 1) + 1)
    if not isinstance(columns, int) or isinstance(columns, bool) or not 1 <= columns <= units:
        raise HavicError(f"columns {columns!r} is not between 1 and the unit count {units}")
    nets = array_nets(data, ("top", "bottom"))
    return CapacitorArray(cell=cell, source=Path(path).as_posix(), kit=kit,
                          primitive="cmim_array", device=device, w=w, l=l,
                          units=units, columns=columns, nets=nets)


def resistor_array(data, path):
    cell, kit, device, w, l, units = passive_common(data, path, "rppd_array", ("strap",))
    if w < RESISTOR_MIN_WIDTH or l < RESISTOR_MIN_LENGTH:
        raise HavicError(f"an rppd unit needs w of at least {RESISTOR_MIN_WIDTH} um "
                         f"and l of at least {RESISTOR_MIN_LENGTH} um")
    if data["strap"] not in STRAPS:
        raise HavicError(f"strap {data['strap']!r} is neither series nor parallel")
    nets = array_nets(data, ("a", "b"))
    if data["strap"] == "series":
        taken = [net for net in nets.values() if re.fullmatch(r"J[0-9]+", net)]
        if taken:
            raise HavicError(f"net {taken[0]} clashes with the names of series junctions")
    row = [patterns.DUMMY] + [RESISTOR_LABEL] * units + [patterns.DUMMY]
    return ResistorArray(cell=cell, source=Path(path).as_posix(), kit=kit,
                         primitive="rppd_array", device=device, w=w, l=l, units=units,
                         strap=data["strap"], nets=nets, pattern=patterns.Pattern([row]))
