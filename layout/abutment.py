# ============================================================================
# abutment.py   header beside kit cells, deck and NWell clearance
# ============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from layout import header as header_site, template
from layout.gdsutil import DBU, LAYERS, LayoutError, read_gds, rule, to_dbu, write_gds


class AbutmentError(Exception):
    pass


# ---------------------------------------------------------------- kit
KIT_GDS  = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
DECK_DIR = Path("ihp-sg13g2/libs.tech/klayout/tech/drc")

# signoff's three kit cells, and sg13g2_dlhq_1, which the stage 1 block uses
# and whose NWell reaches 0.30 um past its right edge and down to 1.595 um.
DECK_CELLS = ("sg13g2_fill_1", "sg13g2_nand2_1", "sg13g2_dfrbpq_1", "sg13g2_dlhq_1")
FILL_CELL  = "sg13g2_fill_1"

# ---------------------------------------------------------------- deck runs
# R0 and MY are left to signoff, whose abutment check runs the deck on them.
DECK_ORIENTATIONS = ("MX", "R180")

# The runs of signoff's drc check on cells: FEOL rules in deep mode, the rest
# of the main deck flat, and the maximal rule set flat.
COMMON_SWITCHES = ("thr=1", "threads=1", "log=/dev/null", "no_recommended=false")
DECK_RUNS = {
    "front": ("ihp-sg13g2.drc",                ("run_mode=deep", "no_beol=true", "no_offgrid=true",
                                                "no_angle=true", "no_pin=true", "no_forbidden=true")),
    "back":  ("ihp-sg13g2.drc",                ("run_mode=flat", "no_feol=true")),
    "extra": ("rule_decks/sg13g2_maximal.drc", ("run_mode=flat",)),
}
COMPLETED = re.compile(r"KLayout DRC run .* completed in")

# ---------------------------------------------------------------- wells run
# The deck joins source and drain through the channel, so the switch puts the
# header's TVDD well on the VDD net of its neighbours and the deck applies NW.b
# where NW.b1 is meant. The wells run measures NW.b1 itself, in every header
# orientation against every kit row cell.
WELL_RULE    = "NW.b1"
WELL_RUN     = "wells"
ORIENTATIONS = ("R0", "MX", "MY", "R180")

# ---------------------------------------------------------------- rows (dbu)
SITE_WIDTH    = to_dbu(template.SITE_WIDTH)
ROW_HEIGHT    = to_dbu(template.CELL_HEIGHT)
HEADER_HEIGHT = to_dbu(header_site.CELL_HEIGHT)
BOUNDARY      = LAYERS["prBoundary"]
NWELL         = LAYERS["NWell"]

# Row name, lower edge, plain and mirrored kit orientation
PAIR_ROWS = (
    ("lower row", 0,             "R0", "MY"),
    ("upper row", ROW_HEIGHT,    "MX", "R180"),
)
OUTER_ROWS = (
    ("row below", -ROW_HEIGHT,   "MX", "R180"),
    ("row above", HEADER_HEIGHT, "R0", "MY"),
)

# Markers within this distance name the cells beside them
NEAR = 500


# The layout rides along because a cell does not keep its layout alive.
@dataclass(frozen=True)
class Master:
    name:   str
    layout: db.Layout
    cell:   db.Cell
    width:  int
    height: int
    wells:  db.Region


@dataclass(frozen=True)
class Placement:
    cell:        str
    orientation: str
    row:         str
    box:         db.Box


@dataclass(frozen=True)
class Violation:
    rule:     str
    box:      db.DBox
    beside:   Placement = None
    distance: float = None


@dataclass
class RunResult:
    case:       str
    run:        str
    seconds:    float = 0.0
    violations: tuple = ()
    error:      str = ""
    cells:      int = 0


# ============================================================================
# Cells
# ============================================================================

def read_layout(path, what):
    try:
        return read_gds(path)
    except LayoutError as error:
        raise AbutmentError(f"{what}: {error}") from None


def boundary(layout, cell):
    index = layout.find_layer(*BOUNDARY)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return region.bbox().transformed(db.ICplxTrans(layout.dbu / DBU)) if not region.is_empty() else None


