import os
import re
import shutil
import subprocess
import tempfile
import time
import tomllib
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from havic.checks.check_layout import closing
from havic.compiler.design import kit_folder
from havic.errors import HavicError

DECK = Path("libs.tech/klayout/tech/drc/rule_decks/antenna.drc")
TIMEOUT = 600
ECHOED_CHARACTERS = 300


@dataclass
class Category:
    name: str
    items: int = 0
    first: str = ""


@dataclass
class Result:
    cell: str
    categories: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def errors(self):
        return sum(category.items for category in self.categories)

    def worst(self):
        """The category with the most items, the earliest in the report on a tie."""
        found = [category for category in self.categories if category.items]
        return max(found, key=lambda category: category.items, default=None)


# CELL LIST

def read_config(path):
    path = Path(path)
    if not path.is_file():
        raise HavicError(f"sign-off configuration {path} not found")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise HavicError(f"sign-off configuration {path} is not readable: {error}") from None


def config_with_includes(path, seen=()):
    """The configuration's tables, with those of every file it includes in turn."""
    if str(path) in seen:
        raise HavicError(f"sign-off configuration {path} includes itself")
    tables = [read_config(path)]
    included = tables[0].get("include", [])
    for name in [included] if isinstance(included, str) else included:
        tables += config_with_includes(name, seen + (str(path),))
    return tables


def layout_path(pattern, cell, config):
    # Sign-off expands variables and wildcards in a path, which we do not
    # repeat, so such a path stops the run rather than naming the wrong file
    if "$" in pattern or "*" in pattern:
        raise HavicError(f"{config}: layout {pattern!r} of {cell} holds a variable or a "
                         f"wildcard, which the antenna run does not expand")
    return Path(pattern.replace("{cell}", cell))


def signed_off_cells(config):
    """The kit and each signed-off cell with its layout, None where it has none."""
    tables = config_with_includes(config)
    kits = {table["kit"] for table in tables if "kit" in table}
    if len(kits) != 1:
        raise HavicError(f"{config}: expected one kit over the configuration and its "
                         f"includes, found {len(kits)}")
    layouts = {}
    for table in tables:
        library = table.get("library", {})
        for cell in library.get("cells", []):
            layouts[cell] = library.get("layout", "")
    default = next((t["library"]["layout"] for t in tables
                    if "layout" in t.get("library", {})), "")
    for table in tables:
        for entry in table.get("cell", []):
            if "name" not in entry:
                raise HavicError(f"{config}: a [[cell]] entry has no name")
            layouts[entry["name"]] = entry.get("layout", layouts.get(entry["name"], default))
    if not layouts:
        raise HavicError(f"{config}: names no cell")
    cells = [(cell, layout_path(pattern, cell, config) if pattern else None)
             for cell, pattern in layouts.items()]
    return kits.pop(), cells


# REPORT DATABASE

def category_name(text):
    # KLayout quotes a category path that holds a dot
    text = (text or "").strip()
    if len(text) >= 2 and text[0] == text[-1] == "'":
        return text[1:-1].replace("\\'", "'")
    return text


def place(item):
    """Where an item's first marker lies, as its box in um."""
    value = item.find("values/value")
    if value is None or ":" not in (value.text or ""):
        return "at no given place"
    numbers = [float(n) for n in re.findall(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?",
                                             value.text.split(":", 1)[1])]
    if len(numbers) < 2 or len(numbers) % 2:
        return f"at {value.text.strip()[:80]!r}"
    xs, ys = numbers[0::2], numbers[1::2]
    cell = (item.findtext("cell") or "").strip()
    return (f"spanning ({min(xs):.3f}, {min(ys):.3f}) to ({max(xs):.3f}, {max(ys):.3f}) um "
            f"in cell {cell}")


def read_report(path, cell):
    """Items of each rule category in a report database, in the report's order."""
    path = Path(path)
    if not path.is_file():
        raise HavicError(f"{cell}: antenna report {path} not found")
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, UnicodeDecodeError) as error:
        raise HavicError(f"{cell}: antenna report {path} is not readable: {error}") from None
    if root.tag != "report-database":
        raise HavicError(f"{cell}: antenna report {path} is not a report database "
                         f"but {root.tag!r}")
    top = (root.findtext("top-cell") or "").strip()
    if top != cell:
        raise HavicError(f"{cell}: antenna report {path} is for top cell {top!r}")
    listed, items = root.find("categories"), root.find("items")
    if listed is None or items is None:
        raise HavicError(f"{cell}: antenna report {path} lacks its categories or its items")
    categories = {}
    for entry in listed.findall("category"):
        name = (entry.findtext("name") or "").strip()
        if not name or name in categories:
            raise HavicError(f"{cell}: antenna report {path} has a category without a "
                             f"name or twice the same, {name!r}")
        categories[name] = Category(name)
    if not categories:
        raise HavicError(f"{cell}: antenna report {path} holds no rule category, so the "
                         f"deck ran no rule")
    for number, item in enumerate(items, 1):
        name = category_name(item.findtext("category"))
        if item.tag != "item" or name not in categories:
            raise HavicError(f"{cell}: antenna report {path}: entry {number} of its items "
                             f"names no category of the report, {name!r}")
        category = categories[name]
        if not category.items:
            category.first = place(item)
        category.items += 1
    return list(categories.values())


