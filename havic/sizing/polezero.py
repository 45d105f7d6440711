import cmath
import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from havic.compiler.design import kit_folder
from havic.errors import HavicError

SUBCIRCUIT = "miller_opamp"
PORTS = ("VDD", "VSS", "INP", "INN", "OUT")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")
MOS_MODELS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
SIZES = {"mos": {"w", "l", "ng"}, "cap_cmim": {"w", "l"}, "rppd": {"w", "l", "b"}}
NODE_COUNT = {"mos": 4, "cap_cmim": 2, "rppd": 3}
OSDI = ("psp103", "r3_cmc")
TIMEOUT = 300

# Follower testbench nodes of the cell's ports
FOLLOWER = {"VDD": "vdd", "VSS": "0", "INP": "inp", "INN": "out", "OUT": "out"}

FREQUENCIES = (1e3, 1e5, 1e7, 1e8, 3e8)
GAIN_TOLERANCE_DB = 0.5
PHASE_TOLERANCE_DEG = 3.0
# Loop open for AC and closed for DC in the transistor-level testbench
FEED_INDUCTANCE = 1e12
FEED_CAPACITANCE = 1.0
# Admittances of the passive units are read at this frequency
PASSIVE_FREQUENCY = 1e6

# A pole counts as right-half-plane when its real part exceeds this share
# of its magnitude, which leaves room for ngspice's rounding of real roots
RIGHT_HALF_TOLERANCE = 1e-6
PERTURBATION = 0.1
# A tag stands only when its root moves at least twice as far, in log
# frequency, as any other root does under the same perturbation
AMBIGUITY = 2.0

OP_VALUES = ("ids", "gm", "gmb", "gds", "vgs", "vds", "vth", "vdss",
             "cgg", "cgs", "cgd", "cgb", "cdd", "cdg", "cds", "cdb", "css", "csg", "csd", "csb",
             "cbb", "cbg", "cbd", "cbs", "cgsol", "cgdol", "cjs", "cjd", "lp_cgbov", "nf")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
PRINTED = re.compile(r"^(\S+) = (\S+)$")
ROOT = re.compile(r"^(pole|zero)\((\d+)\) = (\S+?),\s*(\S+)$")
MARKER = "pzmarker"
MARKED = re.compile(rf"^{MARKER} = 0(\.0+)?(e\+00)?$")
# Lines ngspice prints around a run that carry no result
QUIET = [re.compile(pattern) for pattern in (
    r"^$",
    r"^Note: No compatibility mode selected!$",
    r"^Circuit: .*$",
    r"^Doing analysis at TEMP = \S+ and TNOM = \S+$",
    r"^Using (SPARSE 1\.3|KLU) as Direct Linear Solver$",
    r"^No\. of Data Rows : \d+$",
    r"^Note: Simulation executed from \.control section$",
    # Progress line of a run that takes more than a moment; pz has no sweep
    r"^Reference value :\s+nan$",
)]


def spice_number(text, what):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise HavicError(f"{what}: {text!r} is not a number")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


@dataclass(frozen=True)
class Corner:
    """A kit corner with the follower's conditions."""
    process: str = "tt"
    resistor: str = "typ"
    capacitor: str = "typ"
    vdd: float = 1.2
    temperature: float = 27.0
    vcm: float = 0.6
    cload: float = 2e-12
    kit: str = "ihp-sg13g2"

    def models(self):
        return kit_folder(self.kit) / "libs.tech" / "ngspice"

    def libraries(self):
        """The .lib lines of the corner, each section checked in its file."""
        for value, allowed, what in ((self.process, PROCESSES, "process"),
                                     (self.resistor, PASSIVE_CORNERS, "resistor corner"),
                                     (self.capacitor, PASSIVE_CORNERS, "capacitor corner")):
            if value not in allowed:
                raise HavicError(f"{what} {value!r} is none of {', '.join(allowed)}")
        lines = []
        for name, section in (("cornerMOSlv.lib", f"mos_{self.process}"),
                              ("cornerRES.lib", f"res_{self.resistor}"),
                              ("cornerCAP.lib", f"cap_{self.capacitor}")):
            path = self.models() / "models" / name
            if not path.is_file():
                raise HavicError(f"the kit's model file {path} is missing")
            if not re.search(rf"^\.lib\s+{section}\s*$", path.read_text(),
                             re.IGNORECASE | re.MULTILINE):
                raise HavicError(f"{path} has no section {section}")
            lines.append(f".lib {path} {section}")
        return lines

    def describe(self):
        return (f"mos_{self.process} res_{self.resistor} cap_{self.capacitor}, "
                f"{self.vdd:g} V, {self.temperature:g} C")


