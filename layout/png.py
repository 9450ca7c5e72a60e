"""Renders a GDS to a PNG with KLayout: python layout/png.py LAYOUT.gds OUT.png [WIDTH]."""

import sys

import klayout.lay as lay


def main(argv):
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) > 3 else 900
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.max_hier()
    view.add_missing_layers()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width()) if box.width() > 0 else width
    view.save_image(png, width, max(height, 100))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
