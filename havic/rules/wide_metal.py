from dataclasses import dataclass, field

import klayout.db as db

from havic.compiler.gds import read_layout
from havic.compiler.tiler import LAYERS
from havic.errors import HavicError

# Rule, layers, width, run and limit in um
RULES = [
    ("M1.e", ("metal1",), 0.3, 1, 0.22),
    ("M1.f", ("metal1",), 10, 10, 0.6),
    ("Mn.e", ("metal2", "metal3", "metal4", "metal5"), 0.39, 1, 0.24),
    ("Mn.f", ("metal2", "metal3", "metal4", "metal5"), 10, 10, 0.6),
    ("TM2.bR", ("topmetal2",), 5, 50, 5),
]

# Search window as a multiple of the limit
WINDOW = 10


@dataclass
class SpaceClass:
    rule: str
    layer: str
    width_um: float
    run_um: float
    limit_um: float
    smallest_um: float | None = None
    where: tuple | None = None
    failures: list = field(default_factory=list)


def steps(value, dbu, what):
    """A length in database units, refused when it falls between grid points."""
    count = round(value / dbu)
    if abs(count * dbu - value) > 1e-9:
        raise HavicError(f"{what} of {value:g} um is not a whole number of "
                         f"database units of {dbu:g} um")
    return count


def flat(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def facing(metal, result, dbu):
    """Distinct facing pairs of the class, as (space, twice x, twice y) in database units."""
    what = f"{result.rule} on {result.layer}"
    half = steps(result.width_um / 2, dbu, f"{what}: half the width")
    run = steps(result.run_um, dbu, f"{what}: the run")
    window = steps(result.limit_um * WINDOW, dbu, f"{what}: the window")

    # Width filter
    wide = metal.sized(-half).sized(half) & metal

    # Spaces to the wide parts
    # Keep shielding off. With it on, each wide edge shields the metal edge it
    # lies on, and a wide line beside another wide line or across a notch goes
    # unseen. Projection metrics measure only where the two edges face, and
    # the run bound is inclusive, hence one database unit more.
    pairs = metal.separation_check(wide, window, metrics=db.Metrics.Projection,
                                   min_projection=run + 1, shielded=False)

    # A pair of two wide lines comes back once from either side
    found = set()
    for pair in pairs.each():
        box = pair.bbox()
        found.add((pair.distance(), box.left + box.right, box.bottom + box.top))
    return sorted(found)


def measure(gds, cell):
    layout, top = read_layout(gds, cell)
    dbu = layout.dbu
    metals = {}
    results = []
    for rule, layers, width, run, limit in RULES:
        for name in layers:
            if name not in metals:
                metals[name] = flat(layout, top, name)
            result = SpaceClass(rule, name, width, run, limit)
            lowest = steps(limit, dbu, f"{rule} on {name}: the limit")
            for space, x, y in facing(metals[name], result, dbu):
                where = (round(x * dbu / 2, 6), round(y * dbu / 2, 6))
                if result.smallest_um is None:
                    result.smallest_um = round(space * dbu, 6)
                    result.where = where
                if space < lowest:
                    result.failures.append(
                        f"{rule}: {name} space {space * dbu:.3f} um at "
                        f"({where[0]:.3f}, {where[1]:.3f}) um beside a line wider than "
                        f"{width:g} um over a run above {run:g} um, under {limit:g} um")
            results.append(result)
    return results
