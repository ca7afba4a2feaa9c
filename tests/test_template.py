# ============================================================================
# test_template.py   template edges against the kit, and the template pass
# ============================================================================

import os
from pathlib import Path

import klayout.db as db
import pytest

from layout import template
from layout.gdsutil import (LayoutError, box, layer_index, new_layout, read_gds,
                            rule, write_gds)
from rules.sg13g2_rules import RULES

KIT_GDS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
           / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21oi_1")
FIXED_EDGES = ("boundary", "vss_rail", "vdd_rail", "substrate_tie_activ", "nwell_tie_activ",
               "substrate_tie_psd", "pmos_psd", "nwell_tie_psd_um2", "nwell")


# ---------------------------------------------------------------- kit cells
@pytest.fixture(scope="module")
def kit():
    return read_gds(KIT_GDS)


@pytest.fixture(scope="module")
def kit_edges(kit):
    return {name: template.measure_edges(kit, kit.cell(name)) for name in KIT_CELLS}


@pytest.mark.parametrize("name", KIT_CELLS)
def test_kit_cell_matches_template(kit_edges, name):
    edges = kit_edges[name]
    width = edges["boundary"][2]
    expected = template.expected_edges(width)
    for key in FIXED_EDGES:
        assert edges[key] == expected[key], key


@pytest.mark.parametrize("name", KIT_CELLS)
def test_kit_tie_contacts_on_site_grid(kit_edges, name):
    # The kit leaves some tie contacts out (sg13g2_a21oi_1 has one on its
    # NWell tie), so its contacts are a subset of the template's.
    edges = kit_edges[name]
    expected = template.expected_edges(edges["boundary"][2])
    for key in ("substrate_tie_contacts", "nwell_tie_contacts"):
        centres, row, size = edges[key]
        want_centres, want_row, want_size = expected[key]
        assert set(centres) <= set(want_centres), key
        assert (row, size) == (want_row, want_size), key


@pytest.mark.parametrize("name", KIT_CELLS)
def test_kit_devices_inside_bands(kit_edges, name):
    edges = kit_edges[name]
    low, high = edges["nmos_activ_y"]
    assert template.NMOS_BAND[0] <= low and high <= template.NMOS_BAND[1]
    low, high = edges["pmos_activ_y"]
    assert template.PMOS_BAND[0] <= low and high <= template.PMOS_BAND[1]
    assert all(edges["pins"].values())


def test_kit_reaches_inner_band_edges(kit_edges):
    assert max(e["nmos_activ_y"][1] for e in kit_edges.values()) == template.NMOS_BAND[1]
    assert min(e["pmos_activ_y"][0] for e in kit_edges.values()) == template.PMOS_BAND[0]


def test_band_edges_follow_rules():
    assert template.NMOS_BAND[0] == pytest.approx(template.SUBSTRATE_TIE_ACTIV[1] + rule("Act.b"))
    assert template.NMOS_BAND[1] == pytest.approx(template.NWELL[0] - rule("NW.d"))
    assert template.PMOS_BAND[0] == pytest.approx(template.NWELL[0] + rule("NW.c"))
    assert template.PMOS_BAND[1] == pytest.approx(template.NWELL_TIE_ACTIV[0] - rule("Act.b"))


# ---------------------------------------------------------------- device bands
def band_edges(bands):
    return (bands["nmos"].low, bands["nmos"].high, bands["pmos"].low, bands["pmos"].high)


def test_device_bands_of_the_kit():
    bands = template.device_bands()
    assert band_edges(bands) == (0.48, 1.44, 2.06, 3.30)
    assert (bands["nmos"].max_finger, bands["pmos"].max_finger) == (0.96, 1.24)


# Each rule set makes a different clearance the one that limits an edge.
@pytest.mark.parametrize("changes, edges", [
    ({},                                (0.48, 1.44, 2.06, 3.30)),
    ({"Gat.c": 0.40},                   (0.62, 1.44, 2.06, 3.16)),
    ({"pSD.j": 0.10, "Gat.c": 0.10},    (0.36, 1.44, 2.06, 3.30)),
    ({"pSD.j": 0.40},                   (0.58, 1.36, 2.06, 3.30)),
    ({"pSD.i": 0.35},                   (0.48, 1.44, 2.11, 3.25)),
    ({"NW.c": 0.40},                    (0.48, 1.44, 2.15, 3.30)),
    ({"pSD.i": 0.25, "NW.c": 0.25},     (0.48, 1.44, 2.06, 3.35)),
    ({"pSD.i": 0.25, "Gat.c": 0.30},    (0.52, 1.44, 2.06, 3.26)),
    ({"pSD.i": 0.10, "Gat.c": 0.10},    (0.48, 1.44, 2.06, 3.42)),
])
def test_device_bands_take_the_tightest_clearance(changes, edges):
    bands = template.device_bands(dict(RULES, **changes))
    assert band_edges(bands) == edges
    assert bands["nmos"].max_finger == round(edges[1] - edges[0], 6)
    assert bands["pmos"].max_finger == round(edges[3] - edges[2], 6)


