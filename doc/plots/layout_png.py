# Writes doc/img/CELL.png, the committed picture of a drawn cell, from build/layout/CELL.gds.
import sys
from pathlib import Path

import klayout.lay as lay

CELLS = ["ibaref_core", "ibaref_comparator", "ibaref_top"]

# LAYERS
# sky130 GDS layer, datatype, fill colour, stipple index (0 solid, 1 hollow, higher are hatches)
LAYERS = [
    ("nwell", 64, 20, 0xd9ecd0, 0),
    ("hvi", 75, 20, 0xf2e2b6, 0),
    ("diff", 65, 20, 0x3f9b3f, 0),
    ("tap", 65, 44, 0x8b5a2b, 0),
    ("poly", 66, 20, 0xd0312d, 3),
    ("li1", 67, 20, 0x7b4fa0, 5),
    ("met1", 68, 20, 0x2e6bd8, 5),
    ("met2", 69, 20, 0xe08a00, 9),
    ("met3", 70, 20, 0x00a6a6, 9),
    ("met4", 71, 20, 0x8a2be2, 9),
    ("met5", 72, 20, 0x606060, 1),
]


def picture(cell):
    gds = Path(f"build/layout/{cell}.gds")
    png = Path(f"doc/img/{cell}.png")
    if not gds.is_file():
        sys.exit(f"missing {gds}: run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for name, layer, datatype, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    # Long side 900 pixels, so a wide macro does not sit in a square of white
    box = view.active_cellview().cell.dbbox()
    scale = 900 / max(box.width(), box.height())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), round(box.width() * scale), round(box.height() * scale))
    print(f"wrote {png} ({png.stat().st_size} bytes)")


def main():
    for cell in sys.argv[1:] or CELLS:
        if cell not in CELLS:
            sys.exit(f"unknown cell {cell}: expected one of {', '.join(CELLS)}")
        picture(cell)


if __name__ == "__main__":
    main()
