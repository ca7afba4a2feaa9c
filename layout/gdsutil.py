# ============================================================================
# gdsutil.py   layers, units and rules for the layout generators
# ============================================================================

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db


class LayoutError(Exception):
    pass


# ---------------------------------------------------------------- layers
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "Metal2.text": (10, 25),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "prBoundary":  (189, 4),
}

DBU  = 0.001
GRID = 5            # manufacturing grid, dbu

SUPPLY_NETS = ("VDD", "VSS")


def to_dbu(value_um):
    return int(round(value_um / DBU))


def to_um(value_dbu):
    return round(value_dbu * DBU, 6)


def up(value):
    return -(-value // GRID) * GRID


def down(value):
    return value // GRID * GRID


def layer_index(layout, name):
    layer, datatype = LAYERS[name]
    return layout.layer(layer, datatype)


def box(x1, y1, x2, y2):
    """Box from corner coordinates in um."""
    return db.Box(to_dbu(min(x1, x2)), to_dbu(min(y1, y2)),
                  to_dbu(max(x1, x2)), to_dbu(max(y1, y2)))


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    for name in LAYERS:
        layer_index(layout, name)
    return layout


def write_gds(layout, path):
    # Timestamps are left out so that a rebuild gives the same bytes.
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = "tiskew"
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)


def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read GDS ({error})") from None
    if layout.cells() == 0:
        raise LayoutError(f"{path}: GDS holds no cell")
    return layout


def find_cell(layout, name, source="layout"):
    cell = layout.cell(name)
    if cell is None:
        raise LayoutError(f"{source}: no cell named {name}")
    return cell


# ---------------------------------------------------------------- rules
def rule(name, table=None):
    if table is None:
        from rules.sg13g2_rules import RULES as table
    try:
        value = table[name]
    except KeyError:
        raise LayoutError(f"rule {name} is not in the rule table") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LayoutError(f"rule {name} is not a number: {value!r}")
    return float(value)


# ---------------------------------------------------------------- generator command line
def generator_main(name, description, build, argv=None):
    """Command line shared by the cell generators: netlist in, GDS out."""
    from char.netlist import NetlistError, read_netlist

    parser = argparse.ArgumentParser(prog=f"python -m layout.{name}", description=description)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--gds", required=True, help="GDS to write")
    args = parser.parse_args(argv)

    try:
        subckt = read_netlist(args.netlist, args.cell, require_skew=False)
        layout, _, builder = build(subckt)
        write_gds(layout, args.gds)
    except (LayoutError, NetlistError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print(f"{name}: {args.cell} {to_um(builder.width):.2f} um wide written to {args.gds}")
    return 0
