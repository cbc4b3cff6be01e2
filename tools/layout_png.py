#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_png.py  small PNG of a drawn block
# ----------------------------------------------------------------------------
"""Draws a GDS as a PNG with the kit's layer colours.

    klayout -zz -r tools/layout_png.py -rd gds=GDS -rd png=PNG [-rd width=800]
"""
import os
import pathlib

import klayout.lay as lay

gds = pathlib.Path(globals().get("gds", ""))
png = pathlib.Path(globals().get("png", ""))
width = int(globals().get("width", "800"))
if not gds.is_file() or not png.name:
    raise SystemExit("layout_png.py: give -rd gds=GDS -rd png=PNG")

properties = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(str(gds), True)
if properties.is_file():
    view.load_layer_props(str(properties))
view.max_hier()
view.zoom_fit()

bounds = view.active_cellview().cell.dbbox()
height = max(200, int(width * bounds.height() / max(bounds.width(), 1e-9)))
png.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(png), width, height)
