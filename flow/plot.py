# ============================================================================
# plot.py        PNG of the routed pll_ctrl from its GDS
# ============================================================================
# Run with the Python that holds KLayout's module ($PYTHON_EXE):
#   plot.py WORK_HOME/results/sky130hd/pll_ctrl/base/6_final.gds doc/plots/pll_ctrl.png

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SIZE   = 800

# Every cell carries areaid.standardc and its implants over its whole area,
# which would cover the routing, so only the metal stack and the outline show.
SHOWN = {"prBoundary.boundary", "li1.drawing", "mcon.drawing", "met1.drawing", "via.drawing",
         "met2.drawing", "via2.drawing", "met3.drawing", "via3.drawing", "met4.drawing",
         "via4.drawing", "met5.drawing"}


def main(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(LAYERS)

    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        if not properties.has_children():
            properties.visible = properties.name.split(" - ")[0] in SHOWN
            view.set_layer_properties(layer, properties)
        layer.next()

    view.max_hier()
    view.zoom_fit()
    view.save_image(target, SIZE, SIZE)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py 6_final.gds pll_ctrl.png")
    main(*sys.argv[1:])
