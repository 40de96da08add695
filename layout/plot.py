"""PNG of the preamp array: the whole row, and below it the dummy and preamps 0 and 1 enlarged.

    python layout/plot.py GDS PNG [WIDTH]
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

DETAIL_UM = 175.0
GAP_UM = 20.0


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 1600

    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    whole = top.dbbox()
    detail = db.DBox(whole.left, whole.bottom, whole.left + DETAIL_UM, whole.top)
    scale = whole.width() / detail.width()

    # the enlarged part is a clipped copy, placed under the row at the row's width
    plot = layout.create_cell("plot")
    plot.insert(db.DCellInstArray(top.cell_index(), db.DTrans()))
    clipped = layout.clip(top.cell_index(), detail)
    shift = db.DVector(whole.left - scale * detail.left, whole.bottom - GAP_UM - scale * detail.top)
    plot.insert(db.DCellInstArray(clipped, db.DCplxTrans(scale, 0, False, shift)))

    view = lay.LayoutView()
    view.show_layout(layout, True)
    view.active_cellview().cell = plot
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = plot.dbbox().enlarged(5, 5)
    view.zoom_box(box)
    view.save_image(png, width, round(width * box.height() / box.width()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
