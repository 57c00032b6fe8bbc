import os
import sys

import klayout.db as db
import klayout.lay as lay

# Only the layers that show the devices and their wiring are drawn; implants and markers would hide them.
SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (65, 44)}
LABELS = 5
WIDTH, HEIGHT = 1100, 1000


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.2")
    index = view.load_layout(gds, True)
    colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(colours):
        view.load_layer_props(colours)
    layout = view.cellview(index).layout()
    for layer in view.each_layer():
        if layer.layer_index() < 0:
            layer.visible = False
            continue
        info = layout.get_info(layer.layer_index())
        layer.visible = (info.layer, info.datatype) in SHOWN or info.datatype == LABELS
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(*sys.argv[1:3])
