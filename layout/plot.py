# ------------------------------------------------------------------------------
# plot.py  generates the array picture doc/spelk_array.png from the GDS
# ------------------------------------------------------------------------------
import sys

import klayout.lay as lay

WIDTH  = 900
HEIGHT = 830

# Metal4 and Metal5 of the AVDD mesh would hide the units, so they are left out
HIDDEN = {(50, 0), (51, 0), (67, 0), (68, 0), (66, 0)}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
