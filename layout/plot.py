#!/usr/bin/env python3
###############################################################################
# plot.py  PNG picture of a GDS with the kit's layer colours
###############################################################################
# Usage: KLAYOUT_PATH=... $PYTHON_EXE layout/plot.py LAYOUT.gds OUT.png

import os
import sys

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(sys.argv[1], 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                   "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 900, 900)
