from fractions import Fraction
from itertools import combinations

from havic.compiler.pattern import DUMMY

# Groups of a matched array must share their centroid within this many
# database units
TOLERANCE = 1


def device_key(gate, source, drain):
    """Nets that identify a device. Source and drain swap between fingers."""
    return gate, frozenset((source, drain))


def centroid(devices):
    return (Fraction(sum(d.x for d in devices), len(devices)),
            Fraction(sum(d.y for d in devices), len(devices)))


def spread(groups):
    """Largest distance between two group centroids, with the pair, in database units."""
    worst, pair = Fraction(0), None
    places = {label: centroid(devices) for label, devices in groups.items()}
    for a, b in combinations(sorted(places), 2):
        (ax, ay), (bx, by) = places[a], places[b]
        squared = (ax - bx) ** 2 + (ay - by) ** 2
        if pair is None or squared > worst:
            worst, pair = squared, (a, b)
    return worst, pair


def check(design, extraction):
    """Failures of the centroid check, and the centroid spread in nm."""
    failures = []
    dbu = extraction.dbu
    unit_w = design.w / design.ng

    # DEVICE IDENTITY
    labels = {}
    for label in design.pattern.labels():
        nets = design.nets[label]
        key = device_key(nets["g"], nets["s"], nets["d"])
        if key in labels:
            failures.append(f"devices {labels[key]} and {label} have the same nets, "
                            "so the layout cannot tell them apart")
        labels[key] = label
    groups = {label: [] for label in design.pattern.labels()}
    dummies = []
    for device in extraction.devices:
        if device.kind != design.device:
            failures.append(f"device at {device.where(dbu)} is {device.kind}, "
                            f"not {design.device}")
            continue
        if device.w != unit_w or device.l != design.l:
            failures.append(f"device at {device.where(dbu)} has W {device.w} um and "
                            f"L {device.l} um, not the unit's {unit_w} and {design.l}; "
                            "a merged extraction or a resized unit is refused")
            continue
        if device.shorted:
            dummies.append(device)
            continue
        key = device_key(device.nets["G"], device.nets["S"], device.nets["D"])
        if key not in labels:
            failures.append(f"device at {device.where(dbu)} has gate {device.nets['G']} and "
                            f"source and drain {device.nets['S']}, {device.nets['D']}, "
                            "which no device of the design has")
            continue
        groups[labels[key]].append(device)

    # UNIT COUNTS
    expected = {label: design.pattern.count(label) * design.ng for label in groups}
    expected[DUMMY] = design.pattern.count(DUMMY) * design.ng
    found = {label: len(devices) for label, devices in groups.items()}
    found[DUMMY] = len(dummies)
    for label in sorted(expected):
        if found[label] != expected[label]:
            name = "dummies" if label == DUMMY else f"device {label}"
            failures.append(f"{name}: {found[label]} gates extracted, the pattern has "
                            f"{expected[label]}")

    # ROWS
    rows = {}
    gap = round(float(unit_w) / dbu) // 2
    last = None
    for device in sorted(extraction.devices, key=lambda d: d.y):
        # Rows lie a finger width or more apart, so a unit off its row by a
        # few nm stays in it and the centroid judges the offset
        if last is None or device.y - last > gap:
            row_y = device.y
        rows.setdefault(row_y, []).append(device)
        last = device.y
    pattern_rows, pattern_columns = design.pattern.size
    if len(rows) != pattern_rows:
        failures.append(f"{len(rows)} rows of gates extracted, the pattern has {pattern_rows}")
    for y in sorted(rows):
        row = sorted(rows[y], key=lambda d: d.x)
        if len(row) != pattern_columns * design.ng:
            failures.append(f"row at y {y * dbu:.3f} um has {len(row)} gates, the pattern "
                            f"has {pattern_columns * design.ng}")
        for end in (row[0], row[-1]):
            if not end.shorted:
                failures.append(f"row at y {y * dbu:.3f} um ends in an active gate at "
                                f"{end.where(dbu)}, not a dummy")

    # CENTROIDS
    filled = {label: devices for label, devices in groups.items() if devices}
    squared, pair = spread(filled)
    distance_nm = float(squared) ** 0.5 * dbu * 1000
    if design.matched and pair is not None and squared > TOLERANCE ** 2:
        failures.append(f"devices {pair[0]} and {pair[1]} have centroids "
                        f"{distance_nm:.1f} nm apart, more than {TOLERANCE} database unit")
    return failures, distance_nm