# NETLIST

@dataclass(frozen=True)
class Element:
    """One line of the cell: a kit device or an ideal source."""
    name: str
    kind: str
    nodes: tuple
    model: str = ""
    sizes: tuple = ()
    value: float = 0.0

    def size(self, key, default=None):
        return dict(self.sizes).get(key, default)


@dataclass
class Circuit:
    source: Path
    elements: list

    def nodes(self):
        return {node for element in self.elements for node in element.nodes}

    def of_kind(self, *kinds):
        return [element for element in self.elements if element.kind in kinds]

    def element(self, name):
        for element in self.elements:
            if element.name == name.upper():
                return element
        raise HavicError(f"{self.source}: no instance {name}")


def logical_lines(text):
    """Lines with continuations joined and comments dropped, each with its line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise HavicError(f"line {number}: continuation without a line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_element(tokens, where):
    name = tokens[0].upper()
    letter = name[0]
    if letter in "IV":
        rest = tokens[1:]
        if len(rest) == 4 and rest[2].lower() == "dc":
            rest = rest[:2] + rest[3:]
        if len(rest) != 3:
            raise HavicError(f"{where}: a source takes two nodes and a DC value only")
        kind = "current" if letter == "I" else "voltage"
        return Element(name, kind, tuple(node.upper() for node in rest[:2]),
                       value=spice_number(rest[2], where))
    if letter != "X":
        raise HavicError(f"{where}: {name} is neither a kit device nor an ideal I or V source")
    positional = [token for token in tokens[1:] if "=" not in token]
    assigned = [token.split("=", 1) for token in tokens[1:] if "=" in token]
    if not positional:
        raise HavicError(f"{where}: {name} names no model")
    model = positional[-1].lower()
    kind = "mos" if model in MOS_MODELS else model
    if kind not in SIZES:
        raise HavicError(f"{where}: {name} uses {model}, which is not sg13_lv_nmos, "
                         f"sg13_lv_pmos, cap_cmim or rppd")
    nodes = tuple(node.upper() for node in positional[:-1])
    if len(nodes) != NODE_COUNT[kind]:
        raise HavicError(f"{where}: {name} has {len(nodes)} nodes, {model} takes "
                         f"{NODE_COUNT[kind]}")
    sizes = {}
    for key, value in assigned:
        key = key.lower()
        if key not in SIZES[kind]:
            raise HavicError(f"{where}: {name} sets {key}, which is not read for {model}")
        sizes[key] = spice_number(value, where)
    for key in ("w", "l"):
        if key not in sizes:
            raise HavicError(f"{where}: {name} gives no {key}")
    if kind == "mos":
        fingers = sizes.setdefault("ng", 1)
        if fingers != int(fingers) or fingers < 1:
            raise HavicError(f"{where}: {name} has ng={fingers:g}, not a whole number")
        sizes["ng"] = int(fingers)
        kind = "nmos" if model == "sg13_lv_nmos" else "pmos"
    return Element(name, kind, nodes, model, tuple(sorted(sizes.items())))


def read_circuit(path):
    """The elements of `.subckt miller_opamp` in a netlist file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise HavicError(f"{path}: netlist not found") from None
    elements, inside, found, closed = [], False, False, False
    for number, line in logical_lines(text):
        tokens = line.split()
        where = f"{path.name} line {number}"
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if inside or found or len(tokens) < 2 or tokens[1].lower() != SUBCIRCUIT:
                raise HavicError(f"{where}: only one .subckt {SUBCIRCUIT} is read")
            if tuple(token.upper() for token in tokens[2:]) != PORTS:
                raise HavicError(f"{where}: the ports must be {' '.join(PORTS)}")
            inside = found = True
        elif keyword == ".ends":
            if not inside:
                raise HavicError(f"{where}: .ends without .subckt")
            inside, closed = False, True
        elif keyword == ".end" and not inside:
            continue
        elif not inside:
            raise HavicError(f"{where}: {tokens[0]} outside .subckt {SUBCIRCUIT} is not read")
        else:
            element = parse_element(tokens, where)
            if any(other.name == element.name for other in elements):
                raise HavicError(f"{where}: {element.name} appears twice")
            elements.append(element)
    if not found:
        raise HavicError(f"{path}: no .subckt {SUBCIRCUIT}")
    if not closed:
        raise HavicError(f"{path}: .subckt {SUBCIRCUIT} has no .ends")
    if not any(element.kind in ("nmos", "pmos") for element in elements):
        raise HavicError(f"{path}: .subckt {SUBCIRCUIT} holds no MOS device")
    return Circuit(path, elements)


