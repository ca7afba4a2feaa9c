# ============================================================================
# test_abutment.py   header abutment check against kit cells
# ============================================================================

import math
import os
import stat
from pathlib import Path

import klayout.db as db
import pytest

from layout import abutment
from layout.abutment import AbutmentError
from tests.cases.abutment import header, kit as made_kit

CASES = Path(__file__).parent / "cases" / "abutment"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_PATH = Path(PDK_ROOT) / abutment.KIT_GDS
LIMIT = abutment.rule(abutment.WELL_RULE)

CLEAR = header.CLEAR_INSET
CLOSE = round(CLEAR - 0.005, 3)
WIDE  = round(CLEAR + 0.5, 3)

# Kit cells whose NWell reaches furthest past a side and lowest
FAR_SIDE  = {"sg13g2_slgcp_1", "sg13g2_dlhq_1"}
FAR_DOWN  = {"sg13g2_dlhq_1"}


# ============================================================================
# Helpers
# ============================================================================

@pytest.fixture(scope="module")
def kit():
    layout = abutment.read_layout(KIT_PATH, "kit")
    names = abutment.row_cells(layout, KIT_PATH)
    return layout, {name: abutment.kit_master(layout, name, KIT_PATH) for name in names}


def draw(tmp_path, cell, left=CLEAR, right=CLEAR, **options):
    return header.draw(tmp_path / f"{cell}.gds", cell=cell, left=left, right=right, **options)


def header_of(gds, cell="tst_hdr_1"):
    return abutment.header_master(abutment.read_layout(gds, cell), cell, gds)


def run(tmp_path, cell, gds, *extra):
    return abutment.main(["--cell", cell, "--gds", str(gds), "--out", str(tmp_path / "out"), *extra])


def stub_klayout(tmp_path, body):
    path = tmp_path / "klayout"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def fake_pdk(tmp_path, kit_cells=None, kit_text=None):
    """PDK root with the kit's decks, and a made-up kit GDS if one is given."""
    root = tmp_path / "pdk"
    decks = root / abutment.DECK_DIR
    decks.parent.mkdir(parents=True)
    decks.symlink_to(Path(PDK_ROOT) / abutment.DECK_DIR)
    path = root / abutment.KIT_GDS
    if kit_cells is not None:
        made_kit.draw(path, kit_cells)
    if kit_text is not None:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(kit_text)
    return root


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


def wells_of(tmp_path, kit, orientation, **drawing):
    masters = header_of(draw(tmp_path, "tst_hdr_1", **drawing))
    header_wells, neighbours = abutment.well_neighbours(masters, list(kit[1].values()), orientation)
    return abutment.well_clearance(header_wells, neighbours, LIMIT), masters.width


def offenders(violations, width):
    """Cell, orientation, row and side of every kit placement that a marker names."""
    found = set()
    for violation in violations:
        placement = violation.beside
        if placement.row in ("row below", "row above"):
            side = placement.row
        else:
            side = "left" if placement.box.right <= 0 else "right"
            assert placement.box.right <= 0 or placement.box.left >= width
        found.add((placement.cell, placement.orientation, placement.row, side))
    return found


# ============================================================================
# Kit row cells
# ============================================================================

def test_row_cells_are_the_cells_of_coresite_height(tmp_path):
    path = made_kit.draw(tmp_path / "kit.gds", {
        "sg13g2_row_2":  (0.96, 3.78),
        "sg13g2_row_1":  (0.48, 3.78),
        "sg13g2_tall_1": (0.48, 7.56),
        "sg13g2_low_1":  (0.48, 3.775),
        "sg13g2_part":   (0.48, None),
    })
    layout = abutment.read_layout(path, "kit")
    assert abutment.row_cells(layout, path) == ("sg13g2_row_1", "sg13g2_row_2")


def test_row_cells_of_the_kit(kit):
    names = set(kit[1])
    assert {*abutment.DECK_CELLS, "sg13g2_slgcp_1"} <= names
    assert all(master.height == abutment.ROW_HEIGHT for master in kit[1].values())