def load_master(layout, name, path):
    cell = layout.cell(name)
    if cell is None:
        raise AbutmentError(f"{path}: no cell named {name}")
    bounds = boundary(layout, cell)
    if bounds is None:
        raise AbutmentError(f"{path}: cell {name} has no prBoundary (189/4)")
    if bounds.left != 0 or bounds.bottom != 0:
        raise AbutmentError(f"{path}: prBoundary of {name} does not start at the origin")
    index = layout.find_layer(*NWELL)
    wells = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    wells = wells.transformed(db.ICplxTrans(layout.dbu / DBU)).merged()
    return Master(name, layout, cell, bounds.width(), bounds.height(), wells)


def header_master(layout, name, path):
    master = load_master(layout, name, path)
    if master.height != HEADER_HEIGHT or master.width <= 0 or master.width % SITE_WIDTH:
        raise AbutmentError(f"{path}: {name} is {master.width * DBU:.3f} by "
                            f"{master.height * DBU:.3f} um, which does not fit TiskewHdrSite "
                            f"(0.48 by 7.56 um)")
    return master


def kit_master(layout, name, path):
    master = load_master(layout, name, path)
    if master.height != ROW_HEIGHT or master.width <= 0 or master.width % SITE_WIDTH:
        raise AbutmentError(f"{path}: {name} does not fit CoreSite")
    return master


def row_cells(layout, path):
    """Every kit cell whose prBoundary is as high as CoreSite."""
    names = sorted(cell.name for cell in layout.each_cell()
                   if (bounds := boundary(layout, cell)) is not None and bounds.height() == ROW_HEIGHT)
    if not names:
        raise AbutmentError(f"{path}: no cell of CoreSite height (3.78 um)")
    return tuple(names)


def orient(name, width, height, x, y):
    if name == "R0":
        return db.Trans(0, False, x, y)
    if name == "MX":
        return db.Trans(0, True, x, y + height)
    if name == "MY":
        return db.Trans(2, True, x + width, y)
    if name == "R180":
        return db.Trans(2, False, x + width, y + height)
    raise AbutmentError(f"unknown orientation {name}")


# ============================================================================
# Deck assembly
# ============================================================================

