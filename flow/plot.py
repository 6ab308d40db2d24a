# ============================================================================
# plot.py        PNG of the routed pll_ctrl from its GDS
# ============================================================================
# Run with the Python that holds KLayout's module ($PYTHON_EXE):
#   plot.py WORK_HOME/results/sky130hd/pll_ctrl/base/6_final.gds doc/plots/pll_ctrl.png

import importlib.util
import sys
from pathlib import Path

SIZE = 800

# Every cell carries areaid.standardc and its implants over its whole area,
# which would cover the routing, so only the metal stack and the outline show.
SHOWN = {"prBoundary.boundary", "li1.drawing", "mcon.drawing", "met1.drawing", "via.drawing",
         "met2.drawing", "via2.drawing", "met3.drawing", "via3.drawing", "met4.drawing",
         "via4.drawing", "met5.drawing"}

# the drawn cells' plot, loaded by path since both files are named plot.py
spec = importlib.util.spec_from_file_location("cell_plot", Path(__file__).resolve().parent.parent / "layout" / "plot.py")
cell_plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cell_plot)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py 6_final.gds pll_ctrl.png")
    cell_plot.main(*sys.argv[1:], width=SIZE, height=SIZE, shown=SHOWN)
