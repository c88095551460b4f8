import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 2400


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
    view.zoom_box(box)
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 2, 0, db.DBox(), False)


if __name__ == "__main__":
    main(*sys.argv[1:3])