def test_kit_wells_that_set_the_limits(kit):
    reach, low = {}, {}
    for name, master in kit[1].items():
        box = master.wells.bbox()
        reach[name] = max(-box.left, box.right - master.width)
        low[name] = box.bottom
    furthest = max(reach.values())
    lowest = min(low.values())
    assert {name for name, value in reach.items() if value == furthest} == FAR_SIDE
    assert {name for name, value in low.items() if value == lowest} == FAR_DOWN
    assert round(LIMIT + furthest * abutment.DBU, 3) == CLEAR
    assert round(LIMIT - lowest * abutment.DBU, 3) == header.CLEAR_BOTTOM
    assert round(header.HEIGHT - header.CLEAR_BOTTOM, 3) == header.CLEAR_TOP


def test_kit_without_row_cells_fails(tmp_path):
    path = made_kit.draw(tmp_path / "kit.gds", {"sg13g2_tall_1": (0.48, 7.56)})
    with pytest.raises(AbutmentError, match="no cell of CoreSite height"):
        abutment.row_cells(abutment.read_layout(path, "kit"), path)


def test_row_cell_off_the_site_fails(tmp_path, monkeypatch, capsys):
    root = fake_pdk(tmp_path, {**{name: (0.48, 3.78) for name in abutment.DECK_CELLS},
                               "sg13g2_odd_1": (0.50, 3.78)})
    monkeypatch.setenv("PDK_ROOT", str(root))
    assert run(tmp_path, "tst_hdr_1", draw(tmp_path, "tst_hdr_1")) == 1
    assert "sg13g2_odd_1 does not fit CoreSite" in capsys.readouterr().err


# ============================================================================
# Deck assembly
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


def test_deck_assembly_has_both_flips_around_every_header(tmp_path, kit):
    masters = kit[1]
    deck = [masters[name] for name in abutment.DECK_CELLS]
    assembly = abutment.build_case(header_of(draw(tmp_path, "tst_hdr_1")), deck,
                                   masters[abutment.FILL_CELL], "MX")
    placements = assembly.placements
    headers = header_boxes(placements)
    assert len(headers) == 2 * len(abutment.DECK_CELLS)
    assert {p.orientation for p in placements if p.row == "row pair"} == {"MX"}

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
        for row, y in (("row below", -abutment.ROW_HEIGHT), ("row above", abutment.HEADER_HEIGHT)):
            over = [p for p in placements if p.row == row and p.box.bottom == y
                    and p.box.left < box.right and p.box.right > box.left]
            seen.update((p.cell, row, p.orientation) for p in over)
    for name in abutment.DECK_CELLS:
        assert {(name, "lower row", "R0"), (name, "lower row", "MY"),
                (name, "upper row", "MX"), (name, "upper row", "R180"),
                (name, "row below", "MX"), (name, "row below", "R180"),
                (name, "row above", "R0"), (name, "row above", "MY")} <= seen

    # rows below and above cover the whole strip without overlap
    span = max(p.box.right for p in placements if p.row == "lower row")
    for row in ("row below", "row above"):
        boxes = sorted((p.box for p in placements if p.row == row), key=lambda box: box.left)
        assert boxes[0].left == 0 and boxes[-1].right == span
        assert all(one.right == two.left for one, two in zip(boxes, boxes[1:]))


@pytest.mark.parametrize("orientation, centre_y", [("R0", 5.0), ("MX", 2.56), ("MY", 5.0), ("R180", 2.56)])
def test_assembly_places_the_header_in_its_orientation(tmp_path, kit, orientation, centre_y):
    fill = kit[1][abutment.FILL_CELL]
    hdr = header_of(draw(tmp_path, "tst_hdr_1", left=CLEAR, right=WIDE))
    assembly = abutment.build_case(hdr, [fill], fill, orientation)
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
# Wells run
# ============================================================================

