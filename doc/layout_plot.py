"""Layout picture of gm_dd for the datasheet, from build/layout/gm_dd.gds (make layout).

Writes doc/plots/gm_dd_layout.png; the PNG file in the repository was made by this script. Needs the klayout module."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "gm_dd.gds"
OUT = ROOT / "doc" / "plots" / "gm_dd_layout.png"

# ACTIVE, POLY, METAL1 TO METAL3, NWELL as GDS layer and colour
LAYERS = [(1, 0, 0x40A040), (5, 0, 0xD03030), (8, 0, 0x3050D0), (10, 0, 0xC040C0), (30, 0, 0xD0A020),
          (31, 0, 0xA0A0A0)]

if __name__ == "__main__":
    if not GDS.exists():
        sys.exit(f"layout_plot: no {GDS}; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 2
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(OUT), 1000, 450)
