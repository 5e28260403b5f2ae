import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour; drawn from the bottom up so the plates and top metal stay readable
LAYERS = [
    ((1, 0), 0x2e8b57, "Activ"),
    ((5, 0), 0xd62728, "GatPoly"),
    ((128, 0), 0x9467bd, "PolyRes"),
    ((8, 0), 0x1f77b4, "Metal1"),
    ((10, 0), 0xff7f0e, "Metal2"),
    ((30, 0), 0x17becf, "Metal3"),
    ((50, 0), 0xbcbd22, "Metal4"),
    ((67, 0), 0x8c564b, "Metal5"),
    ((36, 0), 0xe377c2, "MIM"),
    ((126, 0), 0x7f7f7f, "TopMetal1"),
]


def render(source, target, width=800):
    view = lay.LayoutView()
    view.load_layout(source, True)
    layout = view.cellview(0).layout()
    for (layer, datatype), colour, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(target, width, height)
    print(f"picture: {box.width():.1f} x {box.height():.1f} um written to {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    render(sys.argv[1], sys.argv[2])