def test_wells_run_places_every_kit_cell_around_the_header(tmp_path, kit):
    fill = kit[1][abutment.FILL_CELL]
    hdr = header_of(draw(tmp_path, "tst_hdr_1"))
    _, neighbours = abutment.well_neighbours(hdr, [fill], "R0")
    placements = [placement for placement, _ in neighbours]
    for row, y, *flips in abutment.PAIR_ROWS:
        for flip in flips:
            boxes = [p.box for p in placements if p.row == row and p.orientation == flip]
            assert boxes == [db.Box(-fill.width, y, 0, y + fill.height),
                             db.Box(hdr.width, y, hdr.width + fill.width, y + fill.height)]
    for row, y, *flips in abutment.OUTER_ROWS:
        for flip in flips:
            lefts = [p.box.left for p in placements if p.row == row and p.orientation == flip]
            assert lefts == list(range(-fill.width, hdr.width + 1, abutment.SITE_WIDTH))


@pytest.mark.parametrize("first, second, expected", [
    (db.Edge(0, 0, 0, 0),   db.Edge(130, -1795, 130, -1795), math.hypot(130, 1795)),
    (db.Edge(0, 0, 100, 0), db.Edge(300, 50, 400, 80),       math.hypot(200, 50)),
    (db.Edge(0, 0, 100, 0), db.Edge(50, 30, 60, 500),        30),
    (db.Edge(0, 0, 100, 0), db.Edge(50, -10, 50, 10),        0),
])
def test_gap_is_the_least_distance_between_the_edges(first, second, expected):
    for pair in (db.EdgePair(first, second), db.EdgePair(second, first)):
        assert abs(abutment.gap(pair) - expected) < 1e-9


@pytest.mark.parametrize("orientation", abutment.ORIENTATIONS)
def test_header_just_clear_of_every_kit_well_passes(tmp_path, kit, orientation):
    violations, _ = wells_of(tmp_path, kit, orientation, bottom=header.CLEAR_BOTTOM, top=header.CLEAR_TOP)
    assert violations == []


@pytest.mark.parametrize("orientation", abutment.ORIENTATIONS)
@pytest.mark.parametrize("left, right, close", [(CLOSE, WIDE, "left"), (WIDE, CLOSE, "right")])
def test_well_0p005_closer_fails_beside_the_furthest_kit_wells(tmp_path, kit, orientation,
                                                               left, right, close):
    violations, width = wells_of(tmp_path, kit, orientation, left=left, right=right)
    side = close if orientation in ("R0", "MX") else {"left": "right", "right": "left"}[close]

    # sg13g2_dlhq_1 reaches 0.30 um only past its right edge, so only the flips
    # that turn that edge to the header fail.
    facing = ("R0", "MX") if side == "left" else ("MY", "R180")
    expected = {("sg13g2_slgcp_1", flip, row, side)
                for row, _, *flips in abutment.PAIR_ROWS for flip in flips}
    expected |= {("sg13g2_dlhq_1", flip, row, side)
                 for row, _, *flips in abutment.PAIR_ROWS for flip in flips if flip in facing}
    assert offenders(violations, width) == expected
    assert all(violation.rule == "NW.b1" and LIMIT - 0.0051 < violation.distance < LIMIT
               for violation in violations)


@pytest.mark.parametrize("orientation", abutment.ORIENTATIONS)
@pytest.mark.parametrize("drawing, edge", [
    ({"bottom": round(header.CLEAR_BOTTOM - 0.005, 3), "top": header.CLEAR_TOP}, "bottom"),
    ({"bottom": header.CLEAR_BOTTOM, "top": round(header.CLEAR_TOP + 0.005, 3)}, "top"),
])
def test_well_0p005_closer_fails_beside_the_lowest_kit_well(tmp_path, kit, orientation, drawing, edge):
    violations, width = wells_of(tmp_path, kit, orientation, **drawing)
    flipped = orientation in ("MX", "R180")
    row = "row below" if (edge == "bottom") != flipped else "row above"
    assert {(cell, row) for cell, _, row, _ in offenders(violations, width)} == {
        (cell, row) for cell in FAR_DOWN}
    assert all(LIMIT - 0.0051 < violation.distance < LIMIT for violation in violations)


