"""A small picture of a built cell for the datasheet: png.py CELL.gds OUT.png"""
import os
import sys

import klayout.lay as lay

# device and first-metal layers only, so that the rows stay readable under the wiring
SHOWN = {(1, 0), (5, 0), (31, 0), (14, 0), (8, 0), (10, 0), (30, 0), (50, 0), (28, 0), (36, 0)}


def view_of(gds):
    """A layout view of a GDS with the kit's colours and the layers above only."""
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view.load_layer_props(props)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    return view


def draw(gds, png, width=700):
    view = view_of(gds)
    view.zoom_fit()
    box = view.box()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: png.py CELL.gds OUT.png")
    draw(sys.argv[1], sys.argv[2])
