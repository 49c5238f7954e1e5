"""A GDS drawn to a small PNG, layers coloured by the kit's numbers: $PYTHON_EXE layout/plot.py IN.gds OUT.png [WIDTH]"""
import sys

import klayout.db as db
import klayout.lay as lay

# name, layer, datatype, colour, dither (KLayout's pattern index: 0 solid, 1 hollow), drawn bottom up
LAYERS = [
    ("NWell", 31, 0, 0x8ca0c8, 1),
    ("pSD", 14, 0, 0xd8c8a0, 1),
    ("Activ", 1, 0, 0x20a040, 2),
    ("SalBlock", 28, 0, 0xc0a000, 1),
    ("EXTBlock", 111, 0, 0x909090, 1),
    ("PolyRes", 128, 0, 0xe07000, 5),
    ("RES", 24, 0, 0xe07000, 1),
    ("GatPoly", 5, 0, 0xd02020, 2),
    ("Cont", 6, 0, 0x000000, 0),
    ("Metal1", 8, 0, 0x3060e0, 3),
    ("Via1", 19, 0, 0x202060, 0),
    ("Metal2", 10, 0, 0xb040c0, 4),
    ("Via2", 29, 0, 0x602060, 0),
    ("Metal3", 30, 0, 0x20b0b0, 5),
    ("Via3", 49, 0, 0x105050, 0),
    ("Metal4", 50, 0, 0x909020, 6),
]


def plot(gds, png, width=800):
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"),
                       ("text-visible", "false"), ("cell-box-visible", "false")):
        view.set_config(key, value)
    view.load_layout(gds, False)
    view.max_hier()
    view.clear_layers()
    present = {(i.layer, i.datatype) for i in view.cellview(0).layout().layer_infos()}
    for name, layer, datatype, colour, dither in LAYERS:
        if (layer, datatype) not in present:
            continue
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = node.frame_color = colour
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    box = view.cellview(0).cell.dbbox()
    # width as asked, or for a tall cell its height
    aspect = box.height() / max(box.width(), 1e-3)
    w, h = (width, round(width * aspect)) if aspect <= 1 else (round(width / aspect), width)
    view.save_image_with_options(png, max(w, 50), max(h, 50), 0, 2, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    plot(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 800)
