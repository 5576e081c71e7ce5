# ---------------------------------------------------------------------------
# layout_png.py  picture of a drawn block for the datasheet
# ---------------------------------------------------------------------------

import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour
LAYERS = [
    (64, 20, 0x8fd18f),   # nwell
    (64, 18, 0xc0c0ff),   # deep nwell
    (65, 20, 0x40c040),   # diffusion
    (66, 20, 0xff4040),   # poly
    (67, 20, 0x9060ff),   # local interconnect
    (68, 20, 0x4080ff),   # metal1
    (69, 20, 0xff60ff),   # metal2
    (70, 20, 0x40d0d0),   # metal3
    (89, 44, 0xff9030),   # capm
    (71, 20, 0xd0d040),   # metal4
]
HIDDEN = {(235, 4), (81, 14)}


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()

    # Magic writes a boundary and, on a top cell over 500 um, a latch-up
    # marker. Both cover most of a macro and are hidden.
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        if (props.source_layer, props.source_datatype) in HIDDEN:
            props.visible = False
        layer.next()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    box = view.cellview(index).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(width) for width in sys.argv[3:4]))
