#!/usr/bin/env python3
"""A PNG of a GDS with the kit's layer colours (KLayout's Python, $PYTHON_EXE).

    $PYTHON_EXE layout/plot.py build/gds/hlw_ladder.gds doc/plots/hlw_ladder_layout.png [W H]
"""
import os
import sys

import klayout.lay as lay

if len(sys.argv) not in (3, 5):
    sys.exit(__doc__.split("\n\n")[1])
w, h = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) == 5 else (1400, 340)
view = lay.LayoutView()
view.load_layout(sys.argv[1], 0)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], w, h)
