import hashlib
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from havic.errors import HavicError
from havic.sizing import engine as engines
from havic.sizing import ngspice, polezero, schematic, tables

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
PENDING = ROOT / "signoff" / "pending"
# Tolerances of the comparison (architecture, Verification, and DR-7)
ROOT_TOLERANCE = 0.35
MARGIN_TOLERANCE_DEG = 4.0
OVERSHOOT_TOLERANCE = 0.30
OVERSHOOT_FLOOR_POINTS = 0.5
SLEW_TOLERANCE = 0.30
SMALL_STEP = 0.01
LARGE_STEP = 0.1


# SIMULATION

def simulate(design_path, folder, jobs=2):
    """The simulated figures at tt, 27 C, at the design's Cc and at half of it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    design = engines.read_toml(design_path, "design file")
    corner = ngspice.corner("tt")
    units = design["capacitor"]["units"]
    if units < 2:
        raise HavicError(f"{design_path}: Cc of {units} unit cannot be halved")
    found = {"cc_units": {"full": units, "half": units // 2},
             "design_sha256": hashlib.sha256(Path(design_path).read_bytes()).hexdigest()}
    runs = []
    for case, count in found["cc_units"].items():
        netlist = folder / case / "miller_opamp.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(schematic.comparison_netlist(design, design_path, count))
        runs += [(case, "loop", "loop.spice", netlist, {}, ("dc_gain_db", "ugf_mhz", "pm_deg")),
                 (case, "small", "step.spice", netlist, {"vstep": SMALL_STEP},
                  ("overshoot_pct",)),
                 (case, "large", "step.spice", netlist, {"vstep": LARGE_STEP},
                  ("slew_rise_vus", "slew_fall_vus"))]

    def one(run):
        case, name, deck, netlist, params, expect = run
        return ngspice.run(BENCHES / deck, netlist, corner, folder / case / name,
                           params=params, expect=expect)

    # Each run has its own folder and one ngspice thread
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        printed = dict(zip(((run[0], run[1]) for run in runs), pool.map(one, runs)))
    for case in ("full", "half"):
        loop, small, large = (printed[(case, name)] for name in ("loop", "small", "large"))
        found[case] = {
            "dc_gain_db": loop["dc_gain_db"], "ugf_mhz": loop["ugf_mhz"],
            "pm_deg": loop["pm_deg"], "overshoot_pct": small["overshoot_pct"],
            "slew_rise_vus": large["slew_rise_vus"], "slew_fall_vus": large["slew_fall_vus"],
        }
    # Roots at the design's Cc from the linear netlist at the operating point
    params = corner.params
    roots = polezero.reference(
        folder / "full" / "miller_opamp.spice",
        polezero.Corner(process=corner.process, resistor=corner.res, capacitor=corner.cap,
                        vdd=corner.vdd, temperature=corner.temp, vcm=float(params["vcm"]),
                        cload=float(params["cload"])),
        folder / "polezero", mirror_net="MIRROR",
        nulling_resistor=tuple(schematic.resistor_names(design)), strict=False)
    for key in ("p2_hz", "zero_hz", "mirror_pole_hz"):
        root = roots[key]
        found["full"][key] = None if root is None else [root.real, root.imag]
    found["full"]["ambiguous"] = roots["ambiguous"]
    found["full"]["poles_hz"] = [[root.real, root.imag] for root in roots["poles"]]
    found["full"]["zeros_hz"] = [[root.real, root.imag] for root in roots["zeros"]]
    return found


def read_reference(path):
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise HavicError(f"reference {path} not found") from None
    except json.JSONDecodeError as error:
        raise HavicError(f"{path}: {error}") from None
    for case in ("full", "half"):
        for key in ("pm_deg", "overshoot_pct", "slew_fall_vus"):
            value = data.get(case, {}).get(key)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise HavicError(f"{path}: no number for {case} {key}")
    for key in ("p2_hz", "zero_hz", "mirror_pole_hz"):
        value = data.get("full", {}).get(key, "missing")
        # null stands for a tag that the reference found ambiguous
        if value is not None and not (isinstance(value, list) and len(value) == 2 and all(
                isinstance(part, (int, float)) and math.isfinite(part) for part in value)):
            raise HavicError(f"{path}: no root for {key}")
    if not isinstance(data.get("cc_units", {}).get("half"), int):
        raise HavicError(f"{path}: no Cc unit count for the half case")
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


def compare_overshoot(case, predicted, simulated):
    allowed = max(OVERSHOOT_TOLERANCE * simulated, OVERSHOOT_FLOOR_POINTS)
    error = predicted - simulated
    return {"figure": f"overshoot, {SMALL_STEP * 1e3:g} mV step", "case": case,
            "engine": f"{predicted:.2f} %", "simulated": f"{simulated:.2f} %",
            "tolerance": f"{allowed:.2f} points", "error": f"{error:+.2f} points",
            "pass": abs(error) <= allowed}


def compare_slew(case, predicted, simulated):
    error = (predicted - simulated) / simulated
    return {"figure": f"falling slew, {LARGE_STEP * 1e3:g} mV step", "case": case,
            "engine": f"{predicted:.2f} V/us", "simulated": f"{simulated:.2f} V/us",
            "tolerance": f"{SLEW_TOLERANCE:.0%}", "error": f"{error:+.1%}",
            "pass": abs(error) <= SLEW_TOLERANCE}


def comparison(engine, sizing, reference):
    full = engines.predict(engine, sizing)
    half = engines.predict(engine, sizing, cc_units=reference["cc_units"]["half"])
    rows = [dict(compare_root("p2", full["p2_hz"], reference["full"]["p2_hz"]), key="p2"),
            dict(compare_root("nulling zero", full["zero_hz"], reference["full"]["zero_hz"]),
                 key="nulling_zero"),
            dict(compare_root("mirror pole", full["mirror_pole_hz"],
                              reference["full"]["mirror_pole_hz"]), key="mirror_pole")]
    for case, predicted in (("Cc", full), ("Cc/2", half)):
        simulated = reference["full" if case == "Cc" else "half"]
        suffix = "cc" if case == "Cc" else "half_cc"
        rows.append(dict(compare_margin(case, predicted["pm_deg"], simulated["pm_deg"]),
                         key=f"phase_margin_{suffix}"))
        rows.append(dict(compare_overshoot(case, predicted["overshoot_pct"],
                                           simulated["overshoot_pct"]),
                         key=f"overshoot_{suffix}"))
        rows.append(dict(compare_slew(case, predicted["slew_fall_vus"],
                                      simulated["slew_fall_vus"]), key=f"falling_slew_{suffix}"))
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
    widths = [max(len(head), *(len(line[n]) for line in cells)) for n, head in enumerate(heads)]
    lines = ["  ".join(head.ljust(width) for head, width in zip(heads, widths))]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths))
              for line in cells]
    return "\n".join(line.rstrip() for line in lines)


# COMMAND

def run(design, tables_folder, targets, folder, reference=None, pending=PENDING):
    """havic crosscheck: the engine against ngspice at tt; 1 when any figure is out."""
    start = time.monotonic()
    folder = Path(folder)
    try:
        engine = engines.Engine(tables.load(tables_folder), engines.read_targets(targets))
        _, sizing = engines.read_design(design, engine.targets)
        if reference is None:
            found = simulate(design, folder)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "reference.json").write_text(json.dumps(found, indent=1) + "\n")
            reference = folder / "reference.json"
            simulated = time.monotonic() - start
        else:
            simulated = 0.0
        rows = comparison(engine, sizing, read_reference(reference))
        listed = listed_misses(pending)
    except HavicError as error:
        print(f"havic: error: {error}", file=sys.stderr)
        return 1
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
