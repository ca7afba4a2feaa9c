# ============================================================================
# test_abutment.py   header abutment check against kit cells
# ============================================================================

import os
import stat
from pathlib import Path

import klayout.db as db
import pytest

from layout import abutment
from layout.abutment import AbutmentError
from tests.cases.abutment import header

CASES = Path(__file__).parent / "cases" / "abutment"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

CLEAR = header.CLEAR_INSET
CLOSE = round(CLEAR - 0.005, 3)
WIDE  = round(CLEAR + 0.5, 3)


# ============================================================================
# Helpers
# ============================================================================

def draw(tmp_path, cell, left=CLEAR, right=CLEAR, **options):
    return header.draw(tmp_path / f"{cell}.gds", cell=cell, left=left, right=right, **options)


def run(tmp_path, cell, gds, *extra):
    return abutment.main(["--cell", cell, "--gds", str(gds), "--out", str(tmp_path / "out"), *extra])


def stub_klayout(tmp_path, body):
    path = tmp_path / "klayout"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def header_boxes(placements):
    return [p.box for p in placements if p.row == "row pair"]


def marker_sides(failures, placements):
    """Left or right, for each NW.b1 marker, seen from the header it lies in."""
    sides = []
    for line in failures:
        assert "NW.b1 at " in line, line
        left, bottom, right, top = (float(value) for value in
                                    line.split(" at (")[1].split(")")[0].replace(";", ",").split(","))
        centre = (left + right) / 2 / abutment.DBU
        for box in header_boxes(placements):
            if box.left <= centre <= box.right:
                sides.append("left" if centre < box.center().x else "right")
    return sides


# ============================================================================
# Assembly
# ============================================================================

@pytest.mark.parametrize("orientation, expected", [
    ("R0",   (1, 2)),
    ("MX",   (1, 18)),
    ("MY",   (9, 2)),
    ("R180", (9, 18)),
])
def test_orientation_keeps_the_boundary(orientation, expected):
    trans = abutment.orient(orientation, 10, 20, 100, 200)
    point = trans * db.Point(1, 2)
    assert (point.x - 100, point.y - 200) == expected
    assert (db.Box(0, 0, 10, 20).transformed(trans)) == db.Box(100, 200, 110, 220)


def test_assembly_has_both_flips_beside_every_header(tmp_path):
    gds = draw(tmp_path, "tst_hdr_1")
    kit = Path(PDK_ROOT) / abutment.KIT_GDS
    assembly = abutment.build_case(gds, "tst_hdr_1", kit, abutment.KIT_CELLS, "R0")
    placements = assembly.placements
    headers = header_boxes(placements)
    assert len(headers) == 2 * len(abutment.KIT_CELLS)

    seen = set()
    for box in headers:
        for row, y in (("lower row", 0), ("upper row", abutment.ROW_HEIGHT)):
            left = [p for p in placements if p.row == row and p.box.right == box.left
                    and p.box.bottom == y]
            right = [p for p in placements if p.row == row and p.box.left == box.right
                     and p.box.bottom == y]
            assert len(left) == 1 and len(right) == 1
            assert left[0].orientation == right[0].orientation
            seen.add((left[0].cell, row, left[0].orientation))
    for kit in abutment.KIT_CELLS:
        assert {(kit, "lower row", "R0"), (kit, "lower row", "MY"),
                (kit, "upper row", "MX"), (kit, "upper row", "R180")} <= seen

    # rows below and above cover the whole strip without overlap
    span = max(p.box.right for p in placements if p.row == "lower row")
    for row in ("row below", "row above"):
        boxes = sorted((p.box for p in placements if p.row == row), key=lambda box: box.left)
        assert boxes[0].left == 0 and boxes[-1].right == span
        assert all(one.right == two.left for one, two in zip(boxes, boxes[1:]))


@pytest.mark.parametrize("orientation, centre_y", [("R0", 5.0), ("MX", 2.56), ("MY", 5.0), ("R180", 2.56)])
def test_assembly_places_the_header_in_its_orientation(tmp_path, orientation, centre_y):
    gds = draw(tmp_path, "tst_hdr_1", left=CLEAR, right=WIDE)
    kit = Path(PDK_ROOT) / abutment.KIT_GDS
    assembly = abutment.build_case(gds, "tst_hdr_1", kit, ("sg13g2_fill_1",), orientation)
    layout = assembly.layout
    pins = db.Region(assembly.top.begin_shapes_rec(layout.layer(*header.M2_PIN)))
    nwell = db.Region(assembly.top.begin_shapes_rec(layout.layer(*header.NWELL)))
    first = header_boxes(assembly.placements)[0]
    wells = (nwell.interacting(pins) & db.Region(first)).bbox()

    assert pins.count() == 2
    assert abs(pins.bbox().center().y * abutment.DBU - centre_y) < 1e-9
    inset = (wells.left - first.left) if orientation in ("R0", "MX") else (first.right - wells.right)
    assert inset == round(CLEAR / abutment.DBU)


