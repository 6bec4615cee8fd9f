# ==============================================================================
# render.py   integrator layout picture for the documentation
# ==============================================================================
import os
import sys

import klayout.lay as lay

# drawn layers and their colours
STYLE = [
    ((64, 20), 0x8080ff, 3),     # nwell
    ((65, 20), 0x00c000, 1),     # diff
    ((65, 44), 0x00a0a0, 1),     # tap
    ((66, 20), 0xff0000, 1),     # poly
    ((68, 20), 0x4060ff, 2),     # met1
    ((69, 20), 0xff00ff, 2),     # met2
    ((70, 20), 0x00c0c0, 2),     # met3
    ((89, 44), 0xffa000, 1),     # capm
    ((71, 20), 0x806000, 2),     # met4
]


def render(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour, dither in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/integrator.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/integrator_layout.png"
    os.makedirs(os.path.dirname(png), exist_ok=True)
    render(gds, png)
