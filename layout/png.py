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


def main():
    parser = argparse.ArgumentParser(description="Render a GDS cell to a PNG with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=900)
    args = parser.parse_args()

    if not os.environ.get("PDK_ROOT"):
        sys.exit("png.py: PDK_ROOT is not set")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for path in (args.gds, properties):
        if not os.path.isfile(path):
            sys.exit(f"png.py: {path} not found")

    print(f"render {args.gds} to {args.png}")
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
    stamp(args.png, f"made by layout/png.py from {args.gds}")
    print(f"wrote {args.png} ({os.path.getsize(args.png)} bytes)")


if __name__ == "__main__":
    main()
