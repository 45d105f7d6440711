import re
from fractions import Fraction

from havic.errors import HavicError

DUMMY = "D"
LABEL = re.compile(r"^[A-CE-Z]$")


class Pattern:
    """A grid of unit labels, row 0 at the bottom of the layout."""

    def __init__(self, rows):
        rows = [list(row) for row in rows]
        if not rows or not any(rows):
            raise HavicError("pattern is empty")
        width = len(rows[0])
        for number, row in enumerate(rows):
            if len(row) != width:
                raise HavicError(
                    f"pattern row {number} has {len(row)} units, row 0 has {width}")
            for label in row:
                if label != DUMMY and not LABEL.match(label):
                    raise HavicError(
                        f"pattern row {number} holds {label!r}, "
                        "which is neither a device letter nor D")
        self.rows = rows

    @property
    def size(self):
        return len(self.rows), len(self.rows[0])

    def labels(self):
        """Device labels in alphabetical order, dummies left out."""
        return sorted({label for row in self.rows for label in row if label != DUMMY})

    def units(self):
        """Every unit as (row, column, label), bottom row first."""
        return [(r, c, label) for r, row in enumerate(self.rows)
                for c, label in enumerate(row)]

    def count(self, label):
        return sum(row.count(label) for row in self.rows)

    def centroid(self, label):
        """Mean (row, column) of a label's units, as exact fractions."""
        places = [(r, c) for r, c, name in self.units() if name == label]
        if not places:
            raise HavicError(f"pattern has no unit of device {label}")
        return (Fraction(sum(r for r, _ in places), len(places)),
                Fraction(sum(c for _, c in places), len(places)))

    def text(self):
        """The grid as written in a pattern file, top row first."""
        return "".join("".join(row) + "\n" for row in reversed(self.rows))

    def __eq__(self, other):
        return isinstance(other, Pattern) and self.rows == other.rows


def parse(text, source="pattern"):
    """Read a grid written top row first, one character a unit."""
    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(n, line) for n, line in lines if line and not line.startswith("#")]
    if not lines:
        raise HavicError(f"{source}: pattern is empty")
    first, width = lines[0][0], len(lines[0][1])
    for number, line in lines:
        if len(line) != width:
            raise HavicError(f"{source}: line {number} has {len(line)} units, "
                             f"line {first} has {width}")
        for label in line:
            if label != DUMMY and not LABEL.match(label):
                raise HavicError(f"{source}: line {number} holds {label!r}, "
                                 "which is neither a device letter nor D")
    return Pattern(reversed([line for _, line in lines]))


def read(path):
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise HavicError(f"{path}: pattern file not found") from None
    except UnicodeDecodeError:
        raise HavicError(f"{path}: pattern file is not plain text") from None
    return parse(text, str(path))


# GENERATORS

def _check_devices(devices, units):
    if not devices:
        raise HavicError("a generator needs at least one device")
    for label in devices:
        if label == DUMMY or not LABEL.match(label):
            raise HavicError(f"{label!r} cannot name a device")
    if len(set(devices)) != len(devices):
        raise HavicError("a device is named twice")
    if units < 1:
        raise HavicError("every device needs at least one unit")


def interdigitated(devices, units, rows=1):
    """ABAB rows, each device with `units` units in every row."""
    _check_devices(devices, units)
    if rows < 1:
        raise HavicError("an interdigitated pattern needs at least one row")
    row = [devices[i % len(devices)] for i in range(len(devices) * units)]
    return Pattern([list(row) for _ in range(rows)])