def test_overlapping_wells_fail(tmp_path, kit):
    violations, width = wells_of(tmp_path, kit, "R0", left=0.1, right=WIDE)
    touching = {(cell, flip) for violation in violations if violation.distance == 0
                for cell, flip, _, side in offenders([violation], width) if side == "left"}
    assert touching == {(name, flip) for name in kit[1] for flip in abutment.ORIENTATIONS}


def test_header_without_nwell_fails(tmp_path):
    gds = draw(tmp_path, "tst_hdr_1")
    layout = db.Layout()
    layout.read(str(gds))
    layout.cell("tst_hdr_1").shapes(layout.layer(*header.NWELL)).clear()
    layout.write(str(gds))
    with pytest.raises(AbutmentError, match="has no NWell"):
        abutment.check("tst_hdr_1", gds, tmp_path / "out", PDK_ROOT, ("MX",), runs=("front",))


# ============================================================================
# Kit deck runs
# ============================================================================

def test_switched_header_just_clear_of_kit_wells_passes(tmp_path, capsys):
    gds = draw(tmp_path, "tst_hdr_1", switch=True)
    assert run(tmp_path, "tst_hdr_1", gds, "--orientations", "MX") == 0
    assert (tmp_path / "out" / "tst_hdr_1" / "passed").is_file()
    lines = [line for line in capsys.readouterr().out.splitlines() if " PASS " not in line]
    assert sum(" wells " in line for line in lines) == len(abutment.ORIENTATIONS)
    assert sum(" MX " in line and " wells " not in line for line in lines) == len(abutment.DECK_RUNS)


def test_header_well_0p005_closer_fails_nw_b1(tmp_path, capsys):
    gds = draw(tmp_path, "tst_hdr_1", left=CLOSE, right=CLOSE)
    assert run(tmp_path, "tst_hdr_1", gds, "--orientations", "MX", "--runs", "front") == 1
    failures = [line for line in capsys.readouterr().err.splitlines() if "FAIL" in line]
    deck = [line for line in failures if "tst_hdr_1 MX front: " in line]
    assert deck and all(" NW.b1 at " in line and "tst_hdr_1 MX in the row pair" in line
                        and "sg13g2_dlhq_1" in line for line in deck)
    for orientation in abutment.ORIENTATIONS:
        assert any(f"tst_hdr_1 {orientation} wells: NW.b1 at " in line for line in failures)
    assert not (tmp_path / "out" / "tst_hdr_1" / "passed").exists()


def test_switch_hides_nw_b1_from_the_deck(tmp_path):
    # The switch joins TVDD to VDD for the deck, so only the own run fails.
    gds = draw(tmp_path, "tst_hdr_1", left=CLOSE, right=CLOSE, switch=True)
    results, failures = abutment.check("tst_hdr_1", gds, tmp_path / "out", PDK_ROOT, ("MX",),
                                       runs=("front",))
    counts = {(result.case, result.run): len(result.violations) for result in results}
    assert counts.pop(("MX", "front")) == 0
    assert set(counts) == {(orientation, "wells") for orientation in abutment.ORIENTATIONS}
    assert all(counts.values())
    assert len(failures) == sum(counts.values())


@pytest.mark.parametrize("left, right, side", [(CLOSE, WIDE, "left"), (WIDE, CLOSE, "right")])
def test_deck_fails_the_close_side(tmp_path, kit, left, right, side):
    gds = draw(tmp_path, "tst_hdr_1", left=left, right=right)
    _, failures = abutment.check("tst_hdr_1", gds, tmp_path / "out", PDK_ROOT, ("MX",),
                                 runs=("front",))
    masters = kit[1]
    placements = abutment.build_case(header_of(gds), [masters[name] for name in abutment.DECK_CELLS],
                                     masters[abutment.FILL_CELL], "MX").placements
    deck = [line for line in failures if " MX front: " in line]
    assert deck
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


@pytest.mark.parametrize("option", ["--deck-cells", "--well-cells"])
def test_missing_kit_cell_fails(tmp_path, capsys, option):
    gds = draw(tmp_path, "tst_hdr_1")
    assert run(tmp_path, "tst_hdr_1", gds, option, "sg13g2_nocell_1") == 1
    assert "no cell named sg13g2_nocell_1" in capsys.readouterr().err


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(fake_pdk(tmp_path)))
    assert run(tmp_path, "tst_hdr_1", draw(tmp_path, "tst_hdr_1")) == 1
    error = capsys.readouterr().err
    assert "kit: " in error and "no such GDS file" in error


