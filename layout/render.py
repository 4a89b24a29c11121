# ================================================================================================
# render.py   PNG of a drawn block for the datasheet
# ================================================================================================
# Run by KLayout's python: $PYTHON_EXE layout/render.py GDS PNG WIDTH HEIGHT
import os
import sys

import klayout.lay as lay

# MIM and the top metals drawn hollow so that the devices under the capacitor show; marker and
# recognition layers hidden.
HOLLOW = {36, 66, 67, 125, 126}
HIDDEN = {51, 52, 63, 111, 128, 129}


def main(argv):
    if len(argv) != 5:
        sys.exit("usage: render.py GDS PNG WIDTH HEIGHT")
    gds, png, width, height = argv[1], argv[2], int(argv[3]), int(argv[4])
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        if props.source_layer in HOLLOW:
            props.dither_pattern = 1
            props.width = 2
        if props.source_layer in HIDDEN:
            props.visible = False
        view.set_layer_properties(layers, props)
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv)