class Assembly:
    def __init__(self, top_name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(top_name)
        self.masters = {}
        self.placements = []

    def add_master(self, master):
        target = self.layout.create_cell(master.name)
        target.copy_tree(master.cell)
        self.masters[master.name] = (target, master.width, master.height)

    def place(self, name, orientation, row, x, y):
        cell, width, height = self.masters[name]
        trans = orient(orientation, width, height, x, y)
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        self.placements.append(Placement(name, orientation, row, db.Box(x, y, x + width, y + height)))

    def fill_row(self, kit, row, y, orientation, left, width):
        kit_width = self.masters[kit][1]
        fill_width = self.masters[FILL_CELL][1]
        x = left
        while x + kit_width <= left + width:
            self.place(kit, orientation, row, x, y)
            x += kit_width
        while x + fill_width <= left + width:
            self.place(FILL_CELL, orientation, row, x, y)
            x += fill_width
        if x != left + width:
            raise AbutmentError(f"{row} cannot be filled to {width * DBU:.3f} um with {kit}")


def build_case(header, kits, fill, orientation):
    """Header in one orientation with every kit cell, plain and mirrored, around it."""
    assembly = Assembly(f"{header.name}_{orientation}")
    assembly.add_master(header)
    for master in {master.name: master for master in (*kits, fill)}.values():
        assembly.add_master(master)

    # one segment per kit cell and flip
    x = 0
    for kit in kits:
        width = 2 * kit.width + header.width
        for flip in (0, 1):
            for row, y, *flips in PAIR_ROWS:
                assembly.place(kit.name, flips[flip], row, x, y)
                assembly.place(kit.name, flips[flip], row, x + kit.width + header.width, y)
            assembly.place(header.name, orientation, "row pair", x + kit.width, 0)
            for row, y, *flips in OUTER_ROWS:
                assembly.fill_row(kit.name, row, y, flips[flip], x, width)
            x += width

    # The deck gets one flat cell, so that every marker is in top coordinates.
    assembly.top.flatten(True)
    return assembly


def write_case(assembly, folder):
    gds = folder / "assembly.gds"
    write_gds(assembly.layout, gds)

    lines = [f"{'cell':<20} {'orientation':<12} {'row':<10} {'x1':>9} {'y1':>9} {'x2':>9} {'y2':>9}"]
    for placement in assembly.placements:
        box = placement.box
        lines.append(f"{placement.cell:<20} {placement.orientation:<12} {placement.row:<10} "
                     f"{box.left * DBU:9.3f} {box.bottom * DBU:9.3f} "
                     f"{box.right * DBU:9.3f} {box.top * DBU:9.3f}")
    (folder / "placements.txt").write_text("\n".join(lines) + "\n")
    return gds


# ============================================================================
# Well clearance
# ============================================================================

def well_neighbours(header, kits, orientation):
    """Header wells at the origin, and every kit placement beside, above and below it."""
    header_wells = header.wells.transformed(orient(orientation, header.width, header.height, 0, 0))
    neighbours = []
    for kit in kits:
        beside = (-kit.width, header.width)
        # Rows above and below take the kit cell at every site from corner to corner.
        swept = range(-kit.width, header.width + 1, SITE_WIDTH)
        for rows, places in ((PAIR_ROWS, beside), (OUTER_ROWS, swept)):
            for row, y, *flips in rows:
                for flip in flips:
                    for x in places:
                        trans = orient(flip, kit.width, kit.height, x, y)
                        placement = Placement(kit.name, flip, row,
                                              db.Box(x, y, x + kit.width, y + kit.height))
                        neighbours.append((placement, kit.wells.transformed(trans)))
    return header_wells, neighbours


def gap(pair):
    """Least distance between the two edges of a marker, in dbu."""
    # EdgePair.distance gives 0 for the point-like pairs that the Euclidean
    # check reports at corners, so the distance is taken from the end points.
    first, second = pair.first, pair.second
    if first.intersects(second):
        return 0.0
    return min(point_gap(point, edge) for point, edge in
               ((first.p1, second), (first.p2, second), (second.p1, first), (second.p2, first)))


def point_gap(point, edge):
    dx, dy = edge.dx(), edge.dy()
    length = dx * dx + dy * dy
    along = 0.0 if length == 0 else ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length
    along = min(1.0, max(0.0, along))
    return math.hypot(point.x - edge.p1.x - along * dx, point.y - edge.p1.y - along * dy)


def well_clearance(header_wells, neighbours, limit_um):
    """Markers where the header's NWell comes within the limit of a kit cell's NWell."""
    limit = round(limit_um / DBU)
    reach = header_wells.bbox().enlarged(limit, limit)
    violations = []
    for placement, wells in neighbours:
        if not wells.bbox().overlaps(reach):
            continue
        found = [(pair.bbox(), gap(pair)) for pair in header_wells.separation_check(wells, limit).each()]
        found += [(polygon.bbox(), 0) for polygon in header_wells.interacting(wells).each()]
        violations += [Violation(WELL_RULE, box.to_dtype(DBU), placement, distance * DBU)
                       for box, distance in found]
    return violations


# ============================================================================
# Deck runs and reports
# ============================================================================

def read_report(path, top):
    path = Path(path)
    if not path.is_file():
        raise AbutmentError(f"{path}: no report")
    database = rdb.ReportDatabase(path.name)
    try:
        database.load(str(path))
    except RuntimeError as error:
        reason = str(error).removesuffix(" in ReportDatabase.load")
        raise AbutmentError(f"{path}: unreadable report ({reason})") from None
    # KLayout's reader takes a report without its items section as clean, so
    # the section is looked for in the file itself.
    if "<items" not in path.read_text(errors="replace"):
        raise AbutmentError(f"{path}: report has no items section")
    if not any(category.name().strip() for category in each_category(database)):
        raise AbutmentError(f"{path}: report names no rule, so the deck checked nothing")

    violations = []
    for number, item in enumerate(database.each_item(), 1):
        # The rule is the category's own name, as the deck gave it to output.
        # Its path would quote a name with a dot ('NW.b1') and prefix any group.
        category = database.category_by_id(item.category_id())
        if category is None:
            raise AbutmentError(f"{path}: item {number} has an unknown rule")
        rule = category.name()
        cell = database.cell_by_id(item.cell_id())
        name = "" if cell is None else cell.qname()
        if name != top:
            raise AbutmentError(f"{path}: item {number} lies in cell {name!r}, not in {top}")

        box = db.DBox()
        for value in item.each_value():
            shape = value_box(value)
            if shape is None or shape.empty():
                raise AbutmentError(f"{path}: item {number} ({rule}) has a value that marks "
                                    f"no place ({value.to_s()})")
            box += shape
        if box.empty():
            raise AbutmentError(f"{path}: item {number} ({rule}) has no place")
        violations.append(Violation(rule, box))
    return violations


def each_category(database):
    pending = list(database.each_category())
    while pending:
        category = pending.pop()
        yield category
        pending.extend(category.each_sub_category())


def value_box(value):
    """Bounding box of a shape value, None for a float, string or label."""
    if value.is_box():
        return value.box()
    if value.is_polygon():
        return value.polygon().bbox()
    if value.is_path():
        return value.path().bbox()
    if value.is_edge():
        return value.edge().bbox()
    if value.is_edge_pair():
        return value.edge_pair().bbox()
    return None


def run_deck(klayout, deck_root, run, gds, top, folder):
    deck, switches = DECK_RUNS[run]
    report = folder / f"{run}.lyrdb"
    log = folder / f"{run}.log"
    report.unlink(missing_ok=True)
    command = [klayout, "-b", "-r", str(deck_root / deck),
               "-rd", f"input={gds.resolve()}", "-rd", f"report={report.resolve()}",
               "-rd", f"top_cell={top}", "-rd", f"topcell={top}"]
    for switch in (*COMMON_SWITCHES, *switches):
        command += ["-rd", switch]
    (folder / f"{run}.cmd").write_text(" ".join(command) + "\n")

    start = time.monotonic()
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    except OSError as error:
        raise AbutmentError(f"{run} deck: cannot start {klayout} ({error})") from None
    seconds = time.monotonic() - start

    if result.returncode != 0:
        raise AbutmentError(f"{run} deck: {klayout} exited with status {result.returncode}, see {log}")
    if not COMPLETED.search(log.read_text(errors="replace")):
        raise AbutmentError(f"{run} deck: {log} does not report a completed run")
    return read_report(report, top), seconds


def describe(violation, placements=()):
    marker = violation.box
    place = f"({marker.left:.3f}, {marker.bottom:.3f}; {marker.right:.3f}, {marker.top:.3f}) um"
    if violation.beside is not None:
        near = [violation.beside]
        place += f", {violation.distance:.4f} um apart"
    else:
        probe = db.Box(round(marker.left / DBU) - NEAR, round(marker.bottom / DBU) - NEAR,
                       round(marker.right / DBU) + NEAR, round(marker.top / DBU) + NEAR)
        near = [placement for placement in placements if placement.box.touches(probe)]
    cells = ", ".join(f"{p.cell} {p.orientation} in the {p.row} at x {p.box.left * DBU:.3f}"
                      for p in near)
    return f"{violation.rule} at {place}, beside {cells or 'no cell'}"


# ============================================================================
# Check
# ============================================================================

def check(cell, gds, out, pdk_root, orientations=DECK_ORIENTATIONS, deck_cells=DECK_CELLS,
          runs=tuple(DECK_RUNS), jobs=2, klayout="klayout", well_cells=None):
    """Deck runs in the given orientations and the wells run in all four.

    Returns the run results and the failure lines. Without well_cells the
    wells run takes every kit cell of CoreSite height.
    """
    if not pdk_root:
        raise AbutmentError("PDK_ROOT is not set")
    if not orientations or not deck_cells or not runs:
        raise AbutmentError("no orientation, kit cell or deck run to check")
    unknown = set(orientations) - set(DECK_ORIENTATIONS)
    if unknown:
        raise AbutmentError(f"no deck run in {', '.join(sorted(unknown))}, which signoff covers")
    kit_path = Path(pdk_root) / KIT_GDS
    deck_root = Path(pdk_root) / DECK_DIR
    try:
        limit = rule(WELL_RULE)
    except LayoutError as error:
        raise AbutmentError(str(error)) from None
    for run in runs:
        if not (deck_root / DECK_RUNS[run][0]).is_file():
            raise AbutmentError(f"no kit deck {deck_root / DECK_RUNS[run][0]}")

    # masters
    header = header_master(read_layout(gds, cell), cell, gds)
    if header.wells.is_empty():
        raise AbutmentError(f"{gds}: {cell} has no NWell (31/0) to check")
    kit_layout = read_layout(kit_path, "kit")
    if well_cells is None:
        well_cells = row_cells(kit_layout, kit_path)
    if not well_cells:
        raise AbutmentError("no kit cell for the wells run")
    kits = {name: kit_master(kit_layout, name, kit_path)
            for name in dict.fromkeys((*deck_cells, FILL_CELL, *well_cells))}

    # deck runs
    cases = []
    for orientation in orientations:
        assembly = build_case(header, [kits[name] for name in deck_cells], kits[FILL_CELL], orientation)
        folder = Path(out) / cell / orientation
        cases.append((orientation, assembly, write_case(assembly, folder), folder))

    def one(case, run):
        orientation, assembly, path, folder = case
        result = RunResult(orientation, run)
        try:
            violations, result.seconds = run_deck(klayout, deck_root, run, path,
                                                  assembly.top.name, folder)
            result.violations = tuple(violations)
        except AbutmentError as error:
            result.error = str(error)
        return result

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one, case, run) for case in cases for run in runs]
        results = [future.result() for future in futures]

    # wells run
    for orientation in ORIENTATIONS:
        start = time.monotonic()
        header_wells, neighbours = well_neighbours(header, [kits[name] for name in well_cells],
                                                   orientation)
        violations = tuple(well_clearance(header_wells, neighbours, limit))
        results.append(RunResult(orientation, WELL_RUN, time.monotonic() - start, violations,
                                 cells=len(well_cells)))

    failures = []
    placements = {orientation: assembly.placements for orientation, assembly, _, _ in cases}
    for result in results:
        label = f"{cell} {result.case} {result.run}"
        if result.error:
            failures.append(f"{label}: {result.error}")
        for violation in result.violations:
            failures.append(f"{label}: {describe(violation, placements.get(result.case, ()))}")
    return results, failures


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m layout.abutment",
                                     description="Check a double-height header beside kit cells: "
                                                 "the kit's KLayout DRC deck in MX and R180, and "
                                                 "NW.b1 to every kit row cell in all orientations.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--gds", help="header GDS (default build/gds/CELL.gds)")
    parser.add_argument("--out", default="build/abutment")
    parser.add_argument("--orientations", nargs="+", choices=DECK_ORIENTATIONS,
                        default=list(DECK_ORIENTATIONS), help="header orientations of the deck runs")
    parser.add_argument("--deck-cells", nargs="+", default=list(DECK_CELLS))
    parser.add_argument("--runs", nargs="+", choices=tuple(DECK_RUNS), default=list(DECK_RUNS),
                        help="kit deck runs; the wells run is always made")
    parser.add_argument("--well-cells", nargs="+",
                        help="kit cells of the wells run (default every kit cell of CoreSite height)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--klayout", default="klayout")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    gds = Path(args.gds or f"build/gds/{args.cell}.gds")
    stamp = Path(args.out) / args.cell / "passed"
    stamp.unlink(missing_ok=True)
    try:
        results, failures = check(args.cell, gds, args.out, os.environ.get("PDK_ROOT"),
                                  args.orientations, args.deck_cells, args.runs, args.jobs,
                                  args.klayout, args.well_cells)
    except AbutmentError as error:
        print(f"abutment: FAIL {args.cell}: {error}", file=sys.stderr)
        return 1

    for result in results:
        state = "error" if result.error else f"{len(result.violations)} violations"
        if result.run == WELL_RUN:
            state += f" beside {result.cells} kit cells"
        print(f"abutment: {args.cell} {result.case:<4} {result.run:<5} {result.seconds:6.1f} s  {state}")
    if failures:
        for line in failures:
            print(f"abutment: FAIL {line}", file=sys.stderr)
        return 1

    cells = results[-1].cells
    well_cells = ", ".join(args.well_cells) if args.well_cells else f"all {cells} kit cells of CoreSite height"
    summary = (f"{args.cell}: no violation in deck runs {', '.join(args.runs)} "
               f"({', '.join(args.orientations)} beside {', '.join(args.deck_cells)}) "
               f"and {WELL_RUN} ({', '.join(ORIENTATIONS)} beside {well_cells})")
    stamp.write_text(summary + "\n")
    print(f"abutment: PASS {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