def test_garbled_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(fake_pdk(tmp_path, kit_text="not a GDS file\n")))
    assert run(tmp_path, "tst_hdr_1", draw(tmp_path, "tst_hdr_1")) == 1
    error = capsys.readouterr().err
    assert "kit: " in error and "cannot read GDS" in error


def test_missing_deck_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert run(tmp_path, "tst_hdr_1", draw(tmp_path, "tst_hdr_1")) == 1
    assert "no kit deck" in capsys.readouterr().err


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


@pytest.mark.parametrize("orientation", ["R0", "MY"])
def test_deck_run_in_an_orientation_of_signoff_fails(tmp_path, orientation):
    gds = draw(tmp_path, "tst_hdr_1")
    with pytest.raises(AbutmentError, match="which signoff covers"):
        abutment.check("tst_hdr_1", gds, tmp_path / "out", PDK_ROOT, ("MX", orientation))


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
    assert run(tmp_path, "tst_hdr_1", gds, "--orientations", "MX", "--runs", "front",
               "--klayout", klayout) == 1
    assert message in capsys.readouterr().err


def test_missing_klayout_fails(tmp_path, capsys):
    gds = draw(tmp_path, "tst_hdr_1")
    assert run(tmp_path, "tst_hdr_1", gds, "--orientations", "MX", "--runs", "front",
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


def test_marker_box_spans_every_value_in_either_order():
    violations = abutment.read_report(CASES / "shapes.lyrdb", "tst_hdr_1_R0")
    assert [violation.box for violation in violations] == [
        db.DBox(0.5, 2, 3, 6),
        db.DBox(0.5, 2, 3, 6),
        db.DBox(4, 4, 4, 4),
        db.DBox(10, 9.5, 12, 10.5),
    ]


def test_rule_in_a_group_keeps_its_own_name():
    violations = abutment.read_report(CASES / "nested.lyrdb", "tst_hdr_1_R0")
    assert [violation.rule for violation in violations] == ["NW.c", "NW.b1"]


@pytest.mark.parametrize("name, message", [
    ("garbled",           r"unreadable report \(.*no element found"),
    ("empty",             r"unreadable report \(.*unknown format"),
    ("not_report",        r"unreadable report \(.*unknown format"),
    ("bad_value",         r"unreadable report \(.*Expected ',' here"),
    ("unknown_rule",      r"unreadable report \(.*'NW\.q' is not a valid category path"),
    ("unquoted_rule",     r"unreadable report \(.*NW\.b1 is not a valid category path"),
    ("other_cell",        r"unreadable report \(.*sg13g2_nand2_1 is not a valid cell name"),
    ("no_rules",          "names no rule"),
    ("blank_rule",        "names no rule"),
    ("no_item_rule",      "item 1 has an unknown rule"),
    ("other_cell_listed", "item 2 lies in cell 'sg13g2_nand2_1', not in tst_hdr_1_R0"),
    ("no_item_cell",      "item 1 lies in cell '', not in tst_hdr_1_R0"),
    ("no_place",          r"item 2 \(NW\.b\) has no place"),
    ("empty_polygon",     r"item 1 \(NW\.b1\) has a value that marks no place \(polygon"),
    ("label_value",       r"item 1 \(NW\.b1\) has a value that marks no place \(label"),
    ("float_value",       r"item 1 \(NW\.b1\) has a value that marks no place \(float"),
    ("absent",            "no report"),
    ("no_items",          "report has no items section"),
    # ReportDatabase.load also takes KLayout's plain-text marker format, which
    # the deck never writes.
    ("text_format",       "report has no items section"),
])
def test_unusable_report_fails(name, message):
    path = CASES / f"{name}.lyrdb"
    with pytest.raises(AbutmentError, match=message) as error:
        abutment.read_report(path, "tst_hdr_1_R0")
    assert str(error.value).startswith(f"{path}: ")