# ============================================================================
# Well clearance
# ============================================================================

def wells_of(tmp_path, orientation="R0", kit_cells=abutment.KIT_CELLS, **drawing):
    gds = draw(tmp_path, "tst_hdr_1", **drawing)
    kit = Path(PDK_ROOT) / abutment.KIT_GDS
    assembly = abutment.build_case(gds, "tst_hdr_1", kit, kit_cells, orientation)
    return abutment.well_clearance(assembly, 1.8), assembly.placements


# Where sg13g2_dfrbpq_1 lies under and over the header, its NWell is notched
# away from the rail, so only the other two kit cells meet a low or high well.
@pytest.mark.parametrize("drawing, count", [
    ({}, 0),
    ({"left": CLOSE, "right": CLOSE}, 12),
    ({"left": 0.1, "right": 0.1}, 6),
    ({"bottom": 0.05, "top": 7.51}, 0),
    ({"bottom": 0.045}, 4),
    ({"top": 7.515}, 4),
])
def test_well_clearance_limit(tmp_path, drawing, count):
    violations, _ = wells_of(tmp_path, **drawing)
    assert len(violations) == count
    assert all(violation.rule == "NW.b1" for violation in violations)


# sg13g2_slgcp_1 takes its NWell 0.30 um past both edges, so 2.04 um is too little.
@pytest.mark.parametrize("inset, count", [(2.04, 4), (2.095, 4), (2.10, 0)])
def test_wider_kit_well_needs_a_deeper_inset(tmp_path, inset, count):
    violations, _ = wells_of(tmp_path, kit_cells=("sg13g2_slgcp_1",), left=inset, right=inset)
    assert len(violations) == count


@pytest.mark.parametrize("left, right, orientation, side", [
    (CLOSE, WIDE, "R0", "left"),
    (WIDE, CLOSE, "R0", "right"),
    (CLOSE, WIDE, "MY", "right"),
    (WIDE, CLOSE, "MY", "left"),
])
def test_well_clearance_finds_the_close_side(tmp_path, left, right, orientation, side):
    violations, placements = wells_of(tmp_path, orientation, left=left, right=right)
    lines = [abutment.describe(violation, placements) for violation in violations]
    assert len(lines) == 2 * len(abutment.KIT_CELLS)
    assert marker_sides(lines, placements) == [side] * len(lines)


# ============================================================================
# Kit deck runs
# ============================================================================

def test_switched_header_just_clear_of_kit_wells_passes(tmp_path):
    gds = draw(tmp_path, "tst_hdr_1", switch=True)
    assert run(tmp_path, "tst_hdr_1", gds, "--orientations", "R0") == 0
    assert (tmp_path / "out" / "tst_hdr_1" / "passed").is_file()


def test_header_well_0p005_closer_fails_nw_b1(tmp_path, capsys):
    gds = draw(tmp_path, "tst_hdr_1", left=CLOSE, right=CLOSE)
    assert run(tmp_path, "tst_hdr_1", gds, "--orientations", "R0", "--runs", "front") == 1
    failures = [line for line in capsys.readouterr().err.splitlines() if "FAIL" in line]
    for run_name in ("front", "wells"):
        found = [line for line in failures if f"tst_hdr_1 R0 {run_name}: " in line]
        assert len(found) == 4 * len(abutment.KIT_CELLS)
        assert all(" NW.b1 at " in line and "tst_hdr_1 R0 in the row pair" in line for line in found)
    assert not (tmp_path / "out" / "tst_hdr_1" / "passed").exists()


def test_switch_hides_nw_b1_from_the_deck(tmp_path):
    # The switch joins TVDD to VDD for the deck, so only the own run fails.
    gds = draw(tmp_path, "tst_hdr_1", left=CLOSE, right=CLOSE, switch=True)
    results, failures = abutment.check("tst_hdr_1", gds, tmp_path / "out", PDK_ROOT, ("R0",),
                                       runs=("front",))
    counts = {result.run: len(result.violations) for result in results}
    assert counts == {"front": 0, "wells": 4 * len(abutment.KIT_CELLS)}
    assert len(failures) == 4 * len(abutment.KIT_CELLS)


