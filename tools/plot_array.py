import sys
import os

import klayout.lay as lay


def main(argv):
    gds = argv[1] if len(argv) > 1 else "build/layout/dalsine_array.gds"
    png = argv[2] if len(argv) > 2 else "doc/array_layout.png"
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # devices and the upper metals only, so the tracks do not hide the fingers
    shown = {(64, 20), (65, 20), (65, 44), (66, 20), (70, 20), (71, 20)}
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        view.set_layer_properties(layers, node)
        layers.next()
    view.zoom_fit()
    view.save_image(png, 700, 1400)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
