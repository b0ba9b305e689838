"""Generates doc/plots/layout.png from the drawn first stage: $PYTHON_EXE doc/plots/plot_layout.py (after make layout)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "layout" / "mdac_cmff.gds"
PNG = ROOT / "doc" / "plots" / "layout.png"

# metal2 and metal4 stubs would hide the devices, so only the wells, diffusion, poly,
# metal3 tracks and capacitor top plates are shown
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (70, 20), (89, 44)}


def main():
    if not GDS.is_file():
        sys.exit(f"missing {GDS}: run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    lyp = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if lyp.is_file():
        view.load_layer_props(str(lyp))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = 1200
    height = max(300, int(width * box.height() / box.width()))
    view.save_image(str(PNG), width, height)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
