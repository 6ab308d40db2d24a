# ============================================================================
# plot.py        PNG of a drawn cell from its GDS
# ============================================================================
# Run with the Python that holds KLayout's module ($PYTHON_EXE):
#   plot.py build/gds/varactor.gds doc/plots/varactor.png

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH  = 800
HEIGHT = 600


def main(source, target, width=WIDTH, height=HEIGHT, shown=None):
    """Draw source into target; with shown, only the layers of those names."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(LAYERS)

    if shown is not None:
        layer = view.begin_layers()
        while not layer.at_end():
            properties = layer.current()
            if not properties.has_children():
                properties.visible = properties.name.split(" - ")[0] in shown
                view.set_layer_properties(layer, properties)
            layer.next()

    view.max_hier()
    view.zoom_fit()
    view.save_image(target, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py CELL.gds CELL.png")
    main(*sys.argv[1:])