@pytest.mark.parametrize("name, value, kind", [("pSD.j", 0.785, None), ("pSD.j", 0.79, "NMOS"),
                                               ("pSD.i", 0.915, None), ("pSD.i", 0.92, "PMOS")])
def test_device_band_closed_by_the_rules(name, value, kind):
    table = dict(RULES, **{name: value})
    if kind is None:
        assert min(band.max_finger for band in template.device_bands(table).values()) == 0.01
    else:
        with pytest.raises(LayoutError, match=f"no room for {kind} devices"):
            template.device_bands(table)


def test_device_bands_need_their_rules():
    table = {name: value for name, value in RULES.items() if name != "pSD.i"}
    with pytest.raises(LayoutError, match="rule pSD.i is not in the rule table"):
        template.device_bands(table)


@pytest.mark.parametrize("value", ["0.30um", None, True, float("nan")])
def test_device_bands_refuse_a_garbled_rule(value):
    with pytest.raises(LayoutError, match="rule pSD.j is not a number"):
        template.device_bands(dict(RULES, **{"pSD.j": value}))


# ---------------------------------------------------------------- bad inputs
def test_missing_gds_fails(tmp_path):
    with pytest.raises(LayoutError, match="no such GDS"):
        read_gds(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
    with pytest.raises(LayoutError, match="cannot read GDS"):
        read_gds(path)


def test_cell_without_boundary_fails():
    layout = new_layout()
    cell = layout.create_cell("bare")
    cell.shapes(layer_index(layout, "Activ")).insert(box(0, 0, 1, 1))
    with pytest.raises(LayoutError, match="no prBoundary"):
        template.measure_edges(layout, cell)


def test_width_off_site_fails():
    template.site_count(1.44)
    with pytest.raises(LayoutError, match="not a multiple"):
        template.site_count(1.445)
    with pytest.raises(LayoutError, match="not a multiple"):
        template.site_count(0.0)


# ---------------------------------------------------------------- template pass
def generator_cell(nmos=(0.48, 0.78), pmos=(2.5, 3.3), poly_right=1.0, labels=("A", "Y")):
    """A bare inverter as a generator might leave it, with its own wells and rail."""
    layout = new_layout()
    cell = layout.create_cell("tst_inv")
    shapes = {name: cell.shapes(layer_index(layout, name))
              for name in ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.text", "NWell", "pSD")}
    shapes["Activ"].insert(box(0.30, nmos[0], 1.11, nmos[1]))
    shapes["Activ"].insert(box(0.30, pmos[0], 1.11, pmos[1]))
    shapes["GatPoly"].insert(box(0.64, 0.30, 0.77, 3.48))
    shapes["GatPoly"].insert(box(0.33, 1.60, poly_right, 1.90))
    shapes["Metal1"].insert(box(0.83, 0.50, 1.09, 3.20))
    shapes["Metal1"].insert(box(0.33, 1.50, 0.63, 2.00))
    shapes["Metal1"].insert(box(0.32, -0.30, 0.58, 0.70))
    # stray tie, well and rail of the generator, to be replaced
    shapes["Activ"].insert(box(0.0, -0.10, 0.96, 0.10))
    shapes["Cont"].insert(box(0.50, -0.08, 0.66, 0.08))
    shapes["NWell"].insert(box(-1.0, 1.0, 3.0, 5.0))
    shapes["pSD"].insert(box(-1.0, 2.0, 3.0, 3.5))
    shapes["Metal1"].insert(box(0.0, -0.20, 1.44, 0.20))
    points = {"A": (0.48, 1.75), "Y": (0.96, 1.75)}
    for name in labels:
        x, y = points[name]
        shapes["Metal1.text"].insert(db.Text(name, db.Trans(int(x * 1000), int(y * 1000))))
    return layout, cell


def test_pass_gives_template_edges():
    layout, cell = generator_cell()
    template.stamp_template(layout, cell, 1.44, ["Y", "A", "VDD", "VSS"])
    edges = template.measure_edges(layout, cell)
    expected = template.expected_edges(1.44)
    for key, value in expected.items():
        assert edges[key] == value, key
    assert edges["pins"] == {"A": True, "VDD": True, "VSS": True, "Y": True}


def test_pass_rebuild_is_identical(tmp_path):
    for name in ("one", "two"):
        layout, cell = generator_cell()
        template.stamp_template(layout, cell, 1.44, ["Y", "A", "VDD", "VSS"])
        write_gds(layout, tmp_path / f"{name}.gds")
    assert (tmp_path / "one.gds").read_bytes() == (tmp_path / "two.gds").read_bytes()


def test_pass_missing_label_fails():
    layout, cell = generator_cell(labels=("Y",))
    with pytest.raises(LayoutError, match="port A has no label"):
        template.stamp_template(layout, cell, 1.44, ["Y", "A", "VDD", "VSS"])


def test_pass_label_off_metal_fails():
    layout, cell = generator_cell(labels=())
    text = cell.shapes(layer_index(layout, "Metal1.text"))
    text.insert(db.Text("A", db.Trans(480, 1750)))
    text.insert(db.Text("Y", db.Trans(1300, 1750)))
    with pytest.raises(LayoutError, match="port Y .* is not on Metal1"):
        template.stamp_template(layout, cell, 1.44, ["Y", "A", "VDD", "VSS"])


def test_pass_missing_supply_port_fails():
    layout, cell = generator_cell()
    with pytest.raises(LayoutError, match="lack VDD"):
        template.stamp_template(layout, cell, 1.44, ["Y", "A", "VSS"])


@pytest.mark.parametrize("top, fails", [(1.44, False), (1.445, True)])
def test_pass_nmos_band_edge(top, fails):
    layout, cell = generator_cell(nmos=(0.48, top))
    if fails:
        with pytest.raises(LayoutError, match="neither the NMOS band"):
            template.stamp_template(layout, cell, 1.44, ["Y", "A", "VDD", "VSS"])
    else:
        template.stamp_template(layout, cell, 1.44, ["Y", "A", "VDD", "VSS"])


@pytest.mark.parametrize("bottom, fails", [(2.06, False), (2.055, True)])
def test_pass_pmos_band_edge(bottom, fails):
    layout, cell = generator_cell(pmos=(bottom, 3.3))
    if fails:
        with pytest.raises(LayoutError, match="neither the NMOS band"):
            template.stamp_template(layout, cell, 1.44, ["Y", "A", "VDD", "VSS"])
    else:
        template.stamp_template(layout, cell, 1.44, ["Y", "A", "VDD", "VSS"])


@pytest.mark.parametrize("right, fails", [(1.44, False), (1.445, True)])
def test_pass_content_past_boundary(right, fails):
    layout, cell = generator_cell(poly_right=right)
    if fails:
        with pytest.raises(LayoutError, match="GatPoly reaches past"):
            template.stamp_template(layout, cell, 1.44, ["Y", "A", "VDD", "VSS"])
    else:
        template.stamp_template(layout, cell, 1.44, ["Y", "A", "VDD", "VSS"])


def test_pass_port_on_rail_fails():
    layout, cell = generator_cell()
    cell.shapes(layer_index(layout, "Metal1")).insert(box(0.83, 0.0, 1.09, 0.6))
    with pytest.raises(LayoutError, match="port Y is shorted to a rail"):
        template.stamp_template(layout, cell, 1.44, ["Y", "A", "VDD", "VSS"])


# ---------------------------------------------------------------- measurement picks
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_measure_takes_lowest_and_highest_device_edges(order):
    layout, cell = generator_cell(nmos=(0.60, 1.00))
    shapes = [box(1.40, 0.50, 2.00, 0.90), box(1.40, 2.20, 2.00, 3.20)]
    poly = cell.shapes(layer_index(layout, "GatPoly"))
    activ = cell.shapes(layer_index(layout, "Activ"))
    for index in order:
        activ.insert(shapes[index])
    poly.insert(box(1.60, 0.30, 1.73, 3.40))
    template.stamp_template(layout, cell, 2.40, ["Y", "A", "VDD", "VSS"])
    edges = template.measure_edges(layout, cell)
    assert edges["nmos_activ_y"] == (0.50, 1.00)
    assert edges["pmos_activ_y"] == (2.20, 3.30)


# ---------------------------------------------------------------- command line
def test_command_line(tmp_path, capsys):
    layout, cell = generator_cell()
    cell.shapes(layer_index(layout, "prBoundary")).insert(box(0, 0, 1.44, 3.78))
    write_gds(layout, tmp_path / "in.gds")
    netlist = tmp_path / "tst_inv.spice"
    netlist.write_text(".subckt tst_inv Y A VDD VSS\n"
                       "XN0 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n"
                       "XP0 Y A VDD VDD sg13_lv_pmos w=0.80u l=0.13u\n.ends\n")
    code = template.main([str(tmp_path / "in.gds"), str(tmp_path / "out.gds"),
                          "--cell", "tst_inv", "--netlist", str(netlist)])
    assert code == 0
    out = read_gds(tmp_path / "out.gds")
    edges = template.measure_edges(out, out.cell("tst_inv"))
    assert edges["boundary"] == (0.0, 0.0, 1.44, 3.78)

    code = template.main([str(tmp_path / "absent.gds"), str(tmp_path / "out.gds"),
                          "--cell", "tst_inv", "--netlist", str(netlist)])
    assert code == 1
    assert "no such GDS file" in capsys.readouterr().err

    code = template.main([str(tmp_path / "in.gds"), str(tmp_path / "out.gds"),
                          "--cell", "tst_inv", "--netlist", str(tmp_path / "absent.spice")])
    assert code == 1
    assert "cannot read" in capsys.readouterr().err

    code = template.main([str(tmp_path / "in.gds"), str(tmp_path / "out.gds"),
                          "--cell", "tst_other", "--netlist", str(netlist)])
    assert code == 1
    assert "no .subckt tst_other" in capsys.readouterr().err
