"""Save a picture of the drawn core for the documents.

usage: python layout/plot.py GDS PNG
"""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)

    # implants, markers and labels hide the devices at this scale
    hidden = {(93, 44), (94, 20), (95, 20), (125, 44), (66, 13), (86, 20), (70, 5), (70, 16)}
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in hidden:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 820)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
