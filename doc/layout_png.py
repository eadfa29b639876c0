"""Draws a GDS layout to a small PNG with the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width=400):
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no layout at {gds}")
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(layers):
        view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(1, int(width * box.height() / max(box.width(), 1e-9)))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, width, min(height, 1600))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
