"""Draws doc/layout.png, A1's layout as the kit's layer colours show it, from build/gds/juramp_ota.gds.

    make layout && $PYTHON_EXE layout/png.py

The PNG is generated: edit this script or the layout, not it.
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds/juramp_ota.gds"
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    for path in (GDS, LYP):
        if not path.exists():
            sys.exit(f"{path} is missing")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LYP))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(ROOT / "doc/layout.png"), 500, 900)


if __name__ == "__main__":
    main()
