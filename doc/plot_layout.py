import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "tdc_channel.gds")
PNG = os.path.join(ROOT, "doc", "tdc_channel_layout.png")
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# drawn layers only; fill, marker and text layers would hide the devices
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0)}


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(PNG, 900, 1040, 0, 0, 0, db.DBox(), True)
    print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB")


if __name__ == "__main__":
    main()
