import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 1100


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot.py LAYOUT.gds IMAGE.png", file=sys.stderr)
        return 2
    layout, image = arguments
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(layout, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()

    # image in the layout's own proportions
    box = view.cellview(0).layout().top_cell().dbbox()
    view.save_image(image, WIDTH, round(WIDTH * box.height() / box.width()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