@pytest.mark.parametrize("left, right, side", [(CLOSE, WIDE, "left"), (WIDE, CLOSE, "right")])
def test_deck_fails_the_close_side(tmp_path, left, right, side):
    gds = draw(tmp_path, "tst_hdr_1", left=left, right=right)
    kit = Path(PDK_ROOT) / abutment.KIT_GDS
    _, failures = abutment.check("tst_hdr_1", gds, tmp_path / "out", PDK_ROOT, ("R0",),
                                 runs=("front",))
    placements = abutment.build_case(gds, "tst_hdr_1", kit, abutment.KIT_CELLS, "R0").placements
    deck = [line for line in failures if " R0 front: " in line]
    assert len(deck) == 2 * len(abutment.KIT_CELLS)
    assert marker_sides(deck, placements) == [side] * len(deck)


# ============================================================================
# Inputs that must fail
# ============================================================================

def test_missing_gds_fails(tmp_path, capsys):
    assert run(tmp_path, "tst_hdr_1", tmp_path / "tst_hdr_1.gds") == 1
    assert "no such GDS file" in capsys.readouterr().err


def test_missing_header_cell_fails(tmp_path, capsys):
    gds = draw(tmp_path, "tst_hdr_2")
    assert run(tmp_path, "tst_hdr_1", gds) == 1
    assert "no cell named tst_hdr_1" in capsys.readouterr().err


def test_missing_kit_cell_fails(tmp_path, capsys):
    gds = draw(tmp_path, "tst_hdr_1")
    assert run(tmp_path, "tst_hdr_1", gds, "--kit-cells", "sg13g2_nocell_1") == 1
    assert "no cell named sg13g2_nocell_1" in capsys.readouterr().err


@pytest.mark.parametrize("width, height", [(5.76, 3.78), (5.76 + 0.005, 7.56)])
def test_header_off_the_site_fails(tmp_path, capsys, width, height):
    gds = draw(tmp_path, "tst_hdr_1")
    layout = db.Layout()
    layout.read(str(gds))
    shapes = layout.cell("tst_hdr_1").shapes(layout.layer(*header.BOUNDARY))
    shapes.clear()
    shapes.insert(db.DBox(0, 0, width, height))
    layout.write(str(gds))
    assert run(tmp_path, "tst_hdr_1", gds) == 1
    assert "does not fit TiskewHdrSite" in capsys.readouterr().err


def test_missing_pdk_root_fails(tmp_path):
    gds = draw(tmp_path, "tst_hdr_1")
    with pytest.raises(AbutmentError, match="PDK_ROOT"):
        abutment.check("tst_hdr_1", gds, tmp_path / "out", None)


@pytest.mark.parametrize("body, message", [
    ("exit 3", "exited with status 3"),
    ("kill -SEGV $$", "exited with status -11"),
    ("echo 'KLayout DRC run for tables main completed in 1 seconds'", "no report"),
    ("for word; do case $word in report=*) echo '<report-database>' > ${word#report=};; esac; done",
     "does not report a completed run"),
])
def test_deck_run_that_cannot_finish_fails(tmp_path, capsys, body, message):
    gds = draw(tmp_path, "tst_hdr_1")
    klayout = stub_klayout(tmp_path, body)
    assert run(tmp_path, "tst_hdr_1", gds, "--orientations", "R0", "--runs", "front",
               "--klayout", klayout) == 1
    assert message in capsys.readouterr().err


def test_missing_klayout_fails(tmp_path, capsys):
    gds = draw(tmp_path, "tst_hdr_1")
    assert run(tmp_path, "tst_hdr_1", gds, "--orientations", "R0", "--runs", "front",
               "--klayout", str(tmp_path / "no_klayout")) == 1
    assert "cannot start" in capsys.readouterr().err


# ============================================================================
# Reports
# ============================================================================

def test_report_names_rule_and_place():
    violations = abutment.read_report(CASES / "violation.lyrdb", "tst_hdr_1_R0")
    assert [violation.rule for violation in violations] == ["NW.b1", "NW.b"]
    assert violations[0].box == db.DBox(0.72, 1.616, 2.515, 5.944)
    assert violations[1].box == db.DBox(10.5, 2, 11, 3)


def test_clean_report_has_no_violation():
    assert abutment.read_report(CASES / "clean.lyrdb", "tst_hdr_1_R0") == []


@pytest.mark.parametrize("name, message", [
    ("garbled",      "unreadable report"),
    ("no_items",     "no categories or items section"),
    ("no_rules",     "names no rule"),
    ("bad_value",    "unreadable value"),
    ("other_cell",   "not in tst_hdr_1_R0"),
    ("unknown_rule", "unknown rule"),
    ("absent",       "no report"),
])
def test_unusable_report_fails(name, message):
    with pytest.raises(AbutmentError, match=message):
        abutment.read_report(CASES / f"{name}.lyrdb", "tst_hdr_1_R0")
