# ----------------------------------------------------------------------------
# plot.py    Picture of the drawn core for the documents
# ----------------------------------------------------------------------------

# Runs under a Python that has KLayout's module ($PYTHON_EXE here), or as
# klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG.

import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT_COLOURS = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
SHOWN       = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
WIDTH       = 900


def plot(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], KIT_COLOURS))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = int(WIDTH * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    if "gds" in globals():
        plot(gds, png)  # noqa: F821, set by klayout -rd
    elif len(sys.argv) == 3:
        plot(sys.argv[1], sys.argv[2])
    else:
        sys.exit("usage: plot.py CORE.gds OUTPUT.png")
