#!/usr/bin/env python3
"""Render pll_ctrl's routed GDS (from `make flow`) to doc/plots/layout_pll_ctrl.png.

Run with a Python that has KLayout's module (the machine's $PYTHON_EXE):
    $PYTHON_EXE layout/plot_pll_ctrl.py [GDS] [PNG]
Colours are the kit's KLayout layer properties (sky130A.lyp), as for divbuf (layout/plot_layout.py), with the five
routing metals alone shown and no text: the cells' own layers and labels fill the picture at this size.
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = Path(sys.argv[1]) if len(sys.argv) > 1 else \
    ROOT / "build" / "signoff" / "flow" / "spec" / "flow" / "tt" / "results" / "sky130hd" / "pll_ctrl" / "base" / "6_final.gds"
PNG = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "plots" / "layout_pll_ctrl.png"
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
METALS = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}   # met1 to met5, drawing
SIZE_PX = 800

if not GDS.exists():
    raise SystemExit(f"{GDS} is missing: run 'make flow'")
if not LYP.exists():
    raise SystemExit(f"{LYP} is missing: the kit's layer properties")

# load the layout with the kit's colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
idx = view.load_layout(str(GDS), True)
view.load_layer_props(str(LYP))

# show the routing metals alone
layout = view.cellview(idx).layout()
shown = 0
for layer in view.each_layer():
    info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
    layer.visible = info is not None and (info.layer, info.datatype) in METALS
    shown += layer.visible
if shown == 0:
    raise SystemExit(f"{GDS}: none of the routing metals is in the layer properties")

# write the picture
view.max_hier()
view.zoom_fit()
box = layout.top_cell().dbbox()
PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PNG), SIZE_PX, SIZE_PX)
print(f"{PNG.relative_to(ROOT) if PNG.is_relative_to(ROOT) else PNG}: {layout.top_cell().name} "
      f"{box.width():.2f} x {box.height():.2f} um, {shown} layers, {SIZE_PX} x {SIZE_PX} px")
