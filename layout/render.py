"""Renders build/gds/almond_drive.gds to doc/plots/layout.png with KLayout.

    $PYTHON_EXE layout/render.py [GDS] [PNG] [x0 y0 x1 y1]
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/gds/almond_drive.gds")
png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc/plots/layout.png")
if not os.path.exists(gds):
    sys.exit(f"render.py: missing {gds}; run make layout")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
colours = {(64, 20): "#c8c8c8", (65, 20): "#2ca02c", (66, 20): "#d62728", (67, 20): "#9467bd",
           (68, 20): "#1f77b4", (69, 20): "#ff7f0e", (70, 20): "#17becf", (71, 20): "#8c564b",
           (72, 20): "#7f7f7f", (89, 44): "#e377c2"}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    key = (lp.source_layer, lp.source_datatype)
    lp.visible = key in colours
    if key in colours:
        lp.fill_color = lp.frame_color = int(colours[key][1:], 16)
        lp.dither_pattern = 1 if key in ((72, 20), (71, 20)) else 0
    view.set_layer_properties(it, lp)
    it.next()
if len(sys.argv) > 6:
    view.zoom_box(db.DBox(*map(float, sys.argv[3:7])))
else:
    view.zoom_fit()
view.save_image(png, 800, 800)
print(f"render.py: wrote {png}")
