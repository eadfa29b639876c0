"""Draws the tall column layout to a small PNG: the column is cut into three
lengths, each turned on its side, stacked from the periphery (top band, left
end) to the precharge (bottom band, right end), in the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

BANDS = 3
WIDTH = 1200


def folded(gds, out_gds):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.bbox()
    length = (box.height() + BANDS - 1) // BANDS
    gap = box.width()
    view = layout.create_cell("folded")
    for band in range(BANDS):
        piece = db.Box(box.left, box.bottom + band * length, box.right, box.bottom + (band + 1) * length)
        clipped = layout.clip(top.cell_index(), piece)
        # on its side, periphery to the left; later lengths further down
        turn = db.Trans(db.Trans.R270, db.Vector(-(box.bottom + band * length), -band * 2 * gap))
        view.insert(db.CellInstArray(clipped, turn))
    layout.write(out_gds, db.SaveLayoutOptions())
    return "folded"


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no layout at {gds}")
    scratch = png + ".gds"
    folded(gds, scratch)
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(scratch, True)
    if os.path.isfile(layers):
        view.load_layer_props(layers)
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell("folded").cell_index(), 0)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = layout.cell("folded").dbbox()
    height = max(1, int(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, height)
    os.remove(scratch)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
