import sys
from pathlib import Path

from havic.errors import HavicError

WIDTH = 900
# Layers drawn, with their colours; the rest stays hidden so that the
# picture shows the arrays, the straps and the joins
SHOWN = {
    (31, 0): 0xc8c8c8,   # NWell
    (1, 0): 0x3cb43c,    # Activ
    (5, 0): 0xd23232,    # GatPoly
    (8, 0): 0x3c64dc,    # Metal1
    (10, 0): 0xb464c8,   # Metal2
    (30, 0): 0x28b4b4,   # Metal3
    (50, 0): 0xdca028,   # Metal4
    (67, 0): 0x8c5028,   # Metal5
    (128, 0): 0x646464,  # PolyRes
}


def draw(gds, cell, out):
    """A PNG of a built cell, every level of its hierarchy drawn."""
    import klayout.db as db
    import klayout.lay as lay

    gds = Path(gds)
    if not gds.is_file():
        raise HavicError(f"{cell}: GDS {gds} not found")
    view = lay.LayoutView()
    try:
        index = view.load_layout(str(gds), False)
    except RuntimeError as error:
        raise HavicError(f"{cell}: GDS {gds} is not readable: "
                         f"{str(error).splitlines()[0]}") from None
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        raise HavicError(f"{cell}: GDS {gds} has no cell {cell}")
    view.cellview(index).cell = top
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for (number, datatype), colour in SHOWN.items():
        if layout.find_layer(number, datatype) is None:
            continue
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    box = top.dbbox()
    view.zoom_box(db.DBox(box.left - 1, box.bottom - 1, box.right + 1, box.top + 1))
    height = round(WIDTH * (box.height() + 2) / (box.width() + 2))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), WIDTH, height)
    if not out.is_file():
        raise HavicError(f"{cell}: KLayout wrote no picture {out}")
    return WIDTH, height


def run(gds, cell, out):
    try:
        width, height = draw(gds, cell, out)
    except HavicError as error:
        print(f"havic: error: {error}", file=sys.stderr)
        return 1
    print(f"havic: drew {cell} into {out}, {width} x {height} pixels")
    return 0
