# ============================================================================
# test_fallback.py   netlist-driven generator for single-height cells
# ============================================================================

from pathlib import Path

import pytest

import klayout.db as db

from char import spice
from char.netlist import read_netlist
from layout import fallback, template
from layout.gdsutil import LayoutError, find_cell, layer_index, read_gds, to_um, write_gds
from rules.sg13g2_rules import RULES

CASES   = Path(__file__).parent / "cases" / "layout"
COLUMNS = Path(__file__).parent / "cases" / "fallback"
CELLS   = Path(__file__).parent.parent / "cells"
KIT_GDS = spice.pdk_root() / spice.KIT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def load(path):
    return read_netlist(path, require_skew=False)


def inverter(tmp_path, nmos, pmos, name="tst_inv"):
    """Netlist of an inverter with the given finger widths (um) per device type."""
    lines = [f".subckt {name} Y A VDD VSS"]
    for index, width in enumerate(nmos):
        lines.append(f"XN{index} Y A VSS VSS sg13_lv_nmos w={width}u l=0.13u ng=1 m=1")
    for index, width in enumerate(pmos):
        lines.append(f"XP{index} Y A VDD VDD sg13_lv_pmos w={width}u l=0.13u ng=1 m=1")
    lines.append(".ends")
    path = tmp_path / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return load(path)


def built_width(subckt):
    return to_um(fallback.CellBuilder(subckt).width)


# ---------------------------------------------------------------- widths
@pytest.mark.parametrize("case, width", [("inv_hi", 1.92), ("inv_lo", 1.44), ("inv_ng2", 1.92)])
def test_width_from_netlist(case, width):
    assert built_width(load(CASES / f"{case}.spice")) == width


def test_more_fingers_widen_the_cell(tmp_path):
    assert built_width(inverter(tmp_path, [0.30], [1.11, 1.11, 1.11])) == 2.40


def test_device_bands_from_template():
    builder = fallback.CellBuilder(load(CASES / "inv_lo.spice"))
    assert builder.bands == {"nmos": (480, 1440), "pmos": (2060, 3300)}


def test_device_bands_follow_the_rule_table():
    builder = fallback.CellBuilder(load(CASES / "inv_lo.spice"), dict(RULES, **{"pSD.j": 0.35}))
    assert builder.bands["nmos"] == (530, 1410)


# ---------------------------------------------------------------- device limits
@pytest.mark.parametrize("width, fails", [(0.96, False), (0.965, True)])
def test_nmos_band_limit(tmp_path, width, fails):
    subckt = inverter(tmp_path, [width], [0.50])
    if fails:
        with pytest.raises(LayoutError, match="does not fit the NMOS band"):
            fallback.build(subckt)
    else:
        fallback.build(subckt)


@pytest.mark.parametrize("width, fails", [(1.24, False), (1.245, True)])
def test_pmos_band_limit(tmp_path, width, fails):
    subckt = inverter(tmp_path, [0.30], [width])
    if fails:
        with pytest.raises(LayoutError, match="does not fit the PMOS band"):
            fallback.build(subckt)
    else:
        fallback.build(subckt)


@pytest.mark.parametrize("width, fails", [(0.30, False), (0.295, True)])
def test_narrowest_finger(tmp_path, width, fails):
    subckt = inverter(tmp_path, [width], [0.50])
    if fails:
        with pytest.raises(LayoutError, match="narrower than"):
            fallback.build(subckt)
    else:
        fallback.build(subckt)


def test_width_off_grid_fails(tmp_path):
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        fallback.build(inverter(tmp_path, [0.302], [0.50]))


# ---------------------------------------------------------------- picks
@pytest.mark.parametrize("order", [(0.50, 0.70), (0.70, 0.50)])
def test_widest_nmos_finger_sets_the_input_contact(tmp_path, order):
    builder = fallback.CellBuilder(inverter(tmp_path, list(order), [0.50, 0.50]))
    reference = fallback.CellBuilder(inverter(tmp_path, [0.70, 0.70], [0.50, 0.50], "ref"))
    assert builder.metal_room == reference.metal_room
    assert builder.contact_y == reference.contact_y


