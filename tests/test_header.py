# ============================================================================
# test_header.py   double-height header generator
# ============================================================================

import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from char.netlist import parse_netlist
from layout import header, template
from layout.gdsutil import LayoutError, layer_index, rule, to_um

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "tiskew_hdr_1.spice"
PATCH   = ROOT / "tests" / "faults" / "hdr_gate_contact.patch"


def netlist_text():
    return NETLIST.read_text()


def build(text):
    subckt = parse_netlist(text, require_skew=False)
    return header.build(subckt)


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layer_index(layout, name))).merged()


def gate_strips(layout, cell):
    """Contact counts of the poly pieces that gate a switch finger."""
    poly = region(layout, cell, "GatPoly")
    activ = region(layout, cell, "Activ")
    contacts = db.Region(cell.begin_shapes_rec(layer_index(layout, "Cont")))
    finger = round(header.find_roles(parse_netlist(netlist_text(), require_skew=False)).switch_width)
    strips = []
    for piece in poly.each():
        gates = db.Region(piece) & activ
        if any(gate.bbox().height() >= finger for gate in gates.each()):
            strips.append(contacts.interacting(db.Region(piece)).count())
    return strips


# ---------------------------------------------------------------- committed cell
def test_site_and_width():
    layout, cell, builder = build(netlist_text())
    box = region(layout, cell, "prBoundary").bbox()
    assert (to_um(box.width()), to_um(box.height())) == (7.2, header.CELL_HEIGHT)
    assert box.width() % round(header.SITE_WIDTH * 1000) == 0


def test_every_switch_gate_strip_has_two_contacts():
    layout, cell, _ = build(netlist_text())
    strips = gate_strips(layout, cell)
    assert len(strips) == 3
    assert min(strips) >= 2, strips


def test_well_clears_the_kit_wells():
    layout, cell, _ = build(netlist_text())
    well = region(layout, cell, "NWell")
    width = region(layout, cell, "prBoundary").bbox().width()
    margin = rule("NW.b1") + header.KIT_NWELL_REACH
    assert well.count() == 1
    assert to_um(well.bbox().left) >= margin
    assert to_um(width - well.bbox().right) >= margin
    assert margin == pytest.approx(2.10)


def test_kit_well_reach_measured_on_the_kit():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
    layout = db.Layout()
    layout.read(str(kit))
    reach = {}
    for cell in layout.each_cell():
        boundary = region(layout, cell, "prBoundary").bbox()
        well = region(layout, cell, "NWell").bbox()
        if boundary.empty() or well.empty() or to_um(boundary.height()) != template.CELL_HEIGHT:
            continue
        reach[cell.name] = to_um(max(boundary.left - well.left, well.right - boundary.right))
    assert len(reach) > 60
    widest = max(reach.values())
    assert widest == pytest.approx(header.KIT_NWELL_REACH), \
        sorted(name for name, value in reach.items() if value == widest)


def test_vss_rails_joined_on_metal2():
    layout, cell, _ = build(netlist_text())
    metal2 = region(layout, cell, "Metal2")
    vias = db.Region(cell.begin_shapes_rec(layer_index(layout, "Via1")))
    rails = region(layout, cell, "Metal1")
    height = round(header.CELL_HEIGHT * 1000)
    strap = [p for p in metal2.each() if p.bbox().bottom < 1000 and p.bbox().top > height - 1000]
    assert len(strap) == 1
    cuts = vias.interacting(db.Region(strap[0]))
    assert sorted({round(to_um(v.bbox().center().y) > 3.78) for v in cuts.each()}) == [0, 1]
    assert cuts.count() == 4 and rails.interacting(cuts).count() >= 1


def test_rails_and_pins():
    layout, cell, _ = build(netlist_text())
    labels = {}
    for name in ("Metal1.text", "Metal2.text"):
        for shape in cell.shapes(layer_index(layout, name)).each():
            labels.setdefault(shape.text.string, []).append(
                (to_um(shape.text.trans.disp.x), to_um(shape.text.trans.disp.y)))
    assert sorted(labels) == sorted(header.PORTS)
    # both Metal1 rails and the Metal2 strap between them
    assert sorted(y for _, y in labels["VSS"]) == [0.0, 3.78, header.CELL_HEIGHT]
    assert [y for _, y in labels["VDD"]] == [3.78]


# ---------------------------------------------------------------- refused netlists
def test_port_order_is_fixed():
    text = netlist_text().replace("VSS VDD TVDD EN ENO", "VDD VSS TVDD EN ENO")
    with pytest.raises(LayoutError, match="ports are"):
        build(text)


def test_extra_device_is_refused():
    text = netlist_text().replace(".ends", "XN_X ENO EN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1\n.ends")
    with pytest.raises(LayoutError, match="no place in a header"):
        build(text)


def test_unequal_switch_fingers_are_refused():
    text = netlist_text().replace("XP_SW2 VDD G  TVDD TVDD sg13_lv_pmos w=2.78u",
                                  "XP_SW2 VDD G  TVDD TVDD sg13_lv_pmos w=2.70u")
    with pytest.raises(LayoutError, match="differ in width"):
        build(text)


def test_switch_on_the_switched_rail_only():
    text = netlist_text().replace("XP_SW1 VDD G  TVDD TVDD", "XP_SW1 VDD G  TVDD VDD")
    with pytest.raises(LayoutError, match="bulk on TVDD"):
        build(text)


def switch_width(text, width):
    return text.replace("w=2.78u", f"w={width}u")


@pytest.mark.parametrize("width, fails", [(2.78, False), (2.775, True)])
def test_shortest_switch_finger(width, fails):
    # both inverter PMOS (1.12 um) and two end caps and a poly space beside the finger
    text = switch_width(netlist_text(), width)
    if fails:
        with pytest.raises(LayoutError, match="cannot hold both"):
            build(text)
    else:
        build(text)


@pytest.mark.parametrize("width, fails", [(3.32, False), (3.325, True)])
def test_longest_switch_finger(width, fails):
    text = switch_width(netlist_text(), width)
    if fails:
        with pytest.raises(LayoutError, match="do not fit the cell height"):
            build(text)
    else:
        build(text)


def test_more_fingers_widen_the_cell():
    text = netlist_text().replace(
        ".ends", "XP_SW3 VDD G  TVDD TVDD sg13_lv_pmos w=2.78u l=0.13u ng=1 m=1\n.ends")
    _, _, builder = build(text)
    assert to_um(builder.width) == 7.68


# ---------------------------------------------------------------- planted fault
def test_fault_patch_removes_every_gate_contact(tmp_path):
    copy = tmp_path / "layout"
    copy.mkdir()
    (copy / "header.py").write_text((ROOT / "layout" / "header.py").read_text())
    result = subprocess.run(["patch", "-p1", "--silent", "-i", str(PATCH)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    namespace = {"__name__": "patched_header"}
    source = (copy / "header.py").read_text()
    exec(compile(source, str(copy / "header.py"), "exec"), namespace)
    subckt = parse_netlist(netlist_text(), require_skew=False)
    layout, cell, _ = namespace["build"](subckt)
    assert gate_strips(layout, cell) == [0, 0, 0]
