from pathlib import Path


def outputs(out, cell):
    """The built GDS and netlist of one cell."""
    return [Path(out) / "gds" / f"{cell}.gds", Path(out) / "netlist" / f"{cell}.spice"]


def check_folder(out, cell):
    """Run folder of the kit extraction that check-layout reads."""
    return Path(out) / "check" / cell
