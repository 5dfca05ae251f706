# ----------------------------------------------------------------------------
# plot.py : PNG of a built layout with the kit's layer colours
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width):
    layer_properties = os.path.join(
        os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot.py LAYOUT.gds IMAGE.png WIDTH")
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]))
