#!/usr/bin/env python3
"""A PNG of drawn cells side by side (the assembled core, or its blocks), with a scale bar, from the
GDS that layout/core.tcl builds."""

import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

GAP_UM = 20.0
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# Layers shown: well, diffusion, poly, metals 1 to 5, MIM top plate (GDS layer/datatype).
SHOWN = {(64, 20), (65, 20), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44), (66, 13)}
BAR_LAYER = (68, 20)        # the scale bar, drawn on metal 1
BAR_UM = 50.0
LABEL_LAYER = (83, 44)


def joined(paths, stamp=""):
    """One layout holding each GDS's top cell in a row, each named by a text below it, and the stamp."""
    out = db.Layout()
    out.dbu = 0.001
    top = out.create_cell("core_blocks")
    label = out.layer(*LABEL_LAYER)
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        tops = source.top_cells()
        if len(tops) != 1:
            raise SystemExit(f"layout_png: {path} has {len(tops)} top cells")
        cell = out.create_cell(tops[0].name)
        cell.copy_tree(tops[0])
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        text = db.DText(tops[0].name, db.DTrans(x + box.width() / 2, -6.0))
        text.size = 6.0
        top.shapes(label).insert(text)
        x += box.width() + GAP_UM
    bar = out.layer(*BAR_LAYER)
    top.shapes(bar).insert(db.DBox(0.0, -16.0, BAR_UM, -14.0))
    text = db.DText(f"{BAR_UM:.0f} um", db.DTrans(BAR_UM + 4.0, -17.0))
    text.size = 5.0
    top.shapes(label).insert(text)
    if stamp:
        text = db.DText(stamp, db.DTrans(0.0, -26.0))
        text.size = 5.0
        top.shapes(label).insert(text)
    return out


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: layout_png.py OUT.png BLOCK.gds...")
    for path in argv[2:]:
        if not os.path.isfile(path):
            raise SystemExit(f"layout_png: no {path} (make layout first)")
    layout = joined(argv[2:], os.environ.get("LAYOUT_STAMP", ""))
    with tempfile.TemporaryDirectory() as work:
        gds = os.path.join(work, "core_blocks.gds")
        layout.write(gds)
        view = lay.LayoutView()
        view.load_layout(gds, True)
        view.load_layer_props(LAYER_PROPERTIES)
        for node in view.each_layer():
            source = (node.source_layer, node.source_datatype)
            node.visible = source in SHOWN or source == LABEL_LAYER
        view.set_config("background-color", "#ffffff")
        view.set_config("text-color", "#000000")
        view.set_config("default-text-size", "6")
        view.max_hier()
        view.zoom_fit()
        box = layout.top_cell().dbbox()
        view.save_image(argv[1], 1000, int(1000 * box.height() / box.width()) + 40)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
