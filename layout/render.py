#!/usr/bin/env python3
"""Layout picture"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: render.py GDS PNG")
    gds, png = sys.argv[1:]
    if not Path(gds).is_file():
        sys.exit(f"render: no layout at {gds}")
    if not LAYERS.is_file():
        sys.exit(f"render: no layer properties at {LAYERS}")

    # draw the top cell with the kit's colours, labels off
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 600)
    print(f"render: {gds} drawn to {png}")


if __name__ == "__main__":
    main()
