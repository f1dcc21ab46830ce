# A PNG of a GDS in the kit's layer colours, run with the Python that has the klayout module
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
MARGIN = 0.03
MAX_BYTES = 300_000
OVERSAMPLING = (2, 1)


class PictureError(Exception):
    pass


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError("PDK_ROOT is not set, so the kit's layer properties can't be found")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise PictureError(f"{path}: no layer properties in the kit")
    return path


def top_cell(gds):
    if not gds.is_file():
        raise PictureError(f"{gds}: no GDS, run make gds first")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PictureError(f"{gds}: unreadable ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PictureError(f"{gds}: {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PictureError(f"{gds}: cell {tops[0].name} is empty")
    return tops[0].name, box


def render(gds, png, width=WIDTH):
    gds, png = Path(gds), Path(png)
    name, box = top_cell(gds)
    properties = layer_properties()

    view = lay.LayoutView()
    # The kit's colours are chosen for a dark background, and its Metal2 grey vanishes on white.
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    # Layers the kit's file does not list are added with default colours, so none goes missing.
    view.load_layer_props(str(properties), True)
    view.max_hier()

    frame = box.enlarged(MARGIN * max(box.width(), box.height()))
    height = round(width * frame.height() / frame.width())
    png.parent.mkdir(parents=True, exist_ok=True)

    # Smoothed edges cost bytes, so a dense cell is drawn again without them.
    for oversampling in OVERSAMPLING:
        view.save_image_with_options(str(png), width, height, 0, oversampling, 0, frame, False)
        if not png.is_file():
            raise PictureError(f"{png}: KLayout wrote no picture")
        size = png.stat().st_size
        if size <= MAX_BYTES:
            break
    else:
        png.unlink()
        raise PictureError(f"{png}: {size} bytes, over the {MAX_BYTES} allowed")
    return name, width, height, size


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a GDS to a PNG with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=WIDTH, help="picture width in pixels")
    args = parser.parse_args(argv)
    if args.width <= 0:
        parser.error(f"--width {args.width}: expected a positive number of pixels")
    try:
        name, width, height, size = render(args.gds, args.png, args.width)
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"{args.png}: {name}, {width} x {height} px, {size // 1000} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
