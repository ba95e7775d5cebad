"""Small PNG views of the drawn blocks, for the README and the datasheet."""

import argparse
import pathlib
import sys


def write_png(gds, png, width=900):
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.max_hier()
    view.add_missing_layers()
    box = view.active_cellview().layout().top_cell().dbbox()
    if box.empty():
        raise ValueError(f"{gds}: empty layout")
    height = max(120, int(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layouts", help="folder of the built GDS files")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args(argv)
    found = sorted(pathlib.Path(args.layouts).glob("powtri_*.gds"))
    if not found:
        print(f"layout_png: no GDS under {args.layouts}", file=sys.stderr)
        return 1
    for gds in found:
        png = pathlib.Path(args.out) / f"layout_{gds.stem}.png"
        write_png(gds, png)
        print(f"{png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
