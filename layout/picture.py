# ============================================================================
# picture.py   layout picture of a cell beside its kit cell
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from char.cells import cell_named
from char.logic import HEADERS

KIT_STDCELL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
KIT_GDS     = KIT_STDCELL / "gds" / "sg13g2_stdcell.gds"
LAYER_PROPS = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

GAP_UM = 1.0
WIDTH  = 900
HEIGHT = 700


class PictureError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError("PDK_ROOT is not set")
    return Path(root)


def read_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise PictureError(f"cannot read {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PictureError(f"{path}: KLayout cannot read it: {error}") from None
    cell = layout.cell(name)
    if cell is None or cell.dbbox().empty():
        raise PictureError(f"{path}: no drawn cell {name}")
    return layout, cell


def picture(cell, gds, kit, kit_gds, out):
    """One image of the cell and, to its right, the kit cell, at one scale."""
    layout, own = read_cell(gds, cell)
    top = layout.create_cell(f"{cell}_picture")
    top.insert(db.DCellInstArray(own.cell_index(), db.DTrans()))

    # The kit cell is copied into the cell's layout, so that one view draws both.
    if kit:
        kit_layout, kit_cell = read_cell(kit_gds, kit)
        copy = layout.create_cell(kit)
        copy.copy_tree(kit_cell)
        shift = own.dbbox().right + GAP_UM - kit_cell.dbbox().left
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(shift, 0)))

    props = pdk_root() / LAYER_PROPS
    if not props.is_file():
        raise PictureError(f"cannot read the kit's layer properties {props}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.show_layout(layout, False)
    view.cellview(index).cell = top
    view.load_layer_props(str(props))
    view.max_hier()
    view.zoom_fit()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), WIDTH, HEIGHT)
    if not out.is_file():
        raise PictureError(f"KLayout wrote no picture {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m layout.picture",
                                     description="Draw a cell beside its nearest kit cell.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--gds", required=True, help="GDS of the cell")
    parser.add_argument("--out", required=True, help="PNG file to write")
    args = parser.parse_args(argv)

    try:
        if args.cell in HEADERS:
            kit = None
        else:
            try:
                kit = cell_named(args.cell).kit
            except KeyError:
                raise PictureError(f"{args.cell} has no nearest kit cell in char/cells.py "
                                   "and is not a header") from None
        picture(args.cell, args.gds, kit, pdk_root() / KIT_GDS, args.out)
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
