"""Draws a layout as the kit's layer colours show it: A1's (doc/layout.png from build/gds/juramp_ota.gds)
by default, or the routed sequencer's (doc/seq_layout.png from make flow's GDS) with `seq`.

    make layout && $PYTHON_EXE layout/png.py
    make flow && $PYTHON_EXE layout/png.py seq

The PNGs are generated: edit this script, the layout or the flow, not them.
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
PICTURES = {
    "ota": (ROOT / "build/gds/juramp_ota.gds", ROOT / "doc/layout.png", 500, 900),
    "seq": (ROOT / "build/flow/results/sky130hd/juramp_seq/base/6_final.gds", ROOT / "doc/seq_layout.png", 500, 500),
}


def main():
    which = sys.argv[1] if len(sys.argv) > 1 else "ota"
    if which not in PICTURES:
        sys.exit(f"png.py: no picture named {which}; one of {', '.join(PICTURES)}")
    gds, png, width, height = PICTURES[which]
    for path in (gds, LYP):
        if not path.exists():
            sys.exit(f"{path} is missing")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LYP))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    main()