@pytest.mark.parametrize("order", [(0.60, 1.11), (1.11, 0.60)])
def test_widest_pmos_finger_sets_the_input_contact(tmp_path, order):
    builder = fallback.CellBuilder(inverter(tmp_path, [0.30], list(order)))
    reference = fallback.CellBuilder(inverter(tmp_path, [0.30], [1.11, 1.11], "ref"))
    assert builder.metal_room == reference.metal_room
    assert builder.contact_y == reference.contact_y


# ---------------------------------------------------------------- output
@pytest.mark.parametrize("case", ["inv_hi", "inv_lo", "inv_ng2"])
def test_output_follows_template(case):
    subckt = load(CASES / f"{case}.spice")
    layout, cell, builder = fallback.build(subckt)
    edges = template.measure_edges(layout, cell)
    for key, value in template.expected_edges(to_um(builder.width)).items():
        assert edges[key] == value, key
    assert edges["pins"] == {"A": True, "VDD": True, "VSS": True, "Y": True}


@pytest.mark.parametrize("netlist", [CASES / "inv_hi.spice", CELLS / "tiskew_nand2h_1.spice",
                                     CELLS / "tiskew_nor2l_1.spice"])
def test_pins_on_metal1_grid(netlist):
    layout, cell, builder = fallback.build(load(netlist))
    assert (builder.shift + builder.output_x) % fallback.SITE == 0
    assert all(x % fallback.SITE == 0 for x in builder.pads.values())


def test_rebuild_is_identical(tmp_path):
    for name in ("one", "two"):
        layout, _, _ = fallback.build(load(CASES / "inv_hi.spice"))
        write_gds(layout, tmp_path / f"{name}.gds")
    assert (tmp_path / "one.gds").read_bytes() == (tmp_path / "two.gds").read_bytes()


# ---------------------------------------------------------------- two-input cells
@pytest.mark.parametrize("cell, width, order, level", [
    ("tiskew_nand2h_1", 1.92, ("B", "A"), "nmos"),
    ("tiskew_nor2l_1",  1.92, ("A", "B"), "pmos"),
])
def test_two_input_cells(cell, width, order, level):
    layout, drawn, builder = fallback.build(load(CELLS / f"{cell}.spice"))
    assert to_um(builder.width) == width
    assert builder.order == order
    assert builder.levels == {"Y": level}
    edges = template.measure_edges(layout, drawn)
    for key, value in template.expected_edges(width).items():
        assert edges[key] == value, key
    assert edges["pins"] == {"A": True, "B": True, "VDD": True, "VSS": True, "Y": True}


@pytest.mark.parametrize("cell", ["tiskew_nand2h_1", "tiskew_nor2l_1"])
def test_inputs_a_site_apart_and_clear_of_the_output(cell):
    builder = fallback.CellBuilder(load(CELLS / f"{cell}.spice"))
    pads = sorted(builder.pads.values())
    output = builder.shift + builder.output_x
    assert pads[1] - pads[0] >= 2 * fallback.SITE
    assert pads[0] < output < pads[1]


def test_series_gates_on_the_kit_pitch():
    builder = fallback.CellBuilder(load(CASES / "stack2.spice"))
    assert builder.gates[1] - builder.gates[0] == fallback.GATE_PITCH


def test_contacted_gates_keep_the_contact_rules():
    builder = fallback.CellBuilder(load(CELLS / "tiskew_nand2h_1.spice"))
    r = builder.rules
    assert builder.gate_lefts[1] - (builder.gate_lefts[0] + builder.lengths[0]) \
        == r.contact + 2 * r.contact_gate


def test_device_order_in_the_netlist_does_not_matter(tmp_path):
    for name in ("nand2", "nand2_reversed"):
        layout, _, _ = fallback.build(load(CASES / f"{name}.spice"))
        write_gds(layout, tmp_path / f"{name}.gds")
    assert (tmp_path / "nand2.gds").read_bytes() == (tmp_path / "nand2_reversed.gds").read_bytes()


