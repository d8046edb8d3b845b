"""Draws doc/seq_layout.png, the routed sequencer in the kit's layer colours, from make flow's GDS.

    make flow && $PYTHON_EXE flow/png.py

The PNG is generated: edit this script or the flow, not it.
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/flow/results/sky130hd/juramp_seq/base/6_final.gds"
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    for path in (GDS, LYP):
        if not path.exists():
            sys.exit(f"{path} is missing")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LYP))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(ROOT / "doc/seq_layout.png"), 500, 500)


if __name__ == "__main__":
    main()