# NGSPICE

def run_ngspice(deck, folder, name, corner=None):
    """Run one deck in batch mode on one thread; return what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    setup = ["set num_threads=1"]
    if corner is not None:
        for model in OSDI:
            path = corner.models() / "osdi" / f"{model}.osdi"
            if not path.is_file():
                raise HavicError(f"the kit's compiled model {path} is missing")
            setup.append(f"osdi '{path}'")
    (folder / ".spiceinit").write_text("\n".join(setup) + "\n")
    (folder / f"{name}.cir").write_text(deck)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise HavicError("ngspice is not on PATH")
    try:
        run = subprocess.run([ngspice, "-b", f"{name}.cir"], cwd=folder, capture_output=True,
                             text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise HavicError(f"{folder / name}.cir: ngspice did not finish within {TIMEOUT} s") \
            from None
    output = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(output)
    if run.returncode != 0:
        raise HavicError(f"{folder / name}.cir: ngspice stopped with exit code "
                         f"{run.returncode}, see {name}.log")
    return output


def printed_values(output):
    """Every `name = value` line, names in lower case."""
    values = {}
    for line in output.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return values


def lookup(values, vector, log):
    if vector not in values or not math.isfinite(values[vector]):
        raise HavicError(f"ngspice printed no value for {vector}, see {log}")
    return values[vector]


# OPERATING POINT

@dataclass
class OperatingPoint:
    devices: dict
    nodes: dict
    supply_current: float


def bench_node(node, ports):
    return ports[node] if node in ports else f"xdut.{node.lower()}"


def device_vector(element, value):
    return f"@n.xdut.{element.name.lower()}.{MOS_MODELS[element.model]}[{value}]"


def operating_point(circuit, corner, folder):
    """Op values of every MOS and the node voltages of the unity follower."""
    nodes = sorted(circuit.nodes())
    prints = [f"v({bench_node(node, FOLLOWER)})" for node in nodes if FOLLOWER.get(node) != "0"]
    prints.append("i(vsupply)")
    for element in circuit.of_kind("nmos", "pmos"):
        prints += [device_vector(element, value) for value in OP_VALUES]
    deck = "\n".join([
        "* unity follower at its operating point",
        *corner.libraries(),
        f".include {circuit.source.resolve()}",
        f".temp {corner.temperature}",
        f"VSUPPLY vdd 0 {corner.vdd}",
        f"VCOMMON inp 0 {corner.vcm}",
        f"XDUT vdd 0 inp out out {SUBCIRCUIT}",
        f"CLOAD out 0 {corner.cload}",
        ".control", "set numdgt=10", "op",
        *[f"print {vector}" for vector in prints],
        ".endc", ".end", ""])
    output = run_ngspice(deck, folder, "operating_point", corner)
    values = printed_values(output)
    log = Path(folder) / "operating_point.log"
    voltages = {}
    for node in nodes:
        bench = bench_node(node, FOLLOWER)
        voltages[node] = 0.0 if bench == "0" else lookup(values, f"v({bench})", log)
    devices = {}
    for element in circuit.of_kind("nmos", "pmos"):
        devices[element.name] = {value: lookup(values, device_vector(element, value), log)
                                 for value in OP_VALUES}
    return OperatingPoint(devices, voltages, -lookup(values, "i(vsupply)", log))


# PASSIVES

def passive_values(circuit, corner, point, folder):
    """Resistance of each rppd unit and capacitance of each cap_cmim unit at the corner.

    Each unit is simulated alone, with its terminals held at their voltages
    in the follower, and its value is read from its admittance in a
    small-signal run, so that the corner, the temperature and the bias
    all count.
    """
    units = circuit.of_kind("rppd", "cap_cmim")
    if not units:
        return {}
    lines = ["* passive units at their operating voltages", *corner.libraries(),
             f".temp {corner.temperature}"]
    prints = []
    for element in units:
        sizes = " ".join(f"{key}={value:.6g}" for key, value in element.sizes)
        copy = element.name.lower()
        nets = []
        for index, node in enumerate(element.nodes):
            alternating = " ac 1" if index == 0 else ""
            lines.append(f"V{copy}_{index} {copy}_{index} 0 dc {point.nodes[node]:.9g}"
                         f"{alternating}")
            nets.append(f"{copy}_{index}")
        lines.append(f"X{copy} {' '.join(nets)} {element.model} {sizes}")
        prints += [f"real(i(v{copy}_1))", f"imag(i(v{copy}_1))"]
    lines += [".control", "set numdgt=10", f"ac lin 1 {PASSIVE_FREQUENCY} {PASSIVE_FREQUENCY}",
              *[f"print {vector}" for vector in prints], ".endc", ".end", ""]
    output = run_ngspice("\n".join(lines), folder, "passives", corner)
    values = printed_values(output)
    log = Path(folder) / "passives.log"
    found = {}
    for element in units:
        # Far-end current with the near end driven. ngspice counts a source's
        # current from its positive node through it, so the unit takes the negative
        copy = element.name.lower()
        across = -complex(lookup(values, f"real(i(v{copy}_1))", log),
                          lookup(values, f"imag(i(v{copy}_1))", log))
        if element.kind == "cap_cmim":
            found[element.name] = -across.imag / (2 * math.pi * PASSIVE_FREQUENCY)
        elif across.real < 0:
            found[element.name] = -1 / across.real
        else:
            raise HavicError(f"{element.name}: the rppd unit conducts no current across it")
    return found


# LINEAR NETLIST

@dataclass(frozen=True)
class Part:
    name: str
    nodes: tuple
    value: float

    def line(self):
        return f"{self.name} {' '.join(self.nodes)} {self.value:.10g}"


@dataclass
class Linearisation:
    parts: list
    replica: float = 0.0

    def text(self):
        return "\n".join(part.line() for part in self.parts) + "\n"

    def capacitance(self, net):
        """Total capacitance of the capacitors on a net."""
        return sum((part.value for part in self.parts
                    if part.name.startswith("C") and net in part.nodes), 0.0)


def lumped_capacitances(values):
    # PSP103's cgs, cgd, cgb, cbd and cbs are the intrinsic charge
    # derivatives alone. The overlaps cgsol and cgdol, the junctions cjs and
    # cjd and the gate-bulk overlap, nf times lp_cgbov, which no op value
    # reports, come on top. The gate-side capacitors take the gate row and
    # the bulk-side ones the bulk row, so the gate and bulk charges are exact,
    # and the transcapacitances carry what the drain and bulk rows miss
    return {
        "GS": values["cgs"] + values["cgsol"],
        "GD": values["cgd"] + values["cgdol"],
        "GB": values["cgb"] + values["nf"] * values["lp_cgbov"],
        "DB": values["cbd"] + values["cjd"],
        "SB": values["cbs"] + values["cjs"],
    }


def transcapacitances(values, drain, gate, source, bulk):
    """Currents s K (v_x - v_y) that the lumped capacitors miss, by the row they enter.

    The drain row lacks cm = cdg - cgd, cmb = cdb - cbd and the small
    drain-source term csd. The bulk row lacks cmx = cbg - cgb. Each row's
    current leaves through the source, which keeps every column's sum at zero.
    """
    return {
        "D": (drain, source, [(gate, source, -(values["cdg"] - values["cgd"])),
                              (bulk, source, -(values["cdb"] - values["cbd"])),
                              (drain, source, values["csd"])]),
        "B": (bulk, source, [(bulk, gate, values["cbg"] - values["cgb"])]),
    }


def linearise(circuit, point, passives):
    """A linear netlist of the cell at its operating point, with the cell's node names."""
    parts = []
    cell_nodes = circuit.nodes()

    def add(name, nodes, value):
        if nodes[0] != nodes[1]:
            parts.append(Part(name, nodes, value))

    def auxiliary(name):
        if name in cell_nodes:
            raise HavicError(f"{circuit.source}: net {name} clashes with a node of the "
                             f"linear netlist")
        return name

    # Identical units in parallel go in as one device of summed values,
    # which keeps the pole-zero run small for arrays of many units
    groups = {}
    for element in circuit.elements:
        if element.kind in ("nmos", "pmos"):
            key = (element.kind, element.model, element.nodes, tuple(sorted(element.sizes)))
            groups.setdefault(key, []).append(element.name)
    merged = {names[0]: len(names) for names in groups.values()}

    for element in circuit.elements:
        name = element.name
        if element.kind in ("nmos", "pmos"):
            if name not in merged:
                continue
            drain, gate, source, bulk = element.nodes
            # Work from one unit and scale the elements. Scaling the op values
            # instead would count nf times lp_cgbov once per unit squared, 44 fF
            # too much on the gate of 84 units of 2u/0.3u
            count = merged[name]
            values = point.devices[name]
            add(f"GM_{name}", (drain, source, gate, source), count * values["gm"])
            add(f"GMB_{name}", (drain, source, bulk, source), count * values["gmb"])
            add(f"GDS_{name}", (drain, source, drain, source), count * values["gds"])
            terminals = {"G": gate, "D": drain, "S": source, "B": bulk}
            for pair, value in lumped_capacitances(values).items():
                add(f"C{pair}_{name}", (terminals[pair[0]], terminals[pair[1]]), count * value)
            # Each transcapacitance is a capacitor from a copy of its control
            # voltage to a 0 V sense source, whose current an F source carries
            # into the row, because ngspice's pz takes no s-dependent source
            for row, (start, end, terms) in transcapacitances(values, *element.nodes).items():
                if start == end:
                    continue
                sense = auxiliary(f"QS_{name}_{row}")
                parts.append(Part(f"VQS_{name}_{row}", (sense, "0"), 0.0))
                for index, (plus, minus, value) in enumerate(terms, 1):
                    if plus == minus or value == 0:
                        continue
                    copy = auxiliary(f"QS_{name}_{row}{index}")
                    parts.append(Part(f"EQS_{name}_{row}{index}", (copy, "0", plus, minus),
                                      math.copysign(1.0, value)))
                    parts.append(Part(f"CQS_{name}_{row}{index}", (copy, sense),
                                      count * abs(value)))
                parts.append(Part(f"FQS_{name}_{row}", (start, end, f"VQS_{name}_{row}"), 1.0))
        elif element.kind == "rppd":
            # Only the resistance goes in. The kit's unit also holds about
            # 0.3 fF from each end to its bulk (1 x 4 um, typical corner),
            # which adds pole-zero pairs near 200 GHz that move with the
            # resistor almost as far as the nulling zero and would make its tag
            # ambiguous. The AC comparison judges the omission
            add(f"R_{name}", element.nodes[:2], passives[name])
        elif element.kind == "cap_cmim":
            add(f"C_{name}", element.nodes, passives[name])
        elif element.kind == "voltage":
            add(f"V_{name}", element.nodes, 0.0)
    linear = Linearisation(series_joined(parts))
    # The gates on INN load OUT once the loop closes; a cap from INN to OUT vanishes then
    linear.replica = sum(part.value for part in parts if part.name.startswith("C")
                         and "INN" in part.nodes and "OUT" not in part.nodes)
    return linear