@pytest.mark.parametrize("case, message", [
    ("no_common_order", "no gate order is common to the NMOS and PMOS rows"),
    ("split_gate",      "no gate order is common to the NMOS and PMOS rows"),
    ("diffusion_break", "NMOS fingers do not form one diffusion"),
])
def test_undrawable_netlist_fails(case, message):
    with pytest.raises(LayoutError, match=message):
        fallback.build(load(CASES / f"{case}.spice"))


@pytest.mark.parametrize("steps, fails", [(9, False), (8, True)])
def test_order_search_step_limit(monkeypatch, steps, fails):
    monkeypatch.setattr(fallback, "ORDER_STEPS", steps)
    subckt = load(CELLS / "tiskew_nand2h_1.spice")
    if fails:
        with pytest.raises(LayoutError, match="search stopped after 8 steps"):
            fallback.CellBuilder(subckt)
    else:
        fallback.CellBuilder(subckt)


# ---------------------------------------------------------------- rows of unequal length
# Where one row has fewer fingers, its gate columns sit under or over some of
# the other row's, and the remaining columns carry a device in one row only.
UNEQUAL_ROWS = [
    (CELLS / "tiskew_invh_1.spice",     1.92, {"nmos": 0, "pmos": 1}, (2, 1)),
    (CELLS / "tiskew_invh_4.spice",     2.88, {"nmos": 0, "pmos": 0}, (1, 4)),
    (CELLS / "tiskew_invl_4.spice",     2.88, {"nmos": 0, "pmos": 1}, (4, 2)),
    (COLUMNS / "stack_single.spice",    1.92, {"nmos": 0, "pmos": 1}, (2, 1)),
    (COLUMNS / "pair_over_four.spice",  2.88, {"nmos": 0, "pmos": 1}, (4, 2)),
]

# A gate column at the end of the shorter row drives one device type only.
ONE_ROW_GATES = [
    (CELLS / "tiskew_a21oilc_1.spice",  2.40, ("A2", "A1", "B1"), {"nmos": 0, "pmos": 1}),
    (COLUMNS / "nmos_only_gate.spice",  1.92, ("A", "B"),         {"nmos": 0, "pmos": 0}),
    (COLUMNS / "pmos_only_gate.spice",  1.92, ("A", "B"),         {"nmos": 0, "pmos": 0}),
]
EVERY_FINGER = [row[0] for row in UNEQUAL_ROWS + ONE_ROW_GATES] + [CELLS / "tiskew_a21oil_1.spice"]


@pytest.mark.parametrize("netlist, width, offsets, counts", UNEQUAL_ROWS,
                         ids=[row[0].stem for row in UNEQUAL_ROWS])
def test_rows_of_unequal_length(netlist, width, offsets, counts):
    layout, cell, builder = fallback.build(load(netlist))
    assert to_um(builder.width) == width
    assert builder.offsets == offsets
    assert (len(builder.rows["nmos"]), len(builder.rows["pmos"])) == counts
    edges = template.measure_edges(layout, cell)
    for key, value in template.expected_edges(width).items():
        assert edges[key] == value, key
    assert edges["pins"] == {"A": True, "VDD": True, "VSS": True, "Y": True}


@pytest.mark.parametrize("netlist", EVERY_FINGER, ids=[path.stem for path in EVERY_FINGER])
def test_one_gate_for_each_finger(netlist):
    """Poly over diffusion, ties included, forms exactly the netlist's fingers."""
    subckt = load(netlist)
    layout, cell, _ = fallback.build(subckt)
    poly = db.Region(cell.shapes(layer_index(layout, "GatPoly")))
    activ = db.Region(cell.shapes(layer_index(layout, "Activ")))
    gates = sorted((to_um(gate.bbox().width()), to_um(gate.bbox().height()))
                   for gate in (poly & activ).merged().each())
    fingers = sorted((device.length_um, device.finger_width_um) for device in subckt.devices
                     for _ in range(device.ng * device.m))
    assert gates == fingers


