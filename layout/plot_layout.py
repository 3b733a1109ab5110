"""Generates doc/plots/vco_ring_layout.png from build/gds/vco_ring.gds (make layout first)."""

import os
import sys

import klayout.lay as lay

SOURCE = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vco_ring.gds"
TARGET = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/vco_ring_layout.png"
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(SOURCE, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(TARGET, 900, 1000, 0, 0, 0, view.box(), False)
