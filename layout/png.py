#!/usr/bin/env python3
# Layout snapshot in the kit's colours

import argparse
import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

# Show the drawn layers only, so the picture stays readable at block scale.
SHOWN = ["64/18", "64/20", "65/20", "65/44", "66/20", "66/13", "86/20", "67/20", "68/20", "69/20", "70/20",
         "71/20", "89/44", "68/5", "69/5", "70/5", "71/5"]


def stamp(path, text):
    """Add a tEXt chunk after the PNG header chunk, so that the picture says what made it."""
    data = open(path, "rb").read()
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = 8 + 4 + 4 + 13 + 4
    open(path, "wb").write(data[:end] + chunk + data[end:])


def side_by_side(paths, out, gap=20.0):
    """Place the top cells of several GDS files in a row, bottoms aligned, and write them as one GDS."""
    layout = db.Layout()
    layout.dbu = 0.001
    row = layout.create_cell("blocks")
    x = 0.0
    for path in paths:
        before = {cell.cell_index() for cell in layout.each_cell()}
        layout.read(path)
        tops = [cell for cell in layout.top_cells() if cell.cell_index() not in before and cell.name != "blocks"]
        if len(tops) != 1:
            sys.exit(f"png.py: {path} does not hold exactly one top cell")
        area = tops[0].dbbox()
        row.insert(db.DCellInstArray(tops[0].cell_index(), db.DTrans(x - area.left, -area.bottom)))
        x += area.width() + gap
    layout.write(out)
    return out


def main():
    parser = argparse.ArgumentParser(description="Render GDS cells to a PNG with the kit's layer colours; "
                                     "several GDS files are placed side by side.")
    parser.add_argument("files", nargs="+", metavar="GDS", help="GDS files, then the PNG")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=900)
    args = parser.parse_args()
    if len(args.files) < 2:
        sys.exit("png.py: give at least one GDS file and the PNG")
    args.png = args.files[-1]
    sources = args.files[:-1]

    if not os.environ.get("PDK_ROOT"):
        sys.exit("png.py: PDK_ROOT is not set")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for path in sources + [properties]:
        if not os.path.isfile(path):
            sys.exit(f"png.py: {path} not found")

    # join several blocks into one row beside the PNG's GDS sources
    args.gds = sources[0]
    if len(sources) > 1:
        args.gds = side_by_side(sources, os.path.join(os.path.dirname(sources[0]), "blocks_row.gds"))
    print(f"render {', '.join(sources)} to {args.png}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "1.5")
    view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    shown = set(SHOWN)
    for layer in view.each_layer():
        source = f"{layer.source_layer}/{layer.source_datatype}"
        layer.visible = source in shown
    view.max_hier()

    # Leave a margin so that labels on the edge stay inside the picture.
    area = view.cellview(0).layout().top_cell().dbbox()
    margin = 0.06 * max(area.width(), area.height())
    view.zoom_box(area.enlarged(db.DVector(margin, margin)))
    view.save_image(args.png, args.width, args.height)
    stamp(args.png, f"made by layout/png.py from {' '.join(sources)}")
    print(f"wrote {args.png} ({os.path.getsize(args.png)} bytes)")


if __name__ == "__main__":
    main()