def common_centroid(devices, units):
    """Two rows, ABBA over BAAB for two devices, each with `units` units a row.

    A row holds the devices in order and then mirrored, so `units` must be
    even. The second row is the first one with the device order reversed.
    """
    _check_devices(devices, units)
    if units % 2:
        raise HavicError("a common-centroid row needs an even number of units a device")
    half = [label for _ in range(units // 2) for label in devices + devices[::-1]]
    forward = half
    backward = [devices[::-1][devices.index(label)] for label in half]
    return Pattern([backward, forward])


def mirror(devices, units, rows=1):
    """Rows with the reference's units in the centre and mirrored pairs outward.

    `units` gives each device's unit count, the reference first. Every row
    holds the same arrangement, so each count must divide by `rows`.
    """
    if not isinstance(units, list) or len(units) != len(devices):
        raise HavicError("a mirror needs one unit count for every device")
    if not all(isinstance(count, int) for count in units):
        raise HavicError("a mirror's unit counts must be whole numbers")
    _check_devices(devices, min(units, default=0))
    if not isinstance(rows, int) or rows < 1:
        raise HavicError("a mirror pattern needs at least one row")
    for label, count in zip(devices, units):
        if count % rows:
            raise HavicError(f"device {label} has {count} units, "
                             f"which do not divide into {rows} rows")
    per_row = [count // rows for count in units]
    for label, count in zip(devices[1:], per_row[1:]):
        if count % 2:
            raise HavicError(f"device {label} has {count} units a row, an odd count "
                             "that only the reference may have in a symmetric row")

    # Pair j of a device with p pairs sorts at (j + 0.5) / p, ties in device order
    pairs = sorted((Fraction(2 * j + 1, count), i)
                   for i, count in enumerate(per_row[1:], 1)
                   for j in range(count // 2))
    width = sum(per_row)
    start = (width - per_row[0]) // 2
    row = [devices[0]] * width
    for k, (_, i) in enumerate(pairs):
        row[start - 1 - k] = devices[i]
        row[start + per_row[0] + k] = devices[i]
    return Pattern([list(row) for _ in range(rows)])


def centre(devices, side):
    """A side x side square, the first device in the centre unit and the second around it."""
    if not isinstance(devices, list) or len(devices) != 2:
        raise HavicError("a centre pattern needs exactly two devices")
    _check_devices(devices, 1)
    if not isinstance(side, int) or isinstance(side, bool) or side < 3 or side % 2 == 0:
        raise HavicError(f"a centre pattern needs an odd side of at least 3, not {side!r}")
    rows = [[devices[1]] * side for _ in range(side)]
    rows[side // 2][side // 2] = devices[0]
    return Pattern(rows)


def dummy_ring(pattern, width=1):
    """Surround a pattern with `width` units of dummies on every side."""
    rows, columns = pattern.size
    edge = [DUMMY] * (columns + 2 * width)
    body = [[DUMMY] * width + row + [DUMMY] * width for row in pattern.rows]
    return Pattern([list(edge) for _ in range(width)] + body
                   + [list(edge) for _ in range(width)])


def dummy_ends(pattern, width=1):
    """Put `width` dummies at each end of every row, with no dummy rows."""
    return Pattern([[DUMMY] * width + row + [DUMMY] * width for row in pattern.rows])


# Options of a design file's [pattern] table that add dummies
DUMMY_OPTIONS = {"dummy_ring": dummy_ring, "dummy_ends": dummy_ends}

GENERATORS = {
    "interdigitated": interdigitated,
    "common_centroid": common_centroid,
    "mirror": mirror,
    "centre": centre,
}


def generate(spec):
    """Build a pattern from a design file's [pattern] table."""
    spec = dict(spec)
    name = spec.pop("generator", None)
    options = {key: spec.pop(key) for key in DUMMY_OPTIONS if key in spec}
    if len(options) > 1:
        raise HavicError("a pattern takes dummy_ring or dummy_ends, not both")
    for key, width in options.items():
        if not isinstance(width, int) or isinstance(width, bool) or width < 0:
            raise HavicError(f"{key} {width!r} is not a whole number of dummies")
    if name not in GENERATORS:
        raise HavicError(f"unknown pattern generator {name!r}")
    try:
        pattern = GENERATORS[name](**spec)
    except TypeError as error:
        raise HavicError(f"pattern generator {name}: {error}") from None
    for key, width in options.items():
        if width:
            pattern = DUMMY_OPTIONS[key](pattern, width)
    return pattern