def series_joined(parts):
    """Resistors in series joined as one, named after the first, where only they touch a net.

    ngspice's pz loses its way on nets that only two resistors touch. On
    the core with Rz as a chain of 10 rppd units it returned 98 poles, 60 of
    them in the right half plane from 0.04 Hz up, where the matrices of the
    same netlist hold seven, all in the left half plane. Joined, the same
    run gives those seven.
    """
    parts = list(parts)
    while True:
        touching = {}
        for index, part in enumerate(parts):
            for node in set(part.nodes):
                touching.setdefault(node, []).append(index)
        inner = [node for node, users in touching.items() if node not in PORTS + ("0",)
                 and len(users) == 2 and all(parts[user].name.startswith("R_") and
                                             len(parts[user].nodes) == 2 for user in users)]
        if not inner:
            return parts
        first, second = touching[inner[0]]
        ends = [node for index in (first, second) for node in parts[index].nodes
                if node != inner[0]]
        if ends[0] == ends[1]:
            raise HavicError(f"two resistors close a loop on net {ends[0]} alone")
        joined = Part(parts[first].name, tuple(ends), parts[first].value + parts[second].value)
        parts = [joined if index == first else part for index, part in enumerate(parts)
                 if index != second]


def linear_bench(title, text, corner, replica, extra=()):
    return [
        f"* {title}",
        text.rstrip("\n"),
        "VBENCH_VDD VDD 0 0",
        "VBENCH_VSS VSS 0 0",
        "VBENCH_INP INP 0 0",
        "VBENCH_INN INN 0 dc 0 ac 1",
        f"CBENCH_LOAD OUT 0 {corner.cload:.10g}",
        f"CBENCH_REPLICA OUT 0 {replica:.10g}",
        *extra,
    ]


