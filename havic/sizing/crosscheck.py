import hashlib
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

from havic.errors import HavicError
from havic.sizing import engine as engines
from havic.sizing import ngspice, polezero, scales, schematic, tables

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
PENDING = ROOT / "signoff" / "pending"
# Tolerances of the comparison (architecture, Verification, and DR-7)
ROOT_TOLERANCE = 0.35
MARGIN_TOLERANCE_DEG = 4.0
OVERSHOOT_TOLERANCE = 0.30
OVERSHOOT_FLOOR_POINTS = 0.5
SLEW_TOLERANCE = 0.30
# A factor of 2 in loop gain is 6.02 dB, twice this
GAIN_TOLERANCE_DB = 3.0
SMALL_STEP = 0.01
# Both edges slew at half Cc from about 0.2 V, and M5 and M7C keep their
# saturation at the low level up to about 0.35 V (DR-16)
SLEW_STEP = 0.25
SATURATED = ("M5", "M7", "M7C")
TYPICAL = ("tt", 27.0)


# POINTS

def point_label(point):
    """A point as a word for keys and folders, -40 C as m40."""
    corner, temp = point
    return f"{corner}_{temp:g}".replace("-", "m")


def point_suffix(point):
    """Key suffix of a point's rows; the typical point's rows carry none."""
    return "" if point == TYPICAL else f"_{point_label(point)}"


def design_points(design, source):
    """tt, 27 C and the model's worst points for DC gain and phase margin, each once."""
    worst = design.get("worst", {})
    points = [TYPICAL]
    for role in ("dc_gain", "pm"):
        corner, temp = worst.get(f"{role}_corner"), worst.get(f"{role}_temp")
        if not isinstance(corner, str) or isinstance(temp, bool) or \
                not isinstance(temp, (int, float)):
            raise HavicError(f"{source}: [worst] gives no {role}_corner and {role}_temp")
        point = (corner, float(temp))
        if point not in points:
            points.append(point)
    return points


def levels(vcm):
    """Input levels of the slew step."""
    return (vcm - SLEW_STEP / 2, vcm + SLEW_STEP / 2)


# SIMULATION

def follower_corner(corner, temp, vcm):
    """A corner of the limits file as the pole-zero reference takes it."""
    return polezero.Corner(process=corner.process, resistor=corner.res, capacitor=corner.cap,
                           vdd=corner.vdd, temperature=temp, vcm=vcm,
                           cload=float(corner.params["cload"]))


def operating_units(netlist, corner, temp, vcm, folder):
    """vds and vdss of every unit of M5, M7 and M7C in the follower with its input at vcm."""
    circuit = polezero.read_circuit(netlist)
    point = polezero.operating_point(circuit, follower_corner(corner, temp, vcm), folder)
    return {name: {"vds": values["vds"], "vdss": values["vdss"]}
            for name, values in point.devices.items()
            if name.split("_")[0][1:] in SATURATED}


