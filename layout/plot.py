# ------------------------------------------------------------------------------
# plot.py: render drawn GDS layouts to PNG
# ------------------------------------------------------------------------------
"""Usage: plot.py FILE.gds OUT.png [FILE.gds OUT.png ...]"""
import os
import sys

import klayout.lay as lay

TECH  = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                     "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 800

# implants and markers hide the devices
HIDDEN = {(14, 0), (7, 0), (28, 0), (52, 0), (111, 0), (8, 25), (10, 25)}


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    if os.path.exists(TECH):
        view.load_layer_props(TECH)
    view.max_hier()

    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
        layers.next()

    box = view.active_cellview().layout().top_cell().dbbox().enlarged(0.5, 0.5)
    height = max(1, int(WIDTH * box.height() / box.width()))
    view.resize(WIDTH, height)
    view.zoom_box(box)
    view.save_image(png, WIDTH, height)


def main(argv):
    if len(argv) < 3 or len(argv) % 2 == 0:
        sys.stderr.write(__doc__ + "\n")
        return 2
    for gds, png in zip(argv[1::2], argv[2::2]):
        if not os.path.exists(gds):
            sys.stderr.write(f"plot.py: no {gds}\n")
            return 1
        render(gds, png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
