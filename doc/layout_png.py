# ----------------------------------------------------------------------------
# layout_png.py -- picture of a drawn block for the documents
# ----------------------------------------------------------------------------
"""Render build/layout/CELL.gds to doc/CELL_layout.png (KLayout, headless)."""

import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent

# SKY130 drawing layers shown, with their colours
LAYERS = [
    ((65, 20), 0x2ca02c),   # diff
    ((66, 20), 0xd62728),   # poly
    ((67, 20), 0x9467bd),   # li1
    ((68, 20), 0x1f77b4),   # met1
    ((69, 20), 0xe377c2),   # met2
    ((70, 20), 0x17becf),   # met3
    ((89, 44), 0xbcbd22),   # capm
    ((71, 20), 0xff7f0e),   # met4
]


def render(cell, width=900):
    gds = ROOT / "build" / "layout" / (cell + ".gds")
    if not gds.is_file():
        raise SystemExit("layout_png.py: no %s, run make layout first" % gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds))
    layout = view.cellview(index).layout()
    for (layer, datatype), colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = "%d/%d@%d" % (layer, datatype, index + 1)
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    out = ROOT / "doc" / (cell + "_layout.png")
    view.save_image(str(out), width, height)
    print("wrote %s (%.1f by %.1f um)" % (out.relative_to(ROOT), box.width(), box.height()))


if __name__ == "__main__":
    for name in sys.argv[1:] or ["ota1", "sc1"]:
        render(name)