def simulate(design_path, engine, folder, jobs=2):
    """The simulated figures at every point of the comparison."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    design = engines.read_toml(design_path, "design file")
    units = design["capacitor"]["units"]
    if units < 2:
        raise HavicError(f"{design_path}: Cc of {units} unit cannot be halved")
    points = design_points(design, design_path)
    found = {"cc_units": {"full": units, "half": units // 2}, "slew_step_v": SLEW_STEP,
             "design_sha256": hashlib.sha256(Path(design_path).read_bytes()).hexdigest(),
             "points": []}
    jobs_list, netlists = [], {}
    for point in points:
        corner, temp = ngspice.corner(point[0]), point[1]
        bias = engine.bias(*point)
        where = folder / point_label(point)
        cases = {"full": units, "half": units // 2} if point == TYPICAL else {"full": units}
        for case, count in cases.items():
            netlist = where / case / "miller_opamp.spice"
            netlist.parent.mkdir(parents=True, exist_ok=True)
            netlist.write_text(schematic.comparison_netlist(design, design_path, bias, count))
            netlists[(point, case)] = netlist
            runs = [("loop", "loop.spice", {}, ("dc_gain_db", "ugf_mhz", "pm_deg"))]
            if point == TYPICAL:
                runs.append(("small", "step.spice", {"vstep": SMALL_STEP}, ("overshoot_pct",)))
            if point == TYPICAL and case == "half":
                runs.append(("slew", "step.spice", {"vstep": SLEW_STEP},
                             ("slew_rise_vus", "slew_fall_vus")))
            for name, deck, params, expect in runs:
                jobs_list.append(((point, case, name), partial(
                    ngspice.run, BENCHES / deck, netlist, corner, where / case / name,
                    params=params, temp=temp, expect=expect)))
        for index, level in enumerate(levels(float(corner.params["vcm"]))):
            jobs_list.append(((point, "full", f"level{index}"), partial(
                operating_units, netlists[(point, "full")], corner, temp, level,
                where / f"level{index}")))

    # Each run has its own folder and one ngspice thread
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        printed = dict(zip((key for key, _ in jobs_list),
                           pool.map(lambda job: job[1](), jobs_list)))
    for point in points:
        corner = ngspice.corner(point[0])
        bias = engine.bias(*point)
        loop = printed[(point, "full", "loop")]
        entry = {"corner": point[0], "temp": point[1],
                 "bias": {"tail_ua": bias.tail_unit * design["bias"]["copy_units"] * 1e6,
                          "vbc_v": bias.vbc},
                 "full": {key: loop[key] for key in ("dc_gain_db", "ugf_mhz", "pm_deg")},
                 "saturation": [
                     {"level_v": level, "units": printed[(point, "full", f"level{index}")]}
                     for index, level in enumerate(levels(float(corner.params["vcm"])))]}
        if point == TYPICAL:
            entry["full"]["overshoot_pct"] = printed[(point, "full", "small")]["overshoot_pct"]
            half_loop, small, slew = (printed[(point, "half", name)]
                                      for name in ("loop", "small", "slew"))
            entry["half"] = {"dc_gain_db": half_loop["dc_gain_db"],
                             "ugf_mhz": half_loop["ugf_mhz"], "pm_deg": half_loop["pm_deg"],
                             "overshoot_pct": small["overshoot_pct"],
                             "slew_rise_vus": slew["slew_rise_vus"],
                             "slew_fall_vus": slew["slew_fall_vus"]}
            # Roots at the design's Cc from the linear netlist at the operating point
            roots = polezero.reference(
                netlists[(point, "full")],
                follower_corner(corner, point[1], float(corner.params["vcm"])),
                folder / "polezero", mirror_net="MIRROR",
                nulling_resistor=tuple(schematic.resistor_names(design)), strict=False)
            for key in ("p2_hz", "zero_hz", "mirror_pole_hz"):
                root = roots[key]
                entry["full"][key] = None if root is None else [root.real, root.imag]
            entry["full"]["ambiguous"] = roots["ambiguous"]
            entry["full"]["poles_hz"] = [[root.real, root.imag] for root in roots["poles"]]
            entry["full"]["zeros_hz"] = [[root.real, root.imag] for root in roots["zeros"]]
        found["points"].append(entry)
    return found


# REFERENCE FILE

def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and \
        math.isfinite(value)


def reference_point(data, point, path):
    """The reference's entry for one point, its figures checked."""
    name = scales.where(*point)
    entries = [entry for entry in data.get("points", []) if isinstance(entry, dict)
               and (entry.get("corner"), entry.get("temp")) == point]
    if len(entries) != 1:
        raise HavicError(f"{path}: {'no' if not entries else 'more than one'} point {name}")
    entry = entries[0]
    needed = {"full": ("dc_gain_db", "pm_deg")}
    if point == TYPICAL:
        needed = {"full": ("dc_gain_db", "pm_deg", "overshoot_pct"),
                  "half": ("pm_deg", "overshoot_pct", "slew_rise_vus", "slew_fall_vus")}
    for case, keys in needed.items():
        for key in keys:
            if not finite(entry.get(case, {}).get(key)):
                raise HavicError(f"{path}: no number for {name} {case} {key}")
    if point == TYPICAL:
        for key in ("p2_hz", "zero_hz", "mirror_pole_hz"):
            value = entry["full"].get(key, "missing")
            # null stands for a tag that the reference found ambiguous
            if value is not None and not (isinstance(value, list) and len(value) == 2
                                          and all(finite(part) for part in value)):
                raise HavicError(f"{path}: no root for {name} {key}")
    saturation = entry.get("saturation")
    if not isinstance(saturation, list) or len(saturation) != 2:
        raise HavicError(f"{path}: no operating point at both step levels for {name}")
    for level in saturation:
        if not finite(level.get("level_v")) or not isinstance(level.get("units"), dict):
            raise HavicError(f"{path}: a step level of {name} is garbled")
        for unit, values in level["units"].items():
            if not isinstance(values, dict) or not all(
                    finite(values.get(key)) for key in ("vds", "vdss")):
                raise HavicError(f"{path}: no vds and vdss for {unit} at "
                                 f"{level['level_v']} V, {name}")
    return entry


