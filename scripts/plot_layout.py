"""Draw a GDS as a small PNG with the kit's layer colours: plot_layout.py LAYOUT.gds OUT.png"""

import os
import sys

import klayout.lay as lay

# layers worth seeing at block scale: wells, diffusion, poly, metals 1 to 5, MIM
SHOWN = {(64, 18), (64, 20), (65, 20), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}


def main(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        info = (props.source_layer, props.source_datatype)
        props.visible = info in SHOWN
        view.set_layer_properties(node, props)
        node.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 900, 560)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
