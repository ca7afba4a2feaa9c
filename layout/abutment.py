# ============================================================================
# abutment.py   header beside kit cells, checked by the kit deck
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from layout.gdsutil import LayoutError, rule


class AbutmentError(Exception):
    pass


# ---------------------------------------------------------------- kit
KIT_GDS  = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
DECK_DIR = Path("ihp-sg13g2/libs.tech/klayout/tech/drc")

# signoff's abutment check pairs CoreSite cells with these three kit cells.
KIT_CELLS = ("sg13g2_fill_1", "sg13g2_nand2_1", "sg13g2_dfrbpq_1")
FILL_CELL = "sg13g2_fill_1"

# ---------------------------------------------------------------- deck runs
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

# The deck joins source and drain through the channel, so the switch puts the
# header's TVDD well on the VDD net of its neighbours and the deck applies NW.b
# where NW.b1 is meant. The wells run therefore checks NW.b1 between every
# header NWell and every kit NWell itself.
WELL_RULE = "NW.b1"
WELL_RUN  = "wells"

# ---------------------------------------------------------------- rows (dbu)
DBU           = 0.001
SITE_WIDTH    = 480
ROW_HEIGHT    = 3780
HEADER_HEIGHT = 7560
BOUNDARY      = (189, 4)
NWELL         = (31, 0)

ORIENTATIONS = ("R0", "MX", "MY", "R180")

# Row name, lower edge, kit orientation beside a plain and a mirrored pair
PAIR_ROWS = (
    ("lower row", 0,          "R0", "MY"),
    ("upper row", ROW_HEIGHT, "MX", "R180"),
)
OUTER_ROWS = (
    ("row below", -ROW_HEIGHT,   "MX"),
    ("row above", HEADER_HEIGHT, "R0"),
)

# Markers within this distance name the cells beside them
NEAR = 500

