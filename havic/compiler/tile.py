# Run by havic.compiler.build as: klayout -zz -r havic/compiler/tile.py -rd designs="A.toml B.toml" -rd out=FOLDER
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from havic.compiler import design, passive_tiler, tiler  # noqa: E402

DRAW = {"cmim_array": passive_tiler.draw_capacitors, "rppd_array": passive_tiler.draw_resistors}

for source in designs.split():  # noqa: F821 (set by -rd)
    try:
        cell = design.load(source)
        layout = DRAW.get(cell.primitive, tiler.draw)(cell, pya)
        layout.write(str(Path(out) / f"{cell.cell}.gds"))  # noqa: F821 (set by -rd)
    except Exception as error:
        print(f"havic: error: {source}: tiler: {error}", file=sys.stderr)
        sys.exit(1)