# AC COMPARISON

def ac_response(bench, folder, name, corner, frequencies):
    """v(OUT)/v(INN) of a testbench at each frequency."""
    lines = [*bench, ".control", "set numdgt=10"]
    for frequency in frequencies:
        lines += [f"ac lin 1 {frequency:.10g} {frequency:.10g}", "let loop = v(out)/v(inn)",
                  "print real(loop)", "print imag(loop)"]
    lines += [".endc", ".end", ""]
    output = run_ngspice("\n".join(lines), folder, name, corner)
    real = re.findall(r"^real\(loop\) = (\S+)$", output, re.MULTILINE)
    imaginary = re.findall(r"^imag\(loop\) = (\S+)$", output, re.MULTILINE)
    if len(real) != len(frequencies) or len(imaginary) != len(frequencies):
        raise HavicError(f"{name}: ngspice printed {min(len(real), len(imaginary))} of "
                         f"{len(frequencies)} AC points, see {name}.log")
    try:
        points = [complex(float(a), float(b)) for a, b in zip(real, imaginary)]
    except ValueError:
        raise HavicError(f"{name}: an AC point is not a number, see {name}.log") from None
    if not all(math.isfinite(abs(point)) and point != 0 for point in points):
        raise HavicError(f"{name}: an AC point is zero or not finite, see {name}.log")
    return points


