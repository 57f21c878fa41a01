# Generates doc/resamp_layout.png from build/layout/resamp.gds (make layout-png)

import os
import sys

import klayout.lay as lay

SOURCE = "build/layout/resamp.gds"
TARGET = "doc/resamp_layout.png"
WIDTH = 1100


def main():
    if not os.path.exists(SOURCE):
        sys.exit(f"resamp_layout: {SOURCE} is missing; run make layout first")

    # Load the layout with the PDK's layer colours
    view = lay.LayoutView()
    view.load_layout(SOURCE, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # Keep the aspect ratio of the cell
    box = view.box()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(TARGET, WIDTH, height)
    print(f"resamp_layout: wrote {TARGET} ({WIDTH} x {height})")


if __name__ == "__main__":
    main()
