"""Draws the committed layout plots from the built GDS: doc/rf_bitcell.png (one cell) and doc/rf_core.png (the
whole core), with the kit's KLayout layer colours, drawing layers only (no implants or markers).
Usage: $PYTHON_EXE scripts/plot_layout.py build/layout/rf_core.gds doc
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer/datatype pairs shown: n-well, diffusion, tap, poly, licon, li, mcon, met1, via, met2, via2, met3, via3,
# met4 (the write bit lines run in met3 and met4, the RLEQB rails in met4).
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20),
         (69, 44), (70, 20), (70, 44), (71, 20)}


def draw(gds, cell, out, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(lyp)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    view.cellview(index).cell = top
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(it, props)
        it.next()
    view.max_hier()
    box = top.dbbox()
    view.zoom_box(box.enlarged(0.2, 0.2))
    height = int(width * (box.height() + 0.4) / (box.width() + 0.4))
    view.save_image(out, width, height)
    print(f"{out}: {cell} {box.width():.3f} um x {box.height():.3f} um, {os.path.getsize(out)} bytes")


def main(gds, outdir):
    draw(gds, "rf_bitcell", os.path.join(outdir, "rf_bitcell.png"), 500)
    draw(gds, "rf_core", os.path.join(outdir, "rf_core.png"), 600)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