VALUE_KINDS = ("polygon", "edge-pair", "edge", "box", "path")
COORDINATE  = re.compile(r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?),(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")


@dataclass(frozen=True)
class Placement:
    cell:        str
    orientation: str
    row:         str
    box:         db.Box


@dataclass(frozen=True)
class Violation:
    rule: str
    box:  db.DBox


@dataclass
class DeckResult:
    case:       str
    run:        str
    seconds:    float = 0.0
    violations: tuple = ()
    error:      str = ""


# ============================================================================
# Assembly
# ============================================================================

def read_layout(path, what):
    path = Path(path)
    if not path.is_file():
        raise AbutmentError(f"{what}: no such GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AbutmentError(f"{what}: cannot read {path} ({error})") from None
    return layout


def source_cell(layout, name, path):
    cell = layout.cell(name)
    if cell is None:
        raise AbutmentError(f"{path}: no cell named {name}")
    index = layout.find_layer(*BOUNDARY)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise AbutmentError(f"{path}: cell {name} has no prBoundary (189/4)")
    scale = layout.dbu / DBU
    bounds = region.bbox().transformed(db.ICplxTrans(scale))
    return cell, bounds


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


class Assembly:
    def __init__(self, top_name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(top_name)
        self.masters = {}
        self.placements = []
        self.header_wells = db.Region()
        self.kit_wells = db.Region()
        self.header = None

    def add_master(self, layout, name, path):
        cell, bounds = source_cell(layout, name, path)
        if bounds.left != 0 or bounds.bottom != 0:
            raise AbutmentError(f"{path}: prBoundary of {name} does not start at the origin")
        target = self.layout.create_cell(name)
        target.copy_tree(cell)
        wells = db.Region(target.begin_shapes_rec(self.layout.layer(*NWELL))).merged()
        self.masters[name] = (target, bounds.width(), bounds.height(), wells)
        return bounds

    def place(self, name, orientation, row, x, y):
        cell, width, height, wells = self.masters[name]
        trans = orient(orientation, width, height, x, y)
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        self.placements.append(Placement(name, orientation, row, db.Box(x, y, x + width, y + height)))
        if name == self.header:
            self.header_wells += wells.transformed(trans)
        else:
            self.kit_wells += wells.transformed(trans)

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


def build_case(header_path, header, kit_path, kit_cells, orientation):
    """Header in one orientation with every kit cell, plain and mirrored, on both sides."""
    header_layout = read_layout(header_path, header)
    kit_layout = read_layout(kit_path, "kit")
    assembly = Assembly(f"{header}_{orientation}")
    assembly.header = header

    # masters
    bounds = assembly.add_master(header_layout, header, header_path)
    if bounds.height() != HEADER_HEIGHT or bounds.width() <= 0 or bounds.width() % SITE_WIDTH:
        raise AbutmentError(f"{header_path}: {header} is {bounds.width() * DBU:.3f} by "
                            f"{bounds.height() * DBU:.3f} um, which does not fit TiskewHdrSite "
                            f"(0.48 by 7.56 um)")
    for kit in dict.fromkeys((*kit_cells, FILL_CELL)):
        kit_bounds = assembly.add_master(kit_layout, kit, kit_path)
        if kit_bounds.height() != ROW_HEIGHT or kit_bounds.width() % SITE_WIDTH:
            raise AbutmentError(f"{kit_path}: {kit} does not fit CoreSite")

    # one segment per kit cell and flip
    header_width = bounds.width()
    x = 0
    for kit in kit_cells:
        kit_width = assembly.masters[kit][1]
        width = 2 * kit_width + header_width
        for mirrored in (False, True):
            for row, y, plain, flipped in PAIR_ROWS:
                placed = flipped if mirrored else plain
                assembly.place(kit, placed, row, x, y)
                assembly.place(kit, placed, row, x + kit_width + header_width, y)
            assembly.place(header, orientation, "row pair", x + kit_width, 0)
            for row, y, placed in OUTER_ROWS:
                assembly.fill_row(kit, row, y, placed, x, width)
            x += width

    # The deck gets one flat cell, so that every marker is in top coordinates.
    assembly.top.flatten(True)
    return assembly


def write_case(assembly, folder):
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / "assembly.gds"
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    assembly.layout.write(str(gds), options)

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

def well_clearance(assembly, limit_um):
    """Markers where a header's NWell comes within the limit of a kit cell's NWell."""
    limit = round(limit_um / DBU)
    header_wells = assembly.header_wells.merged()
    kit_wells = assembly.kit_wells.merged()
    boxes = [pair.bbox() for pair in header_wells.separation_check(kit_wells, limit).each()]
    boxes += [polygon.bbox() for polygon in header_wells.interacting(kit_wells).each()]
    return [Violation(WELL_RULE, db.DBox(box.left * DBU, box.bottom * DBU,
                                         box.right * DBU, box.top * DBU)) for box in boxes]


# ============================================================================
# Deck runs and reports
# ============================================================================

def read_report(path, top):
    path = Path(path)
    if not path.is_file():
        raise AbutmentError(f"{path}: no report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise AbutmentError(f"{path}: unreadable report ({error})") from None
    if root.tag != "report-database":
        raise AbutmentError(f"{path}: not a KLayout report database")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise AbutmentError(f"{path}: report has no categories or items section")
    rules = {category.findtext("name", "").strip() for category in categories.iter("category")}
    if not rules - {""}:
        raise AbutmentError(f"{path}: report names no rule, so the deck checked nothing")

    violations = []
    for number, item in enumerate(items.findall("item"), 1):
        rule = item.findtext("category", "").strip().strip("'")
        if rule not in rules:
            raise AbutmentError(f"{path}: item {number} has an unknown rule {rule!r}")
        cell = item.findtext("cell", "").strip().strip("'")
        if cell != top:
            raise AbutmentError(f"{path}: item {number} lies in cell {cell!r}, not in {top}")
        points = []
        values = item.find("values")
        for value in ([] if values is None else values.findall("value")):
            text = (value.text or "").strip()
            kind, _, geometry = text.partition(":")
            found = COORDINATE.findall(geometry)
            if kind.strip() not in VALUE_KINDS or not found:
                raise AbutmentError(f"{path}: item {number} has an unreadable value {text!r}")
            points.extend(db.DPoint(float(x), float(y)) for x, y in found)
        if not points:
            raise AbutmentError(f"{path}: item {number} ({rule}) has no place")
        box = db.DBox()
        for point in points:
            box += point
        violations.append(Violation(rule, box))
    return violations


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


def describe(violation, placements):
    marker = violation.box
    probe = db.Box(round(marker.left / DBU) - NEAR, round(marker.bottom / DBU) - NEAR,
                   round(marker.right / DBU) + NEAR, round(marker.top / DBU) + NEAR)
    near = [placement for placement in placements if placement.box.touches(probe)]
    place = (f"({marker.left:.3f}, {marker.bottom:.3f}; {marker.right:.3f}, {marker.top:.3f}) um")
    cells = ", ".join(f"{p.cell} {p.orientation} in the {p.row} at x {p.box.left * DBU:.3f}"
                      for p in near)
    return f"{violation.rule} at {place}, beside {cells or 'no cell'}"


# ============================================================================
# Check
# ============================================================================

def check(cell, gds, out, pdk_root, orientations=ORIENTATIONS, kit_cells=KIT_CELLS,
          runs=tuple(DECK_RUNS), jobs=2, klayout="klayout"):
    """Build and check every case. Returns the deck results and the failure lines."""
    if not pdk_root:
        raise AbutmentError("PDK_ROOT is not set")
    if not orientations or not kit_cells or not runs:
        raise AbutmentError("no orientation, kit cell or deck run to check")
    kit_path = Path(pdk_root) / KIT_GDS
    deck_root = Path(pdk_root) / DECK_DIR
    try:
        limit = rule(WELL_RULE)
    except LayoutError as error:
        raise AbutmentError(str(error)) from None
    for run in runs:
        if not (deck_root / DECK_RUNS[run][0]).is_file():
            raise AbutmentError(f"no kit deck {deck_root / DECK_RUNS[run][0]}")

    # assemblies
    cases = []
    for orientation in orientations:
        assembly = build_case(gds, cell, kit_path, kit_cells, orientation)
        folder = Path(out) / cell / orientation
        cases.append((orientation, assembly, write_case(assembly, folder), folder))

    # deck runs
    def one(case, run):
        orientation, assembly, path, folder = case
        result = DeckResult(orientation, run)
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

    for orientation, assembly, _, _ in cases:
        start = time.monotonic()
        violations = tuple(well_clearance(assembly, limit))
        results.append(DeckResult(orientation, WELL_RUN, time.monotonic() - start, violations))

    failures = []
    placements = {orientation: assembly.placements for orientation, assembly, _, _ in cases}
    for result in results:
        label = f"{cell} {result.case} {result.run}"
        if result.error:
            failures.append(f"{label}: {result.error}")
        for violation in result.violations:
            failures.append(f"{label}: {describe(violation, placements[result.case])}")
    return results, failures


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m layout.abutment",
                                     description="Check a double-height header beside kit cells "
                                                 "with the kit's KLayout DRC deck.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--gds", help="header GDS (default build/gds/CELL.gds)")
    parser.add_argument("--out", default="build/abutment")
    parser.add_argument("--orientations", nargs="+", choices=ORIENTATIONS, default=list(ORIENTATIONS))
    parser.add_argument("--kit-cells", nargs="+", default=list(KIT_CELLS))
    parser.add_argument("--runs", nargs="+", choices=tuple(DECK_RUNS), default=list(DECK_RUNS),
                        help="kit deck runs; the wells run is always made")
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
                                  args.orientations, args.kit_cells, args.runs, args.jobs,
                                  args.klayout)
    except AbutmentError as error:
        print(f"abutment: FAIL {args.cell}: {error}", file=sys.stderr)
        return 1

    for result in results:
        state = "error" if result.error else f"{len(result.violations)} violations"
        print(f"abutment: {args.cell} {result.case:<4} {result.run:<5} {result.seconds:6.1f} s  {state}")
    if failures:
        for line in failures:
            print(f"abutment: FAIL {line}", file=sys.stderr)
        return 1

    summary = (f"{args.cell}: no violation in {len(args.orientations)} orientations "
               f"({', '.join(args.orientations)}) beside {', '.join(args.kit_cells)}, "
               f"deck runs {', '.join(args.runs)} and {WELL_RUN}")
    stamp.write_text(summary + "\n")
    print(f"abutment: PASS {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
