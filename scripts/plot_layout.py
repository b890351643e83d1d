"""Render a GDS to a small PNG in batch with KLayout, in the kit's layer colours."""
import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


GAP_UM = 10.0


def side_by_side(paths, output):
    """One layout that places the top cells of several GDS files in a row, bottoms aligned."""
    layout = db.Layout()
    layout.dbu = 0.001
    row = layout.create_cell("blocks")
    x = 0.0
    for path in paths:
        if not path.is_file():
            raise FileNotFoundError(f"no layout at {path}")
        part = db.Layout()
        part.read(str(path))
        top = part.top_cell()
        target = layout.create_cell(top.name)
        target.copy_tree(top)
        box = target.dbbox()
        row.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    layout.write(str(output))
    return output


def render(gds, png, cell, width, height):
    if not gds.is_file():
        raise FileNotFoundError(f"no layout at {gds}")
    if not LAYER_PROPERTIES.is_file():
        raise FileNotFoundError(f"no layer properties at {LAYER_PROPERTIES}")
    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise LookupError(f"no cell {cell!r} in {gds}")
    view.select_cell(top.cell_index(), 0)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=pathlib.Path, nargs="+", help="one layout, or several to place in a row")
    parser.add_argument("--output", type=pathlib.Path, required=True)
    parser.add_argument("--cell", default="")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=600)
    args = parser.parse_args(argv)
    try:
        gds = args.gds[0]
        if len(args.gds) > 1:
            gds = side_by_side(args.gds, args.output.with_suffix(".gds"))
        render(gds, args.output, args.cell, args.width, args.height)
        if len(args.gds) > 1:
            gds.unlink()
    except (FileNotFoundError, LookupError) as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
