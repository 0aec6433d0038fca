# =============================================================================
# plot.py                       picture of the drawn core from its GDS
# =============================================================================
import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, stipple (0 solid, 1 hollow, 5 dense hatch)
LAYERS = [
    ((31, 0),  0xb0b0ff, 1, "NWell"),
    ((1, 0),   0x00c000, 5, "Activ"),
    ((14, 0),  0xffb000, 1, "pSD"),
    ((5, 0),   0xff0000, 0, "GatPoly"),
    ((128, 0), 0xff60ff, 5, "PolyRes"),
    ((8, 0),   0x0000ff, 5, "Metal1"),
    ((10, 0),  0xd0a000, 5, "Metal2"),
    ((30, 0),  0x00a0a0, 5, "Metal3"),
    ((50, 0),  0x8000ff, 5, "Metal4"),
    ((67, 0),  0xa06000, 5, "Metal5"),
    ((36, 0),  0x404040, 1, "MIM"),
    ((126, 0), 0x808000, 1, "TopMetal1"),
]


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    layout = view.cellview(0).layout()
    view.clear_layers()
    for (number, datatype), colour, stipple, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 2, 0, db.DBox(), False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
