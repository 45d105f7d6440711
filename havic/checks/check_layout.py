import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from havic.checks import block_check, centroid, extraction, ring_check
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
    # A block's matched arrays, each a row of its own in the report
    instances: list = field(default_factory=list)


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


def check_block(block, gds, schematic, build, folder):
    """Extract a flattened copy of a block; check its rings whole and each matched array alone."""
    result = Result(cell=block.block)
    try:
        block_check.has_layout(block)
        sites, result.failures = block_check.placed_arrays(block, build, gds)
        flat = block_check.flatten(gds, block.block, folder,
                                   [inner.block for inner in reversed(block.blocks())])
        database = extraction.run(block.kit, flat, schematic, block.block, folder)
        extracted = extraction.read(database, block.block, block_check.passive_devices(block))
        result.devices = len(extracted.devices)
        failures, result.instances = check_arrays(block, sites, extracted)
        result.failures += failures
        failures, result.rings = ring_check.check(extracted, flat)
        result.failures += [f"guard ring: {text}" for text in failures]
    except HavicError as error:
        result.failures.append(f"cannot check: {error}")
    return result


def check_arrays(block, sites, extracted):
    """Failures of a block's MOS arrays, and a row for each matched one.

    A matched array takes the centroid check on the gates inside its
    outline, in the block's net names. The others only need their number
    of gates there, and so does a placed block, whose arrays its own run
    checks.
    """
    found, failures = block_check.share(extracted, sites)
    rows = []
    for site in sites:
        instance, cell = site.instance, site.instance.cell
        if not block_check.is_mos_array(cell) and not block_check.is_block(cell):
            continue
        devices = found[instance.name]
        if block_check.is_block(cell) or not cell.matched:
            expected = block_check.unit_count(cell)
            if len(devices) != expected:
                failures.append(f"{instance.name}: {len(devices)} gates inside its outline, "
                                f"{cell.cell} has {expected}")
            continue
        part = replace(extracted, cell=f"{block.block}.{instance.name}", devices=devices)
        texts, spread = centroid.check(block_check.in_block_nets(cell, instance), part)
        rows.append(Result(cell=f"{instance.name} {cell.cell}", devices=len(devices),
                           spread_nm=spread, matched=True))
        failures += [f"{instance.name}: centroid: {text}" for text in texts]
    return failures, rows


def check_all(sources, build, jobs=2):
    cells = [block_check.load(source) for source in sources]
    build = Path(build)

    def one(cell):
        if block_check.is_block(cell):
            gds, schematic = outputs(build, cell.block)
            return check_block(cell, gds, schematic, build, check_folder(build, cell.block))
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
        for part in result.instances:
            spread = "-" if part.spread_nm is None else f"{part.spread_nm:.1f}"
            lines.append(f"  {part.cell:<34} {part.devices:>5} {spread:>9}")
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
