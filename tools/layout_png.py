"""Layout snapshot"""
import argparse
import glob
import os
import sys

import klayout.lay as lay

WIDTH = 800


def kit_layer_properties():
    root = os.environ.get("PDK_ROOT", "")
    found = sorted(glob.glob(os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "*.lyp")))
    return found[0] if root and found else None


def main():
    parser = argparse.ArgumentParser(description="Draw a layout into a small PNG.")
    parser.add_argument("layout", help="GDS or OASIS file")
    parser.add_argument("png", help="output PNG")
    parser.add_argument("--cell", help="top cell (default: the file's only top cell)")
    args = parser.parse_args()

    # Check the input
    if not os.path.isfile(args.layout):
        sys.exit(f"layout_png: no such layout: {args.layout}")

    # Load the layout and the kit's colours
    print(f"layout_png: reading {args.layout}")
    view = lay.LayoutView()
    index = view.load_layout(args.layout, True)
    properties = kit_layer_properties()
    if properties:
        view.load_layer_props(properties)
    else:
        print("layout_png: no kit layer properties found, using KLayout's default colours")

    # Pick the top cell
    layout = view.cellview(index).layout()
    if args.cell:
        cell = layout.cell(args.cell)
        if cell is None:
            sys.exit(f"layout_png: no cell {args.cell} in {args.layout}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(c.name for c in tops)
            sys.exit(f"layout_png: {len(tops)} top cells ({names}); name one with --cell")
        cell = tops[0]
    view.select_cell(cell.cell_index(), index)

    # Show every level, with a margin that leaves room for labels on the outline
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = cell.dbbox()
    margin = 0.04 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = max(100, min(WIDTH, round(WIDTH * box.height() / box.width())))
    view.resize(WIDTH, height)
    view.zoom_box(box)
    view.save_image(args.png, WIDTH, height)
    print(f"layout_png: wrote {args.png}, {WIDTH} x {height} px, {os.path.getsize(args.png)} bytes")


if __name__ == "__main__":
    main()
