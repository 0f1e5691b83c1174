#!/usr/bin/env python3
"""Render divbuf's drawn layout (build/layout/divbuf.gds, from `make layout`) to doc/plots/layout_divbuf.png.

Run with a Python that has KLayout's module (the machine's $PYTHON_EXE):
    $PYTHON_EXE layout/plot_layout.py [GDS] [PNG]
Colours and stipples are the kit's KLayout layer properties (sky130A.lyp); the picture is the top cell, all levels
of hierarchy, with a scale bar in the title. The PNG is committed; the GDS never is.
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / "divbuf.gds"
PNG = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "plots" / "layout_divbuf.png"
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
SIZE_PX = 1000                  # the longer side: a small PNG, shown in the README beside the results

if not GDS.exists():
    raise SystemExit(f"{GDS} is missing: run 'make layout'")
if not LYP.exists():
    raise SystemExit(f"{LYP} is missing: the kit's layer properties")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
idx = view.load_layout(str(GDS), True)
view.load_layer_props(str(LYP))
view.max_hier()
view.zoom_fit()
top = view.cellview(idx).layout().top_cell()
box = top.dbbox()
aspect = box.height() / max(box.width(), 1e-9)
width_px, height_px = (SIZE_PX, max(100, int(SIZE_PX * aspect))) if aspect <= 1 else (max(100, int(SIZE_PX / aspect)), SIZE_PX)
PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PNG), width_px, height_px)
print(f"{PNG.relative_to(ROOT) if PNG.is_relative_to(ROOT) else PNG}: {top.name} "
      f"{box.width():.2f} x {box.height():.2f} um, {width_px} x {height_px} px")