def read_reference(path, points=(TYPICAL,)):
    """The simulated figures, refused unless every point in `points` is whole."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise HavicError(f"reference {path} not found") from None
    except json.JSONDecodeError as error:
        raise HavicError(f"{path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("points"), list):
        raise HavicError(f"{path}: no list of points")
    if not isinstance(data.get("cc_units", {}).get("half"), int):
        raise HavicError(f"{path}: no Cc unit count for the half case")
    if data.get("slew_step_v") != SLEW_STEP:
        raise HavicError(f"{path}: the slew step is {data.get('slew_step_v')!r} V, "
                         f"not the comparison's {SLEW_STEP:g} V")
    data["by_point"] = {point: reference_point(data, point, path) for point in points}
    return data


# COMPARISON

def compare_root(name, predicted, simulated):
    """A root within the tolerance in magnitude, and in the same half plane.

    A root that either side could not tag fails the comparison.
    """
    if predicted is None or simulated is None:
        return {"figure": name, "case": "Cc",
                "engine": "ambiguous" if predicted is None else f"{predicted.real / 1e6:+.4g} MHz",
                "simulated": "ambiguous" if simulated is None
                else f"{simulated[0] / 1e6:+.4g} MHz",
                "tolerance": f"{ROOT_TOLERANCE:.0%}, same half plane", "error": "no tag",
                "pass": False}
    simulated = complex(*simulated)
    error = abs(abs(predicted) - abs(simulated)) / abs(simulated)
    same_side = (predicted.real < 0) == (simulated.real < 0)
    return {
        "figure": name, "case": "Cc", "engine": f"{predicted.real / 1e6:+.4g} MHz",
        "simulated": f"{simulated.real / 1e6:+.4g} MHz",
        "tolerance": f"{ROOT_TOLERANCE:.0%}, same half plane",
        "error": f"{error:.1%}" + ("" if same_side else ", other half plane"),
        "pass": same_side and error <= ROOT_TOLERANCE,
    }


def compare_margin(case, predicted, simulated):
    error = predicted - simulated
    return {"figure": "phase margin", "case": case, "engine": f"{predicted:.2f} deg",
            "simulated": f"{simulated:.2f} deg", "tolerance": f"{MARGIN_TOLERANCE_DEG:g} deg",
            "error": f"{error:+.2f} deg", "pass": abs(error) <= MARGIN_TOLERANCE_DEG}


def compare_gain(case, predicted, simulated):
    error = predicted - simulated
    return {"figure": "DC gain", "case": case, "engine": f"{predicted:.2f} dB",
            "simulated": f"{simulated:.2f} dB", "tolerance": f"{GAIN_TOLERANCE_DB:g} dB",
            "error": f"{error:+.2f} dB", "pass": abs(error) <= GAIN_TOLERANCE_DB}


def compare_overshoot(case, predicted, simulated):
    allowed = max(OVERSHOOT_TOLERANCE * simulated, OVERSHOOT_FLOOR_POINTS)
    error = predicted - simulated
    return {"figure": f"overshoot, {SMALL_STEP * 1e3:g} mV step", "case": case,
            "engine": f"{predicted:.2f} %", "simulated": f"{simulated:.2f} %",
            "tolerance": f"{allowed:.2f} points", "error": f"{error:+.2f} points",
            "pass": abs(error) <= allowed}


def compare_slew(edge, case, predicted, simulated):
    error = (predicted - simulated) / simulated
    return {"figure": f"{edge} slew, {SLEW_STEP * 1e3:g} mV step", "case": case,
            "engine": f"{predicted:.2f} V/us", "simulated": f"{simulated:.2f} V/us",
            "tolerance": f"{SLEW_TOLERANCE:.0%}", "error": f"{error:+.1%}",
            "pass": abs(error) <= SLEW_TOLERANCE}


def compare_saturation(device, case, names, measured):
    """The unit of a device with least vds over vdss at either level.

    `measured` holds (level, {unit: {"vds", "vdss"}}) for each level, and
    each unit in `names` must appear at every level.
    """
    row = {"figure": f"{device} saturation", "case": case, "engine": "saturated",
           "tolerance": "vds >= vdss", "pass": False}
    worst = None
    for level, units in measured:
        for name in names:
            values = units.get(name)
            if values is None:
                row.update(simulated=f"{name} missing at {level:g} V", error="no value")
                return row
            margin = values["vds"] - values["vdss"]
            if worst is None or margin < worst[0]:
                worst = (margin, level, name, values)
    if worst is None:
        row.update(simulated="no unit", error="no value")
        return row
    margin, level, name, values = worst
    row.update(case=f"{case}, input {level:g} V",
               simulated=f"{name} vds {values['vds']:.3f} V, vdss {values['vdss']:.3f} V",
               error=f"{margin * 1e3:+.1f} mV", **{"pass": margin >= 0})
    return row


def comparison(engine, sizing, design, reference, source="design"):
    points = design_points(design, source)
    by_point = reference["by_point"]
    half_units = reference["cc_units"]["half"]
    rows = []
    for point in points:
        simulated, suffix, where = by_point[point], point_suffix(point), scales.where(*point)
        full = engines.predict(engine, sizing, *point)
        if point == TYPICAL:
            roots = simulated["full"]
            rows += [dict(compare_root("p2", full["p2_hz"], roots["p2_hz"]), key="p2"),
                     dict(compare_root("nulling zero", full["zero_hz"], roots["zero_hz"]),
                          key="nulling_zero"),
                     dict(compare_root("mirror pole", full["mirror_pole_hz"],
                                       roots["mirror_pole_hz"]), key="mirror_pole")]
        rows.append(dict(compare_gain(f"Cc, {where}", full["dc_gain_db"],
                                      simulated["full"]["dc_gain_db"]),
                         key=f"dc_gain{suffix}"))
        rows.append(dict(compare_margin(f"Cc, {where}", full["pm_deg"],
                                        simulated["full"]["pm_deg"]),
                         key=f"phase_margin_cc{suffix}"))
        if point == TYPICAL:
            half = engines.predict(engine, sizing, *point, cc_units=half_units,
                                   step=SLEW_STEP)
            rows += [
                dict(compare_overshoot("Cc", full["overshoot_pct"],
                                       simulated["full"]["overshoot_pct"]), key="overshoot_cc"),
                dict(compare_margin("Cc/2", half["pm_deg"], simulated["half"]["pm_deg"]),
                     key="phase_margin_half_cc"),
                dict(compare_overshoot("Cc/2", half["overshoot_pct"],
                                       simulated["half"]["overshoot_pct"]),
                     key="overshoot_half_cc"),
                dict(compare_slew("rising", "Cc/2", half["slew_rise_vus"],
                                  simulated["half"]["slew_rise_vus"]),
                     key="rising_slew_half_cc"),
                dict(compare_slew("falling", "Cc/2", half["slew_fall_vus"],
                                  simulated["half"]["slew_fall_vus"]),
                     key="falling_slew_half_cc")]
        measured = [(level["level_v"], level["units"]) for level in simulated["saturation"]]
        for device in SATURATED:
            rows.append(dict(compare_saturation(device, where,
                                                schematic.unit_names(design, device),
                                                measured),
                             key=f"saturation_{device.lower()}{suffix}"))
    return rows


def listed_misses(pending=PENDING):
    """Comparison rows that signoff/pending lists as misses, by key."""
    try:
        text = Path(pending).read_text()
    except FileNotFoundError:
        raise HavicError(f"{pending} not found") from None
    prefix = "havic:miss:crosscheck_"
    return {line.split()[0][len(prefix):] for line in text.splitlines()
            if line.startswith(prefix)}


def verdict(row, listed):
    if row["pass"]:
        return "pass, listed as a miss" if row["key"] in listed else "pass"
    return "FAIL, listed miss" if row["key"] in listed else "FAIL"


def table(rows, listed=frozenset()):
    heads = ("figure", "case", "engine", "simulated", "error", "tolerance", "verdict")
    cells = [[row[key] for key in heads[:-1]] + [verdict(row, listed)] for row in rows]
    return aligned(heads, cells)


def aligned(heads, cells):
    widths = [max(len(head), *(len(line[n]) for line in cells)) for n, head in enumerate(heads)]
    lines = ["  ".join(head.ljust(width) for head, width in zip(heads, widths))]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths))
              for line in cells]
    return "\n".join(line.rstrip() for line in lines)


# CORNERS OUTSIDE CI

CORNER_FIGURES = ("dc_gain_db", "ugf_mhz", "pm_deg", "overshoot_pct")


def corner_runs(design_path, engine, sizing, folder, jobs=4):
    """The loop and step benches on the core at every corner and temperature.

    Each point takes its own bias, the TAIL copy's current into MB and VBC
    at its simulated value, the design's Cc and the corner's vstep. Returns
    the table's lines and the number of points whose runs failed.
    """
    folder = Path(folder)
    design = engines.read_toml(design_path, "design file")
    points = engine.model_points()
    runs = []
    for point in points:
        where = folder / point_label(point)
        netlist = where / "miller_opamp.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(schematic.comparison_netlist(design, design_path,
                                                        engine.bias(*point)))
        for name, deck, expect in (("loop", "loop.spice", ("dc_gain_db", "ugf_mhz", "pm_deg")),
                                   ("step", "step.spice", ("overshoot_pct",))):
            runs.append((point, name, deck, netlist, where / name, expect))

    def one(run):
        point, _, deck, netlist, where, expect = run
        try:
            return ngspice.run(BENCHES / deck, netlist, ngspice.corner(point[0]), where,
                               temp=point[1], expect=expect)
        except HavicError as error:
            return error

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        printed = dict(zip(((run[0], run[1]) for run in runs), pool.map(one, runs)))
    heads = ("corner", "temp", *(f"{figure} {side}" for figure in CORNER_FIGURES
                                 for side in ("sim", "model")))
    cells, failed = [], []
    for point in points:
        loop, step = printed[(point, "loop")], printed[(point, "step")]
        try:
            model = engines.predict(engine, sizing, *point)
        except HavicError as error:
            model = error
        line = [point[0], f"{point[1]:g}"]
        for figure in CORNER_FIGURES:
            found = step if figure == "overshoot_pct" else loop
            line += ["void" if isinstance(found, HavicError) else f"{found[figure]:.2f}",
                     "void" if isinstance(model, HavicError) else f"{model[figure]:.2f}"]
        for found in (loop, step, model):
            if isinstance(found, HavicError):
                failed.append(f"{scales.where(*point)}: {found}")
        cells.append(line)
    return aligned(heads, cells), failed


# COMMAND

def run(design, tables_folder, targets, folder, reference=None, pending=PENDING,
        corners=False, jobs=2):
    """havic crosscheck: the engine against ngspice; 1 when any figure is out."""
    start = time.monotonic()
    folder = Path(folder)
    try:
        engine = engines.Engine(tables.load(tables_folder), engines.read_targets(targets))
        data, sizing = engines.read_design(design, engine.targets)
        if corners:
            text, failed = corner_runs(design, engine, sizing, folder / "corners", jobs)
            print(text)
            for line in failed:
                print(f"havic: {line}")
            print(f"havic: corners {'FAIL' if failed else 'done'}, {len(failed)} failed "
                  f"runs, {time.monotonic() - start:.1f} s")
            return 1 if failed else 0
        points = design_points(data, design)
        if reference is None:
            found = simulate(design, engine, folder, jobs)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "reference.json").write_text(json.dumps(found, indent=1) + "\n")
            reference = folder / "reference.json"
            simulated = time.monotonic() - start
        else:
            simulated = 0.0
        rows = comparison(engine, sizing, data, read_reference(reference, points), design)
        listed = listed_misses(pending)
    except HavicError as error:
        print(f"havic: error: {error}", file=sys.stderr)
        return 1
    print(f"havic: points {'; '.join(scales.where(*point) for point in points)}, slew step "
          f"{SLEW_STEP * 1e3:g} mV at half Cc, DC gain within {GAIN_TOLERANCE_DB:g} dB")
    print(table(rows, listed))
    estimates = engines.predict(engine, sizing)["estimates_hz"]
    print("havic: time-constant estimates at the design's Cc, " + ", ".join(
        f"{key.replace('_', ' ')} {value / 1e6:+.4g} MHz" for key, value in estimates.items()))
    failed = [row for row in rows if not row["pass"]]
    # A failure listed in signoff/pending stays printed and does not fail the
    # command; a listed row that passes must leave the list
    unlisted = [row for row in failed if row["key"] not in listed]
    stale = [row for row in rows if row["pass"] and row["key"] in listed]
    for row in stale:
        print(f"havic: havic:miss:crosscheck_{row['key']} is listed but passes; remove the row")
    print(f"havic: crosscheck {'FAIL' if unlisted or stale else 'PASS'}, "
          f"{len(rows) - len(failed)} of {len(rows)} figures within tolerance, "
          f"{len(failed) - len(unlisted)} listed misses; simulation {simulated:.1f} s, "
          f"all {time.monotonic() - start:.1f} s")
    return 1 if unlisted or stale else 0