def decibels(value):
    return 20 * math.log10(abs(value))


def degrees(value):
    return math.degrees(cmath.phase(value))


def judge(frequencies, expected, found, what):
    """Refuse the first frequency where gain or phase differ beyond the limits."""
    for frequency, left, right in zip(frequencies, expected, found, strict=True):
        if not all(value != 0 and math.isfinite(abs(value)) for value in (left, right)):
            raise HavicError(f"{what} at {frequency:.6g} Hz: a response is zero or not finite")
        gain = decibels(right) - decibels(left)
        phase = (degrees(right) - degrees(left) + 180) % 360 - 180
        if abs(gain) > GAIN_TOLERANCE_DB or abs(phase) > PHASE_TOLERANCE_DEG:
            raise HavicError(
                f"{what} at {frequency:.6g} Hz: {decibels(left):.3f} dB {degrees(left):.2f} deg "
                f"against {decibels(right):.3f} dB {degrees(right):.2f} deg, limits "
                f"{GAIN_TOLERANCE_DB} dB and {PHASE_TOLERANCE_DEG} deg")


def transistor_bench(circuit, corner, replica):
    # The loop closes for DC through a large inductor from OUT to INN, and
    # the AC reaches INN through a large capacitor
    return [
        "* loop gain of the transistor-level follower, open for AC",
        *corner.libraries(),
        f".include {circuit.source.resolve()}",
        f".temp {corner.temperature}",
        f"VSUPPLY vdd 0 {corner.vdd}",
        f"VCOMMON inp 0 {corner.vcm}",
        f"XDUT vdd 0 inp inn out {SUBCIRCUIT}",
        f"LFEED out inn {FEED_INDUCTANCE:g}",
        f"CFEED drive inn {FEED_CAPACITANCE:g}",
        "VDRIVE drive 0 dc 0 ac 1",
        f"CLOAD out 0 {corner.cload:.10g}",
        f"CREPLICA out 0 {replica:.10g}",
    ]


def compare_ac(circuit, corner, text, replica, folder, frequencies=FREQUENCIES):
    """Loop gain of the transistor level and of a linear netlist at each frequency.

    Both testbenches carry the same load and replica on OUT. Returns the
    frequencies with both responses, or refuses the linear netlist.
    """
    simulated = ac_response(transistor_bench(circuit, corner, replica), folder,
                            "ac_transistor", corner, frequencies)
    written = ac_response(linear_bench("loop gain of the linear netlist", text, corner, replica),
                          folder, "ac_linear", None, frequencies)
    judge(frequencies, simulated, written, "the linear netlist departs from the transistor level")
    return list(zip(frequencies, simulated, written))


# POLE-ZERO ANALYSIS

def parse_pole_zero(output):
    """Poles and zeros of one ngspice pz run in Hz; refuse anything it cannot read."""
    roots = {"pole": {}, "zero": {}}
    marks = 0
    for line in output.splitlines():
        line = line.strip()
        match = ROOT.match(line)
        if match:
            kind, index = match.group(1), int(match.group(2))
            try:
                value = complex(float(match.group(3)), float(match.group(4)))
            except ValueError:
                raise HavicError(f"pz: {line!r} holds no number") from None
            if not (math.isfinite(value.real) and math.isfinite(value.imag)):
                raise HavicError(f"pz: {line!r} is not finite")
            if index in roots[kind]:
                raise HavicError(f"pz: {kind}({index}) is printed twice")
            roots[kind][index] = value / (2 * math.pi)
        elif MARKED.match(line):
            marks += 1
        elif not any(pattern.match(line) for pattern in QUIET):
            raise HavicError(f"pz: ngspice printed {line!r}, which counts as a failed analysis")
    if marks != 1:
        raise HavicError("pz: the output holds no printed pole-zero plot")
    poles, zeros = (numbered(roots[kind], kind) for kind in ("pole", "zero"))
    refuse_bad_roots(poles, zeros)
    return poles, zeros


