import math
import sys
from dataclasses import dataclass

from havic.errors import HavicError
from havic.sizing import engine, ngspice, tables

# Scan and bisection of the bias scale, by count
LOWEST_SCALE = 0.2
HIGHEST_SCALE = 2.0
GRID = 36
STEPS = 30


@dataclass
class Bound:
    temp: float
    corner: str
    scale: float
    least_ua: float
    most_ua: float


def unity_gain(sizer, sizing, corner, temp, scale):
    point = sizer.point(sizing, corner, temp, scale)
    if point.failure:
        return None
    return sizer.figures(point)["ugf"]


def least_scale(sizer, sizing, corner, temp, floor):
    """Least bias scale at which the model's unity-gain frequency reaches floor.

    A coarse scan finds the first scale that reaches it, because the model
    loses its headroom at high bias, so the two ends of the range do not
    bracket the answer. Bisection then narrows that step.
    """
    low = LOWEST_SCALE
    high = None
    for step in range(1, GRID + 1):
        scale = LOWEST_SCALE + (HIGHEST_SCALE - LOWEST_SCALE) * step / GRID
        found = unity_gain(sizer, sizing, corner, temp, scale)
        if found is not None and found >= floor:
            high = scale
            break
        low = scale
    if high is None:
        raise HavicError(f"the model does not reach {floor / 1e6:g} MHz at {corner}, "
                         f"{temp:g} C with the bias anywhere up to {HIGHEST_SCALE:g} "
                         "times typical")
    for _ in range(STEPS):
        middle = (low + high) / 2
        found = unity_gain(sizer, sizing, corner, temp, middle)
        if found is None or found < floor:
            low = middle
        else:
            high = middle
    return high


def bounds(sizer, sizing, floor, supply_most):
    """The reference current's window at each temperature of the rows.

    The least current is the TAIL copy's typical current times the largest
    of the corners' least scales at that temperature. The most is the
    current at which the sized op-amp, reference included, draws the supply
    row's maximum, at the corner of that temperature that draws most for
    each microamp of the copy.
    """
    targets = sizer.targets
    typical = sizer.copy_current("tt", 27.0)
    found = []
    for temp in targets.temps:
        scales = {name: least_scale(sizer, sizing, name, temp, floor)
                  for name in targets.corners}
        corner = max(scales, key=lambda name: (scales[name], name))
        scale = scales[corner]
        per_microamp = max(sizer.draw(sizing, name, temp) / sizer.copy_current(name, temp)
                           for name in targets.corners)
        most = supply_most / per_microamp
        found.append(Bound(temp=temp, corner=corner, scale=scale,
                           least_ua=math.ceil(round(typical * scale * 1e8, 4)) / 100,
                           most_ua=math.floor(round(most * 1e8, 4)) / 100))
    return found


def report(found):
    lines = ["| Temperature | Corner that sets the least | Least scale | Least uA | Most uA |",
             "|---|---|---|---|---|"]
    for bound in found:
        lines.append(f"| {bound.temp:g} C | {bound.corner} | {bound.scale:.4f} | "
                     f"{bound.least_ua:.2f} | {bound.most_ua:.2f} |")
    return "\n".join(lines)


def run(design, tables_folder, targets_path, limits=ngspice.LIMITS):
    """havic window: the reference current's window from the op-amp's budget."""
    try:
        targets = engine.read_targets(targets_path, limits)
        spec = engine.read_toml(limits, "limits file")
        floor = float(engine.spec_row(spec, "ugf")["min"]) * 1e6
        supply_most = float(engine.spec_row(spec, "supply_current")["max"]) * 1e-6
        _, sizing = engine.read_design(design, targets)
        sizer = engine.Engine(tables.load(tables_folder), targets)
        found = bounds(sizer, sizing, floor, supply_most)
    except (HavicError, KeyError, TypeError, ValueError) as error:
        print(f"havic: error: {error}", file=sys.stderr)
        return 1
    print(report(found))
    return 0
