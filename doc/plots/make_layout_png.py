#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_layout_png.py  Picture of the drawn all-pass section
# ----------------------------------------------------------------------------
#
# Usage: make_layout_png.py [build/gds/allpass.gds] [doc/plots/allpass_layout.png]
# Needs the klayout Python module ($PYTHON_EXE) and $PDK_ROOT for the kit's
# layer colours.

import os
import sys

import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/allpass.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/allpass_layout.png"
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.isfile(source):
    sys.exit("make_layout_png.py: no layout at %s (run make layout)" % source)

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()

# Fill layers that only mark or block are hidden, so the devices and wires show.
hidden = ("HeatTrans", "HeatRes", "TEXT", "Substrate", "nBuLay", "ThickGateOx", "SalBlock",
          "EXTBlock", "PolyRes", "pSD", "Vmim")
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if properties.name and properties.name.split(".")[0] in hidden:
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

view.save_image(target, 2400, 900)
print("make_layout_png.py: wrote %s" % target)
