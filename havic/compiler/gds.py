from pathlib import Path

import klayout.db as db

from havic.errors import HavicError


def read_layout(gds, cell, owner=None):
    """A built GDS and its cell, refused with `owner` (the cell by default) named."""
    gds, owner = Path(gds), owner or cell
    if not gds.is_file():
        raise HavicError(f"{owner}: GDS {gds} not found")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise HavicError(f"{owner}: GDS {gds} is not readable: "
                         f"{str(error).splitlines()[0]}") from None
    top = layout.cell(cell)
    if top is None:
        raise HavicError(f"{owner}: GDS {gds} has no cell {cell}")
    return layout, top