@pytest.mark.parametrize("cell", ["tiskew_invh_4", "tiskew_invl_4"])
def test_drive_4_no_wider_than_the_kit(cell):
    kit = read_gds(KIT_GDS)
    kit_width = template.boundary_width(kit, find_cell(kit, "sg13g2_inv_4", str(KIT_GDS)))
    assert kit_width == 2.88
    assert built_width(load(CELLS / f"{cell}.spice")) <= kit_width


@pytest.mark.parametrize("case", ["long_nmos", "long_stack"])
def test_unequal_lengths_in_a_column_fail(case):
    with pytest.raises(LayoutError, match="no gate order is common to the NMOS and PMOS rows"):
        fallback.build(load(COLUMNS / f"{case}.spice"))


def test_every_column_case_used():
    used = {row[0].name for row in UNEQUAL_ROWS + ONE_ROW_GATES if row[0].parent == COLUMNS}
    used |= {"long_nmos.spice", "long_stack.spice", "gate_inside_row.spice"}
    assert sorted(path.name for path in COLUMNS.glob("*.spice")) == sorted(used)


# ---------------------------------------------------------------- gates in one row
@pytest.mark.parametrize("netlist, width, order, offsets", ONE_ROW_GATES,
                         ids=[row[0].stem for row in ONE_ROW_GATES])
def test_gate_in_one_row(netlist, width, order, offsets):
    subckt = load(netlist)
    layout, cell, builder = fallback.build(subckt)
    assert to_um(builder.width) == width
    assert builder.order == order
    assert builder.offsets == offsets
    edges = template.measure_edges(layout, cell)
    for key, value in template.expected_edges(width).items():
        assert edges[key] == value, key
    assert edges["pins"] == {port: True for port in subckt.ports}


@pytest.mark.parametrize("netlist", [row[0] for row in ONE_ROW_GATES],
                         ids=[row[0].stem for row in ONE_ROW_GATES])
def test_one_row_gate_stops_short_of_the_other_row(netlist):
    layout, cell, builder = fallback.build(load(netlist))
    r = builder.rules
    poly = db.Region(cell.shapes(layer_index(layout, "GatPoly")))
    n_activ = max(top for _, top in builder.activ["nmos"])
    p_activ = min(bottom for bottom, _ in builder.activ["pmos"])
    one_row = 0
    for position in range(len(builder.order)):
        kinds = [kind for kind, row in builder.rows.items()
                 if 0 <= position - builder.offsets[kind] < len(row)]
        if len(kinds) == 2:
            continue
        one_row += 1
        left = builder.shift + builder.gate_lefts[position]
        column = poly & db.Region(db.Box(left, 0, left + builder.lengths[position], 10 ** 6))
        if kinds == ["nmos"]:
            assert column.bbox().top <= p_activ - r.poly_activ
        else:
            assert column.bbox().bottom >= n_activ + r.poly_activ
    assert one_row == 1


def test_gate_inside_the_other_row_fails():
    with pytest.raises(LayoutError, match="no gate order is common to the NMOS and PMOS rows"):
        fallback.build(load(COLUMNS / "gate_inside_row.spice"))


def test_pins_over_their_contacts_outrank_a_cheaper_order(monkeypatch):
    subckt = load(COLUMNS / "nmos_only_gate.spice")
    chosen = fallback.CellBuilder(subckt)
    monkeypatch.setattr(fallback, "ORDER_TRIES", 1)
    cheapest = fallback.CellBuilder(subckt)
    assert cheapest.width == chosen.width
    assert cheapest.order != chosen.order
    assert cheapest.contacts != cheapest.pads
    assert chosen.contacts == chosen.pads


# ---------------------------------------------------------------- AND-NOR cells
AND_NOR = [
    ("tiskew_a21oil_1",  {"nmos": 0, "pmos": 0}, {"Y": "high", "p1": "high"}),
    ("tiskew_a21oilc_1", {"nmos": 0, "pmos": 1}, {"Y": "high"}),
]


