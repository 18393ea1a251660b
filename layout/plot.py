# ------------------------------------------------------------------------------
# plot.py  PNG picture of a drawn GDS layout
# ------------------------------------------------------------------------------
import sys

import klayout.db as db
import klayout.lay as lay

# ---- Layers drawn (SKY130 GDS numbers) ---------------------------------------
LAYERS = [
    # layer datatype  colour     name
    (64, 18, 0x8080ff, "dnwell"),
    (64, 20, 0xc0c0ff, "nwell"),
    (65, 20, 0x00c000, "diff"),
    (65, 44, 0x80c000, "tap"),
    (66, 20, 0xff0000, "poly"),
    (67, 20, 0xa000a0, "li1"),
    (68, 20, 0x0060ff, "met1"),
    (69, 20, 0xff8000, "met2"),
    (70, 20, 0x00c0c0, "met3"),
]


# ---- Picture -----------------------------------------------------------------
def plot(gds, png, side=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    for number, datatype, colour, name in LAYERS:
        if layout.find_layer(number, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 2 if number >= 68 else 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    scale = side / max(box.width(), box.height())
    view.save_image(png, int(scale * box.width()), int(scale * box.height()))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds PICTURE.png")
    plot(sys.argv[1], sys.argv[2])
