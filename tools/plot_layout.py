# Layout plot of the drawn delay stage: klayout -zz -rd gds=GDS -rd png=PNG -r tools/plot_layout.py
import os

import pya

WIDTH, HEIGHT = 900, 760

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (given with -rd)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# title: a text on a layer of its own above the cell, in the view's own font (no Qt fonts under -zz)
layout = view.cellview(0).layout()
top = layout.top_cell()
box = top.dbbox()
title = (f"dly_stage as drawn by layout/dly_stage.py, {box.width():.1f} x {box.height():.1f} um "
         f"({gds}, make layout)")  # noqa: F821
layer = layout.layer(255, 0)
top.shapes(layer).insert(pya.DText(title, pya.DTrans(pya.DVector(box.left, box.top + 0.06 * box.height()))))
node = pya.LayerPropertiesNode()
node.source = "255/0@1"
node.frame_color = 0x000000
node.fill_color = 0x000000
view.insert_layer(view.end_layers(), node)
view.zoom_box(pya.DBox(box.left - 0.03 * box.width(), box.bottom - 0.03 * box.height(),
                       box.right + 0.03 * box.width(), box.top + 0.12 * box.height()))
view.save_image(png, WIDTH, HEIGHT)  # noqa: F821
