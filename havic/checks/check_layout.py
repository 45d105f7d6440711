import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from havic.checks import centroid, extraction, ring_check
from havic.compiler import design
from havic.errors import HavicError
from havic.paths import check_folder, outputs


@dataclass
class Result:
    cell: str
    devices: int = 0
    spread_nm: float = None
    matched: bool = False
    rings: str = ""
    failures: list = field(default_factory=list)


def check_cell(cell, gds, schematic, folder):
    """Extract one built cell and run both checks on it."""
    result = Result(cell=cell.cell, matched=cell.matched)
    try:
        database = extraction.run(cell.kit, gds, schematic, cell.cell, folder)
        extracted = extraction.read(database, cell.cell)
        result.devices = len(extracted.devices)
        failures, result.spread_nm = centroid.check(cell, extracted)
        result.failures += [f"centroid: {text}" for text in failures]
        failures, result.rings = ring_check.check(extracted, gds)
        result.failures += [f"guard ring: {text}" for text in failures]
    except HavicError as error:
        result.failures.append(f"cannot check: {error}")
    return result


def check_all(sources, build, jobs=2):
    cells = [design.load(source) for source in sources]
    build = Path(build)

    def one(cell):
        if cell.primitive in design.PASSIVE_PRIMITIVES:
            # Neither check has anything to judge without a MOS device
            return Result(cell=cell.cell, rings="no MOS device, not checked")
        gds, schematic = outputs(build, cell.cell)
        return check_cell(cell, gds, schematic, check_folder(build, cell.cell))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, cells))


def report(results, seconds):
    lines = [f"{'cell':<36} {'gates':>5} {'spread_nm':>9}  rings"]
    for result in results:
        if result.spread_nm is None:
            spread = "-"
        else:
            spread = f"{result.spread_nm:.1f}" + ("" if result.matched else "*")
        lines.append(f"{result.cell:<36} {result.devices:>5} {spread:>9}  {result.rings}")
    lines.append("* not a matched array, so its spread is not held to 1 dbu")
    return "\n".join(lines + closing("check-layout", results, seconds))


def closing(command, results, seconds):
    """A line for each failure and the verdict line last."""
    failed = [r for r in results if r.failures]
    lines = [f"{command}: {r.cell}: {text}" for r in failed for text in r.failures]
    verdict = "FAIL" if failed else "PASS"
    count = f"{len(failed)} of {len(results)}" if failed else f"{len(results)}"
    noun = "cell" if len(results) == 1 else "cells"
    return lines + [f"{command}: {verdict}, {count} {noun}, {seconds:.0f} s"]


def run(designs, build, jobs):
    start = time.monotonic()
    try:
        results = check_all(designs, build, jobs)
    except HavicError as error:
        print(f"check-layout: FAIL, {error}")
        return 1
    print(report(results, time.monotonic() - start))
    return 1 if any(r.failures for r in results) else 0
