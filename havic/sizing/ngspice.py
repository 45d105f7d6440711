import math
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from havic.compiler.design import kit_folder
from havic.errors import HavicError

KIT = "ihp-sg13g2"
LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "opamp.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")
OSDI = ("psp103", "r3_cmc")
# Far above any deck's run time at a slow corner, to stop a hung run
TIMEOUT = 1800

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
# ngspice exits 0 after most of these, and some only warn, such as an
# instance line that it drops, a vector that print cannot find, an .ic or
# .nodeset on a node that the circuit lacks or a voltage source's PWL whose
# time goes back
FAILURES = [re.compile(text, re.IGNORECASE) for text in (
    r"\berror\b",
    r"pperror",
    r"\bfatal\b",
    r"^\s*\.?meas(ure)?\b.*\bfailed",
    r"\baborted\b",
    r"timestep too small",
    r"no such command",
    r"not a valid .* line",
    r"is not available or has zero length",
    r"undefined parameter",
    r"cannot compute",
    r"can't find model",
    r"on non-existent node",
    r"non-increasing pwl time points",
)]


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    cap: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)


def corners(limits=LIMITS):
    """Every [[corner]] of a limits file, by name."""
    limits = Path(limits)
    try:
        with open(limits, "rb") as handle:
            tables = tomllib.load(handle).get("corner", [])
    except FileNotFoundError:
        raise HavicError(f"limits file {limits} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise HavicError(f"{limits}: {error}") from None
    found = {}
    for table in tables:
        name = table.get("name")
        try:
            found[name] = Corner(name=name, process=table["process"],
                                 res=table.get("res", "typ"), cap=table.get("cap", "typ"),
                                 vdd=float(table["vdd"]), temp=float(table["temp"]),
                                 params=dict(table.get("params", {})))
        except (KeyError, TypeError, ValueError) as error:
            raise HavicError(f"{limits}: corner {name!r} is incomplete or garbled: "
                             f"{error}") from None
        where = f"{limits}: corner {name!r}"
        if found[name].process not in PROCESSES:
            raise HavicError(f"{where} has unknown process {found[name].process!r}")
        for kind in ("res", "cap"):
            if getattr(found[name], kind) not in PASSIVE_CORNERS:
                raise HavicError(f"{where} has unknown {kind} corner "
                                 f"{getattr(found[name], kind)!r}")
    return found


def corner(name, limits=LIMITS):
    found = corners(limits)
    if name not in found:
        raise HavicError(f"unknown corner {name!r}; {Path(limits).name} has "
                         f"{', '.join(found) or 'none'}")
    return found[name]


def header(dut, corner, params=None, temp=None):
    """Models, parameters, temperature and DUT as signoff supplies them."""
    models = kit_folder(KIT) / "libs.tech" / "ngspice" / "models"
    values = {"vdd": corner.vdd, **corner.params, **(params or {})}
    return [
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
        ".param " + " ".join(f"{key}={value}" for key, value in values.items()),
        f".temp {corner.temp if temp is None else temp}",
        f".include {Path(dut).resolve()}",
    ]


def spiceinit():
    osdi = kit_folder(KIT) / "libs.tech" / "ngspice" / "osdi"
    return "set num_threads=1\n" + "".join(f"osdi '{osdi / name}.osdi'\n" for name in OSDI)


def figures(text, source):
    """Every 'name = number' line of an ngspice log, refusing garbled values."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise HavicError(f"{source}: cannot read the value of {name} in {line.strip()!r}")
        if name in found:
            raise HavicError(f"{source}: {name} is printed twice")
        found[name] = number
    return found


def run(deck, dut, corner, folder, params=None, temp=None, expect=()):
    """Run one deck on one DUT at one corner in its own folder and return its figures."""
    deck, dut, folder = Path(deck), Path(dut), Path(folder)
    if not isinstance(corner, Corner):
        raise HavicError(f"run takes a Corner, not {corner!r}")
    if not deck.is_file():
        raise HavicError(f"deck {deck} not found")
    if not dut.is_file():
        raise HavicError(f"DUT netlist {dut} not found")
    program = shutil.which("ngspice")
    if program is None:
        raise HavicError("ngspice is not on PATH")
    title, _, body = deck.read_text().partition("\n")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    source = folder / deck.name
    source.write_text("\n".join([title, *header(dut, corner, params, temp), body]))
    log = folder / f"{deck.stem}.log"
    try:
        result = subprocess.run([program, "-b", source.name], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise HavicError(f"{deck.name}: ngspice did not finish within {TIMEOUT} s") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    where = f"{deck.name} at {corner.name}"
    if result.returncode != 0:
        raise HavicError(f"{where}: ngspice stopped with exit code {result.returncode}, "
                         f"see {log}")
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in FAILURES):
            raise HavicError(f"{where}: ngspice reported {line.strip()!r}, see {log}")
    found = figures(result.stdout, where)
    missing = [name for name in expect if name not in found]
    if missing:
        raise HavicError(f"{where}: {', '.join(missing)} not printed, see {log}")
    return found
