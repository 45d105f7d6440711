import klayout.db as db

from havic.compiler.design import MOS_DEVICES
from havic.compiler.gds import read_layout
from havic.compiler.tiler import LAYERS
from havic.errors import HavicError

# Tie that rings each polarity, on the device's rail
TIES = {"n": "ptap", "p": "ntap"}
RINGS = {name: (TIES[device["polarity"]], device["rail"])
         for name, device in MOS_DEVICES.items()}


def regions(layout, top):
    """The kit's tap layers, derived as its LVS deck derives them."""

    def flat(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    activ, gatpoly, psd, nwell = (flat(name) for name in ("activ", "gatpoly", "psd", "nwell"))
    ptap = (activ & psd) - nwell - gatpoly
    ntap = ((activ - psd) & nwell) - gatpoly
    return {"ptap": ptap.merged(), "ntap": ntap.merged(), "nwell": nwell}


def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]


def inner_point(polygon):
    """A point inside the ring's tie, for probing its net."""
    pieces = db.Region(polygon).decompose_convex_to_region()
    box = min((p.bbox() for p in pieces.each()), key=lambda b: (b.bottom, b.left))
    return box.center().x, box.center().y


def check(extraction, gds):
    """Failures of the guard-ring check, and a note of the rings found."""
    cell = extraction.cell
    layout, top = read_layout(gds, cell)
    if abs(layout.dbu - extraction.dbu) > 1e-12:
        raise HavicError(f"{cell}: GDS and extraction differ in database unit")
    found = regions(layout, top)
    wells = list(found["nwell"].each())
    failures = []
    misses = {}
    used = {}
    for device in extraction.devices:
        if device.kind not in RINGS:
            misses.setdefault(f"{device.kind} gates have no guard-ring rule", []).append(device)
            continue
        tie, supply = RINGS[device.kind]
        point = db.Point(device.x, device.y)
        home = None
        if tie == "ntap":
            home = next((w for w in wells if w.inside(point)), None)
            if home is None:
                misses.setdefault(f"{device.kind} gates lie in no n-well", []).append(device)
                continue
        ring = None
        for polygon in found[tie].each():
            if home is not None and not (db.Region(polygon) - db.Region(home)).is_empty():
                continue
            if any(hole.inside(point) for hole in holes(polygon)):
                ring = polygon
                break
        if ring is None:
            where = " in their n-well" if home is not None else ""
            misses.setdefault(f"{device.kind} gates lie inside no closed {tie} ring{where}",
                              []).append(device)
            continue
        used.setdefault((tie, supply, ring.to_s()), ring)
    total = len(extraction.devices)
    for text, devices in misses.items():
        failures.append(f"{len(devices)} of {total} {text}, the first at "
                        f"{devices[0].where(extraction.dbu)}")

    # RING SUPPLIES
    notes = []
    for (tie, supply, _), ring in sorted(used.items(), key=lambda item: item[0][:2]):
        # The kit's substrate layer spans the whole layout, so in a block
        # it covers every n-well's ring as well, on VSS. Layers that cover
        # the ring's inside too are passed over.
        inside = db.Region()
        for hole in holes(ring):
            inside.insert(hole)
        nets = extraction.nets_at(db.Region(ring), inner_point(ring), inside)
        names = sorted(name or anonymous for name, anonymous in nets)
        box = ring.bbox()
        where = (f"({box.left * extraction.dbu:.3f}, {box.bottom * extraction.dbu:.3f}) um")
        if not nets:
            failures.append(f"{tie} ring at {where} is on no extracted net")
        elif len(nets) > 1:
            failures.append(f"{tie} ring at {where} is split over nets {', '.join(names)}")
        elif names != [supply]:
            failures.append(f"{tie} ring at {where} is on net {names[0]}, not on a "
                            f"{supply} label")
        notes.append(f"{tie} on {'/'.join(names) or '-'}")
    # A block holds many rings of one kind, which the note counts
    counts = {note: notes.count(note) for note in notes}
    return failures, ", ".join(note if count == 1 else f"{count} {note}"
                               for note, count in counts.items())
