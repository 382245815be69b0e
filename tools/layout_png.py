import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def layer_properties():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    return path if os.path.isfile(path) else None


def render(gds, png, size):
    if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
        raise ValueError(f"{gds}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise ValueError(f"{gds}: unreadable ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].bbox().empty():
        raise ValueError(f"{gds}: expected one drawn top cell, found {len(tops)}")

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    properties = layer_properties()
    if properties:
        view.load_layer_props(properties)
    else:
        view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()

    # Keep the aspect of the block, with the longer side at the size asked for.
    box = tops[0].dbbox()
    scale = size / max(box.width(), box.height())
    width = max(1, round(box.width() * scale))
    height = max(1, round(box.height() * scale))
    view.save_image(png, width, height)


def main():
    parser = argparse.ArgumentParser(description="Plot a GDS block to a small PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=480, help="pixels along the longer side")
    args = parser.parse_args()
    try:
        render(args.gds, args.png, args.size)
    except ValueError as error:
        print(f"layout_png: {error}", file=sys.stderr)
        return 1
    if not os.path.isfile(args.png) or os.path.getsize(args.png) == 0:
        print(f"layout_png: no image written to {args.png}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