@pytest.mark.parametrize("cell, offsets, levels", AND_NOR)
def test_and_nor_cells_as_wide_as_the_kit(cell, offsets, levels):
    kit = read_gds(KIT_GDS)
    kit_width = template.boundary_width(kit, find_cell(kit, "sg13g2_a21oi_1", str(KIT_GDS)))
    layout, drawn, builder = fallback.build(load(CELLS / f"{cell}.spice"))
    assert to_um(builder.width) == kit_width == 2.40
    assert builder.order == ("A2", "A1", "B1")
    assert builder.offsets == offsets
    assert builder.levels == levels
    edges = template.measure_edges(layout, drawn)
    for key, value in template.expected_edges(kit_width).items():
        assert edges[key] == value, key
    assert edges["pins"] == {"A1": True, "A2": True, "B1": True, "VDD": True, "VSS": True,
                             "Y": True}


@pytest.mark.parametrize("cell", [row[0] for row in AND_NOR])
def test_and_nor_pins_on_the_grid_a_site_apart(cell):
    builder = fallback.CellBuilder(load(CELLS / f"{cell}.spice"))
    pins = sorted(list(builder.pads.values()) + [builder.shift + builder.output_x])
    assert all(x % fallback.SITE == 0 for x in pins)
    assert all(second - first >= fallback.SITE for first, second in zip(pins, pins[1:]))


def test_pad_reaches_the_grid_beside_its_contact():
    layout, cell, builder = fallback.build(load(CELLS / "tiskew_a21oil_1.spice"))
    assert builder.contacts["A1"] % fallback.SITE != 0
    metal = db.Region(cell.shapes(layer_index(layout, "Metal1")))
    y = builder.contact_y
    for x in (builder.pads["A1"], builder.contacts["A1"]):
        assert not (metal & db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).is_empty()


def test_output_leaves_its_bar_on_a_thin_vertical():
    builder = fallback.CellBuilder(load(CELLS / "tiskew_a21oil_1.spice"))
    widths = {box.width() for box in builder.metal["Y"]}
    assert builder.rules.metal_width in widths


# ---------------------------------------------------------------- bad netlists
@pytest.mark.parametrize("case, cell, message", [
    ("no_ends",    "no_ends",    "has no .ends"),
    ("no_width",   "no_width",   "has no w"),
    ("bad_model",  "bad_model",  "unknown device model 'nokit_nmos'"),
    ("bad_number", "bad_number", "not a SPICE number"),
    ("inv_hi",     "inv_other",  "no .subckt inv_other"),
    ("nand2_short_device", "nand2_short_device", "a device needs four nodes"),
])
def test_garbled_netlist_fails(tmp_path, capsys, case, cell, message):
    code = fallback.main(["--cell", cell, "--netlist", str(CASES / f"{case}.spice"),
                          "--gds", str(tmp_path / f"{cell}.gds")])
    assert code == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / f"{cell}.gds").exists()


# ---------------------------------------------------------------- command line
def test_command_line(tmp_path, capsys):
    gds = tmp_path / "inv_lo.gds"
    code = fallback.main(["--cell", "inv_lo", "--netlist", str(CASES / "inv_lo.spice"),
                          "--gds", str(gds)])
    assert code == 0
    assert read_gds(gds).cell("inv_lo") is not None

    code = fallback.main(["--cell", "inv_lo", "--netlist", str(tmp_path / "absent.spice"),
                          "--gds", str(gds)])
    assert code == 1
    assert "cannot read" in capsys.readouterr().err


def test_missing_two_input_netlist_fails(tmp_path, capsys):
    gds = tmp_path / "tiskew_nand2h_1.gds"
    code = fallback.main(["--cell", "tiskew_nand2h_1", "--netlist",
                          str(tmp_path / "tiskew_nand2h_1.spice"), "--gds", str(gds)])
    assert code == 1
    assert "cannot read" in capsys.readouterr().err
    assert not gds.exists()
