#!/usr/bin/env python3
# ===========================================================================
# layout_png.py           Layout picture of the drawn OTA, for the datasheet
# ===========================================================================

import argparse
import os
import struct
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

KIT = "ihp-sg13g2"
LAYER_PROPERTIES = Path("libs.tech/klayout/tech/sg13g2.lyp")

WIDTH_PX    = 800
LIMIT_BYTES = 150_000
MARGIN      = 0.03
RULER_STRIP = 0.05


class PictureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError("PDK_ROOT is not set, so the kit's layer colours cannot be found")
    path = Path(root) / KIT / LAYER_PROPERTIES
    if not path.is_file():
        raise PictureError(f"layer properties {path} not found")
    return path


def layout_box(gds):
    if not gds.is_file():
        raise PictureError(f"GDS {gds} not found")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PictureError(f"GDS {gds} unreadable: {error}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise PictureError(f"GDS {gds} has {len(tops)} top cells")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PictureError(f"GDS {gds} is empty")
    return box


# ---------------------------------------------------------------------------
# Rendering
# ---------------------------------------------------------------------------

def render(gds, png, properties, box, width, stipple):
    view = lay.LayoutView()
    # The scale bar is drawn only with the grid, so the grid is drawn in the
    # background colour
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "true")
    view.set_config("grid-show-ruler", "true")
    view.set_config("grid-grid-color", "#000000")
    view.set_config("grid-axis-color", "#000000")
    view.set_config("grid-ruler-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("no-stipple", "false" if stipple else "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()

    # Margins are fractions of the width, with a strip below for the scale bar
    side = MARGIN * box.width()
    frame = db.DBox(box.left - side, box.bottom - side - RULER_STRIP * box.width(),
                    box.right + side, box.top + side)
    height = max(1, round(width * frame.height() / frame.width()))
    view.save_image_with_options(str(png), width, height, 0, 1, 0, frame, False)


def strip_text(png):
    # KLayout writes the cell name and view box into text chunks, which the
    # figure does not need
    data = png.read_bytes()
    kept = [data[:8]]
    position = 8
    while position < len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        end = position + 12 + length
        if kind not in (b"tEXt", b"zTXt", b"iTXt", b"tIME"):
            kept.append(data[position:end])
        position = end
    png.write_bytes(b"".join(kept))


def make_picture(gds, output, width):
    properties = layer_properties()
    box = layout_box(gds)

    # Render beside the target and move into place, so that a failed or
    # oversized picture never replaces a good one. Stipples compress poorly,
    # so a picture over the limit is drawn again in outline only.
    output.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=output.parent) as folder:
        scratch = Path(folder) / output.name
        for stipple in (True, False):
            render(gds, scratch, properties, box, width, stipple)
            if not scratch.is_file():
                raise PictureError("KLayout wrote no picture")
            strip_text(scratch)
            size = scratch.stat().st_size
            if size < LIMIT_BYTES:
                os.replace(scratch, output)
                return size, stipple
    raise PictureError(f"picture is {size} bytes even without stipples, "
                       f"over the limit of {LIMIT_BYTES}")


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the OTA layout as a PNG with the kit's colours.")
    parser.add_argument("gds", nargs="?", default="build/gds/stride_ota.gds")
    parser.add_argument("--output", default="doc/figures/stride_ota_layout.png")
    parser.add_argument("--width", type=int, default=WIDTH_PX, help="picture width in pixels")
    arguments = parser.parse_args(argv)

    output = Path(arguments.output)
    try:
        size, stipple = make_picture(Path(arguments.gds), output, arguments.width)
    except PictureError as error:
        print(f"layout_png: {error}")
        return 1
    fill = "stippled" if stipple else "in outline only"
    print(f"layout_png: wrote {output}, {size} bytes, {fill}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
