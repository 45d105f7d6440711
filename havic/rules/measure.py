import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from havic.checks import block_check
from havic.checks.check_layout import closing
from havic.errors import HavicError
from havic.paths import outputs
from havic.rules import latchup, wide_metal

RULES = ("M1.e", "M1.f", "Mn.e", "Mn.f", "TM2.bR")


@dataclass
class Result:
    cell: str
    latchup: object = None
    spaces: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    def smallest(self, rule):
        """The smallest space of a rule over its layers, with the layer."""
        found = [(entry.smallest_um, entry.layer) for entry in self.spaces
                 if entry.rule == rule and entry.smallest_um is not None]
        return min(found, default=None)


def measure_cell(cell, gds):
    result = Result(cell=cell)
    try:
        result.latchup = latchup.measure(gds, cell)
        result.failures += [f"LU.b: {text}" for text in result.latchup.failures]
        result.spaces = wide_metal.measure(gds, cell)
        result.failures += [text for entry in result.spaces for text in entry.failures]
    except HavicError as error:
        result.failures.append(f"cannot measure: {error}")
    return result


def measure_block(block, gds):
    """A laid-out block measured whole, as a cell."""
    try:
        block_check.has_layout(block)
    except HavicError as error:
        return Result(cell=block.block, failures=[f"cannot measure: {error}"])
    return measure_cell(block.block, gds)


def measure_all(sources, build):
    results = []
    for item in [block_check.load(source) for source in sources]:
        gds = outputs(Path(build), item.cell)[0]
        if block_check.is_block(item):
            results.append(measure_block(item, gds))
        else:
            results.append(measure_cell(item.cell, gds))
    return results


def figure(value):
    if value is None:
        return "-"
    return "no tie" if math.isinf(value) else f"{value:.3f}"


def report(results, seconds):
    lines = [f"{'cell':<36} {'LU.b_um':>8} " + " ".join(f"{rule:>7}" for rule in RULES)]
    for result in results:
        largest = result.latchup.largest_um if result.latchup else None
        smallest = [result.smallest(rule) for rule in RULES]
        lines.append(f"{result.cell:<36} {figure(largest):>8} "
                     + " ".join(f"{figure(s[0] if s else None):>7}" for s in smallest))
    lines.append("LU.b_um is the largest distance from N+ outside an n-well to a substrate "
                 "tie, the rest the smallest space beside a wide line in um; - is none found")

    # WORST OF EACH CLASS
    measured = [r for r in results if r.latchup is not None]
    worst = max(((r.latchup.largest_um, r.cell) for r in measured
                 if r.latchup.largest_um is not None), default=None)
    if worst is None:
        lines.append("rules: LU.b largest none, no N+ outside an n-well")
    elif math.isinf(worst[0]):
        lines.append(f"rules: LU.b largest unbounded, no substrate tie in {worst[1]}")
    else:
        lines.append(f"rules: LU.b largest {worst[0]:.3f} um in {worst[1]}")
    for rule in RULES:
        found = [(s[0], s[1], r.cell) for r in results if (s := r.smallest(rule))]
        best = min(found, default=None)
        lines.append(f"rules: {rule} smallest " + (f"{best[0]:.3f} um on {best[1]} in {best[2]}"
                                                     if best else "none found"))
    return "\n".join(lines + closing("rules", results, seconds))


def run(designs, build):
    start = time.monotonic()
    try:
        results = measure_all(designs, build)
    except HavicError as error:
        print(f"rules: FAIL, {error}")
        return 1
    print(report(results, time.monotonic() - start))
    return 1 if any(r.failures for r in results) else 0
