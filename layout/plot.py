"""PNG of a drawn block, in the kit's KLayout layer colours (doc/plots/layout_*.png).

Usage: python3 layout/plot.py build/gds/gustwake_preamp.gds doc/plots/layout_preamp.png
"""
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(gds, png, width=450, height_max=900):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    if height > height_max:                          # a tall block: its height sets the scale
        width, height = int(height_max * box.width() / box.height()), height_max
    view.save_image_with_options(png, width, height, 0, 0, 0, box.enlarged(box.width() / 50), False)
    print(png)


if __name__ == "__main__":
    main(*sys.argv[1:3])
