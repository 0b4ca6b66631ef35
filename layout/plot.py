"""Draw the bank's GDS to a small PNG with KLayout, in the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, bottom to top: NWell, Activ, GatPoly, Metal1 to Metal4
SHOWN = [(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0)]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    bbox = layout.top_cell().dbbox()
    width = 1600
    height = int(width * bbox.height() / bbox.width()) + 40
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
