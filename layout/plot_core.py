#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_core.py    PNG of the drawn core from its GDS
# ---------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

WIDTH_PX = 900
HEIGHT_PX = 1200

# Drawing layers shown, as GDS layer/datatype
SHOWN = {"64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20"}


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: plot_core.py GDS PNG\n")
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        sys.stderr.write(f"plot_core.py: {gds} not found; run make layout first\n")
        return 1

    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)

    # Wells, diffusion, poly and the first three metals only
    for node in view.each_layer():
        source = node.source.split("@")[0]
        node.visible = source in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH_PX, HEIGHT_PX)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