def numbered(found, kind):
    if sorted(found) != list(range(1, len(found) + 1)):
        raise HavicError(f"pz: the {kind}s are not numbered 1 to {len(found)}")
    return sorted(found.values(), key=lambda root: (abs(root), root.imag))


def refuse_bad_roots(poles, zeros):
    if not poles:
        raise HavicError("pz: ngspice reported no pole")
    for pole in poles:
        if pole.real > RIGHT_HALF_TOLERANCE * abs(pole):
            raise HavicError(f"pz: right-half-plane pole at {hertz(pole)}")
    if len(zeros) > len(poles):
        raise HavicError(f"pz: {len(zeros)} zeros against {len(poles)} poles")


def hertz(root):
    if root.imag == 0:
        return f"{root.real:.6g} Hz"
    return f"{root.real:.6g}{root.imag:+.6g}j Hz"


def pole_zero(bench, folder, name):
    """Poles and zeros of v(OUT)/v(INN) for a linear testbench, in Hz."""
    # A plot of one vector prints as `all`, so a marker vector keeps every
    # root under its own name and shows that the plot was printed
    lines = [*bench, ".control", "set numdgt=10", "pz INN 0 OUT 0 vol pz",
             f"let {MARKER} = 0", "print all", ".endc", ".end", ""]
    output = run_ngspice("\n".join(lines), folder, name)
    try:
        return parse_pole_zero(output)
    except HavicError as error:
        raise HavicError(f"{name}: {error}, see {name}.log") from None


def rational(poles, zeros, frequency):
    point = 1j * frequency
    value = complex(1)
    for zero in zeros:
        value *= point - zero
    for pole in poles:
        value /= point - pole
    return value


def roots_against_response(poles, zeros, frequencies, response):
    """Refuse roots whose rational function departs from an AC response.

    The gain constant is fitted at the first frequency, so the comparison
    holds at the others.
    """
    shape = [rational(poles, zeros, frequency) for frequency in frequencies]
    if shape[0] == 0:
        raise HavicError(f"a zero sits at {frequencies[0]:.6g} Hz, where the gain is fitted")
    scale = response[0] / shape[0]
    judge(frequencies, response, [scale * value for value in shape],
          "the poles and zeros depart from the linear netlist's AC response")


# TAGS

@dataclass(frozen=True)
class Tag:
    root: complex
    moved: complex
    move: float
    runner_up: float


def upper_half(roots, what):
    """Real roots and the upper root of each complex pair."""
    upper = [root for root in roots if root.imag >= 0]
    lower = sorted((root.conjugate() for root in roots if root.imag < 0),
                   key=lambda root: (root.real, root.imag))
    pairs = sorted((root for root in upper if root.imag > 0),
                   key=lambda root: (root.real, root.imag))
    if len(pairs) != len(lower) or any(abs(a - b) > 1e-6 * abs(a) for a, b in zip(pairs, lower)):
        raise HavicError(f"{what}: a complex root has no conjugate")
    return upper


def match(before, after, what):
    """Pairs of nearest roots, one to one, the closest pairs first."""
    if len(before) != len(after):
        raise HavicError(f"{what}: the perturbation changed the root count from "
                         f"{len(before)} to {len(after)}")
    candidates = sorted((abs(a - b) / max(abs(a), abs(b)), i, j)
                        for i, a in enumerate(before) for j, b in enumerate(after))
    pairs, taken = {}, set()
    for _, i, j in candidates:
        if i not in pairs and j not in taken:
            pairs[i] = j
            taken.add(j)
    return [(before[i], after[pairs[i]]) for i in range(len(before))]


def tag(before, after, what):
    """The root whose frequency moves most; refuse a runner-up within AMBIGUITY."""
    pairs = match(upper_half(before, what), upper_half(after, what), what)
    if not pairs:
        raise HavicError(f"{what}: no root to tag")
    if any(abs(root) == 0 for pair in pairs for root in pair):
        raise HavicError(f"{what}: a root at the origin has no log frequency")
    moves = sorted(((abs(math.log(abs(b) / abs(a))), a, b) for a, b in pairs),
                   key=lambda entry: entry[0], reverse=True)
    move, root, moved = moves[0]
    runner_up = moves[1][0] if len(moves) > 1 else 0.0
    if move == 0:
        raise HavicError(f"{what}: no root moved")
    if runner_up * AMBIGUITY >= move:
        raise HavicError(f"{what}: ambiguous, {hertz(root)} moves {move:.4g} and "
                         f"{hertz(moves[1][1])} moves {runner_up:.4g} in log frequency, "
                         f"not a factor {AMBIGUITY:g} apart")
    return Tag(root, moved, move, runner_up)


