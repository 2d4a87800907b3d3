#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# picture.py   draws doc/figures/core_layout.png from the core GDS
# ----------------------------------------------------------------------------
# $PYTHON_EXE layout/picture.py build/layout/core.gds doc/figures/core_layout.png

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800

source, target = sys.argv[1], sys.argv[2]
if not os.path.isfile(source):
    sys.exit("picture.py: no layout at %s, run make layout first" % source)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                          "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()

# labels and the kit's marker layers only clutter a picture of this size
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if node.source_layer in (51, 52, 63) or node.source_datatype in (2, 25):
        node.visible = False
    layers.next()

box = view.active_cellview().cell.dbbox()
view.zoom_box(box.enlarged(2.0, 2.0))
height = int(round(WIDTH * (box.height() + 4.0) / (box.width() + 4.0)))
view.save_image(target, WIDTH, height)
if not os.path.isfile(target) or os.path.getsize(target) == 0:
    sys.exit("picture.py: %s was not written" % target)