# DECK RUN

def run_deck(deck, gds, cell, folder, timeout=TIMEOUT):
    """Run the antenna deck on one cell in batch; return the report's path."""
    deck, gds, folder = Path(deck), Path(gds), Path(folder)
    if not deck.is_file():
        raise HavicError(f"{cell}: the kit's antenna deck {deck} is missing")
    if not gds.is_file():
        raise HavicError(f"{cell}: GDS {gds} not found")
    klayout = shutil.which("klayout")
    if klayout is None:
        raise HavicError("klayout is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / f"{cell}.lyrdb"
    report.unlink(missing_ok=True)
    command = [klayout, "-b", "-r", str(deck.resolve()),
               "-rd", f"input={gds.resolve()}", "-rd", f"topcell={cell}",
               "-rd", f"report={report.resolve()}", "-rd", f"log={(folder / 'deck.log').resolve()}",
               "-rd", "run_mode=deep", "-rd", "threads=1"]
    output = folder / "klayout.out"
    # Own temporary folder, as for every klayout run that may load the kit
    with tempfile.TemporaryDirectory(dir=folder, prefix=".tmp-") as temporary:
        try:
            run = subprocess.run(command, capture_output=True, text=True, timeout=timeout,
                                 cwd=folder, env=dict(os.environ, TMPDIR=temporary))
        except subprocess.TimeoutExpired:
            raise HavicError(f"{cell}: the antenna deck did not finish within {timeout} s") \
                from None
    output.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise HavicError(f"{cell}: klayout stopped with exit code {run.returncode}: "
                         + " ".join(run.stderr.split())[-ECHOED_CHARACTERS:])
    if not report.is_file():
        raise HavicError(f"{cell}: the antenna deck wrote no report, see {output}")
    return report


def check_cell(deck, cell, gds, folder, timeout=TIMEOUT):
    result = Result(cell=cell)
    try:
        result.categories = read_report(run_deck(deck, gds, cell, folder, timeout), cell)
    except HavicError as error:
        result.failures.append(f"cannot run: {error}")
        return result
    if result.errors:
        counts = ", ".join(f"{c.name} {c.items}" for c in result.categories if c.items)
        worst = result.worst()
        result.failures.append(f"{result.errors} antenna errors ({counts}), the first "
                               f"{worst.name} marker {worst.first}")
    return result


def check_all(config, out, jobs=2, deck=None, timeout=TIMEOUT):
    """Results of the cells with a layout, and the names of those without one."""
    kit, cells = signed_off_cells(config)
    deck = Path(deck) if deck is not None else kit_folder(kit) / DECK
    drawn = [(cell, gds) for cell, gds in cells if gds is not None]
    if not drawn:
        raise HavicError(f"{config}: names no cell with a layout")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(
            lambda pair: check_cell(deck, pair[0], pair[1], Path(out) / pair[0], timeout), drawn))
    return results, [cell for cell, gds in cells if gds is None]


def report(results, undrawn, seconds):
    lines = [f"{'cell':<36} {'errors':>6}  worst"]
    for result in results:
        if any(text.startswith("cannot run") for text in result.failures):
            lines.append(f"{result.cell:<36} {'-':>6}  not run")
            continue
        worst = result.worst()
        lines.append(f"{result.cell:<36} {result.errors:>6}"
                     + (f"  {worst.name} ({worst.items})" if worst else ""))
    if undrawn:
        lines.append(f"antenna: no layout yet, not run: {', '.join(undrawn)}")
    return "\n".join(lines + closing("antenna", results, seconds))


def run(config, out, jobs=2, deck=None, timeout=TIMEOUT):
    start = time.monotonic()
    try:
        results, undrawn = check_all(config, out, jobs, deck, timeout)
    except HavicError as error:
        print(f"antenna: FAIL, {error}")
        return 1
    print(report(results, undrawn, time.monotonic() - start))
    return 1 if any(r.failures for r in results) else 0
