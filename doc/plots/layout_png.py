#!/usr/bin/env python3
"""Renders the drawn core's GDS to doc/plots/kuijk_core_layout.png with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kuijk_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/kuijk_core_layout.png"
colours = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.isfile(gds):
    sys.exit(f"layout_png: no layout at {gds}")

view = lay.LayoutView()
view.load_layout(gds)
view.max_hier()
view.load_layer_props(colours)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1000, 800)
print(f"wrote {png}")
