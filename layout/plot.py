"""PNG of a GDS with the kit's layer colours: python layout/plot.py IN.gds OUT.png [width]."""
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(gds, png, width=1000):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    # The kit's properties hide a few layers and draw others with dense stipples; show the
    # wells, diffusion, poly and the metals only, so the plot stays readable at this size.
    shown = {(64, 20), (64, 18), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
             (71, 20), (89, 44), (86, 20)}
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        iterator.next()

    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 1, 0, box, False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:]))