# REFERENCE

OP_FIGURES = ("ids", "gm", "gds", "gmb", "vgs", "vds", "vdss", "vth")


def reference(netlist, corner, folder, mirror_net="MIRROR",
              nulling_resistor=("XRZ1", "XRZ2", "XRZ3"), strict=True):
    """Poles and zeros of the follower's loop gain from a linear netlist at its operating point.

    Roots are complex numbers in Hz with the real part signed, a real root
    with zero imaginary part and a complex pair by its upper root. p2, the
    mirror pole and the nulling zero are tagged by their sensitivity to
    extra capacitance on OUT and on the mirror net and to a larger nulling
    resistor. Any failed step raises HavicError.
    """
    folder = Path(folder)
    circuit = read_circuit(netlist)
    mirror_net = mirror_net.upper()
    if mirror_net not in circuit.nodes():
        raise HavicError(f"{circuit.source}: no net {mirror_net}")
    resistors = [circuit.element(name) for name in nulling_resistor]
    if not resistors or any(element.kind != "rppd" for element in resistors):
        raise HavicError(f"{circuit.source}: the nulling resistor must be rppd units")

    point = operating_point(circuit, corner, folder)
    passives = passive_values(circuit, corner, point, folder)
    linear = linearise(circuit, point, passives)
    (folder / "linear.spice").write_text(linear.text())
    responses = compare_ac(circuit, corner, linear.text(), linear.replica, folder)

    # Base run and the three perturbed runs
    base = linear_bench("pole-zero analysis of the linear netlist", linear.text(), corner,
                        linear.replica)
    poles, zeros = pole_zero(base, folder, "pz")
    roots_against_response(poles, zeros, [entry[0] for entry in responses],
                           [entry[2] for entry in responses])
    out_extra = PERTURBATION * corner.cload
    mirror_extra = PERTURBATION * linear.capacitance(mirror_net)
    poles_out, _ = pole_zero(base + [f"CPERTURB OUT 0 {out_extra:.10g}"], folder, "pz_out")
    poles_mirror, _ = pole_zero(base + [f"CPERTURB {mirror_net} 0 {mirror_extra:.10g}"],
                                folder, "pz_mirror")
    # The nulling resistor grows before its units join in series
    nulling_names = {element.name for element in resistors}
    larger = linearise(circuit, point, {
        name: value * (1 + PERTURBATION) if name in nulling_names else value
        for name, value in passives.items()})
    nulling = linear_bench("pole-zero analysis with a larger nulling resistor", larger.text(),
                           corner, linear.replica)
    _, zeros_nulling = pole_zero(nulling, folder, "pz_nulling")

    # Tags, every ambiguity reported at once, or kept as no root
    tags, failures = {}, {}
    for key, before, after, what in (("p2", poles, poles_out, "p2"),
                                     ("mirror_pole", poles, poles_mirror, "mirror pole"),
                                     ("zero", zeros, zeros_nulling, "nulling zero")):
        try:
            tags[key] = tag(before, after, what)
        except HavicError as error:
            failures[key] = str(error)
    if failures and strict:
        raise HavicError("; ".join(failures.values()))
    nets = sorted(circuit.nodes() - {"VDD", "VSS"})
    return {
        "poles": poles,
        "zeros": zeros,
        **{f"{key}_hz": tags[key].root if key in tags else None
           for key in ("p2", "mirror_pole", "zero")},
        "ambiguous": failures,
        "tags": tags,
        "operating_point": {name: {figure: values[figure] for figure in OP_FIGURES}
                            for name, values in point.devices.items()},
        "nodes": point.nodes,
        "supply_current": point.supply_current,
        "passives": passives,
        "net_capacitance": {net: linear.capacitance(net) for net in nets},
        "replica": linear.replica,
        "ac": [{"frequency": frequency, "transistor_db": decibels(left),
                "transistor_deg": degrees(left), "linear_db": decibels(right),
                "linear_deg": degrees(right)} for frequency, left, right in responses],
        "corner": corner.describe(),
    }
