"""Render the core layout to a PNG."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

root = Path(__file__).resolve().parent.parent
gds = root / "build" / "layout" / "kobnc_core.gds"
png = root / "doc" / "kobnc_core_layout.png"
layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# load the layout with the kit's colours
if not gds.exists():
    sys.exit(f"error: {gds} is missing; run make layout first")
print(f"reading {gds}")
view = lay.LayoutView()
view.load_layout(str(gds), True)
if layers.exists():
    view.load_layer_props(str(layers))
view.max_hier()
view.zoom_fit()

# leave the labels out, they clutter a picture this small
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# write a small PNG
view.save_image(str(png), 1200, 900)
print(f"wrote {png} ({png.stat().st_size // 1024} kB)")
