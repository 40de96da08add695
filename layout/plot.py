"""PNG of a drawn block, and below it its left DETAIL um enlarged to the block's width (the preamp array's
dummy and preamps 0 and 1 at 120 um).

    python layout/plot.py GDS PNG [WIDTH [DETAIL]]
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP_UM = 20.0


def main(argv):
    if len(argv) not in (3, 4, 5):
        print(__doc__, file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) >= 4 else 1600
    detail_um = float(argv[4]) if len(argv) == 5 else None

    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    whole = top.dbbox()
    plot = layout.create_cell("plot")
    plot.insert(db.DCellInstArray(top.cell_index(), db.DTrans()))

    # the enlarged part is a clipped copy, placed under the block at the block's width
    if detail_um:
        detail = db.DBox(whole.left, whole.bottom, whole.left + detail_um, whole.top)
        scale = whole.width() / detail.width()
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
