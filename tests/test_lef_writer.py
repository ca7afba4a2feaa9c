# ============================================================================
# test_lef_writer.py   LEF abstracts, site view and writer failures
# ============================================================================

import os
from decimal import Decimal
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from char.netlist import read_netlist
from layout import fallback, lef_writer
from layout.gdsutil import write_gds
from layout.lef_writer import LefError
from tests.cases.lef import cells

ROOT = Path(__file__).resolve().parents[1]

LAYERS = {
    "Metal1": (cells.METAL1, cells.M1_PIN, cells.M1_LABEL),
    "Metal2": (cells.METAL2, cells.M2_PIN, cells.M2_LABEL),
}


# ============================================================================
# Helpers
# ============================================================================

def kit_file(*parts):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    return Path(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", *parts)


def build(tmp_path, drawing, netlist=cells.INVERTER_NETLIST):
    cell = drawing.top.name
    gds = drawing.write(tmp_path / f"{cell}.gds")
    spice = tmp_path / f"{cell}.spice"
    spice.write_text(netlist.format(cell=cell))
    return gds, spice


def abstract(tmp_path, drawing, netlist=cells.INVERTER_NETLIST):
    return lef_writer.macro_text(*build(tmp_path, drawing, netlist))


def parse_lef(text):
    macro = {"pins": {}, "obs": {}}
    pin = None
    target = None
    layer = None

    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif key == "SITE" and len(words) == 2 and line.startswith("  "):
            macro["site"] = words[1]
        elif key == "PIN":
            pin = {"layers": {}}
            macro["pins"][words[1]] = pin
        elif key in ("DIRECTION", "USE", "SHAPE", "ANTENNAMODEL") and pin is not None:
            pin[key] = words[1]
        elif key in ("ANTENNAGATEAREA", "ANTENNADIFFAREA") and pin is not None:
            pin.setdefault(key, {})[words[3]] = float(words[1])
        elif key == "PORT":
            target = pin["layers"]
        elif key == "OBS":
            target = macro["obs"]
        elif key == "LAYER":
            layer = target.setdefault(words[1], [])
        elif key == "RECT":
            layer.append(tuple(float(word) for word in words[1:5]))
        elif key == "END" and len(words) == 2 and words[1] in macro["pins"]:
            pin = None
    return macro


def to_region(rects):
    region = db.Region()
    for left, bottom, right, top in rects:
        region.insert(db.Box(*(round(value * 1000) for value in (left, bottom, right, top))))
    return region.merged()


def measured_nets(gds, layer_name):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    drawing, pin, label = LAYERS[layer_name]

    # Second method: KLayout's own net extraction on the pin's layer
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metal = l2n.make_layer(layout.layer(*drawing), "metal")
    pins = l2n.make_layer(layout.layer(*pin), "pins")
    texts = l2n.make_text_layer(layout.layer(*label), "texts")
    l2n.connect(metal)
    l2n.connect(pins)
    l2n.connect(metal, pins)
    l2n.connect(pins, texts)
    l2n.extract_netlist()

    nets = {}
    everything = db.Region()
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        return nets, everything
    for net in circuit.each_net():
        shapes = l2n.shapes_of_net(net, metal, True) + l2n.shapes_of_net(net, pins, True)
        everything += shapes
        if net.name:
            nets[net.name] = (nets.get(net.name, db.Region()) + shapes).merged()
    return nets, everything.merged()


# ============================================================================
# Abstracts
# ============================================================================

def test_inverter_pins_and_rectangles(tmp_path):
    macro = parse_lef(abstract(tmp_path, cells.inverter()))

    assert macro["size"] == (1.44, 3.78)
    assert macro["site"] == "CoreSite"
    assert list(macro["pins"]) == ["Y", "A", "VDD", "VSS"]
    assert macro["pins"]["Y"]["layers"] == {"Metal1": [(0.9, 0.58, 1.14, 3.2)]}
    assert macro["pins"]["A"]["layers"] == {"Metal1": [(0.2, 1.48, 0.68, 1.9)]}
    assert macro["pins"]["VDD"]["layers"] == {
        "Metal1": [(0.27, 2.25, 0.53, 3.56), (0.0, 3.56, 1.44, 4.0)]}
    assert macro["pins"]["VSS"]["layers"] == {
        "Metal1": [(0.0, -0.22, 1.44, 0.22), (0.27, 0.22, 0.53, 1.17)]}
    assert macro["obs"] == {"Metal1": [(0.6, 2.05, 0.74, 2.95)]}


def test_inverter_directions(tmp_path):
    pins = parse_lef(abstract(tmp_path, cells.inverter()))["pins"]

    assert (pins["Y"]["DIRECTION"], pins["Y"]["USE"]) == ("OUTPUT", "SIGNAL")
    assert (pins["A"]["DIRECTION"], pins["A"]["USE"]) == ("INPUT", "SIGNAL")
    assert (pins["VDD"]["DIRECTION"], pins["VDD"]["USE"]) == ("INOUT", "POWER")
    assert (pins["VSS"]["DIRECTION"], pins["VSS"]["USE"]) == ("INOUT", "GROUND")
    assert pins["VDD"]["SHAPE"] == pins["VSS"]["SHAPE"] == "ABUTMENT"
    assert "SHAPE" not in pins["Y"] and "SHAPE" not in pins["A"]


def test_macro_header(tmp_path):
    text = abstract(tmp_path, cells.inverter())
    lines = text.splitlines()

    assert "generated by layout/lef_writer.py" in lines[1]
    for statement in ("MACRO tst_inv_1", "  CLASS CORE ;", "  ORIGIN 0 0 ;",
                      "  FOREIGN tst_inv_1 0 0 ;", "  SYMMETRY X Y ;", "END tst_inv_1"):
        assert statement in lines
    assert lines[-1] == "END LIBRARY"


def test_header_cell(tmp_path):
    macro = parse_lef(abstract(tmp_path, cells.header(), cells.HEADER_NETLIST))
    pins = macro["pins"]

    assert macro["size"] == (2.88, 7.56)
    assert macro["site"] == "TiskewHdrSite"
    assert list(pins) == ["VSS", "VDD", "TVDD", "EN", "ENO"]
    assert pins["VSS"]["layers"] == {
        "Metal1": [(0.0, -0.22, 2.88, 0.22), (0.0, 7.34, 2.88, 7.78)]}
    assert pins["TVDD"]["layers"] == {"Metal2": [(1.0, 4.8, 2.0, 5.2)]}
    assert (pins["TVDD"]["USE"], "SHAPE" in pins["TVDD"]) == ("POWER", False)
    assert pins["ENO"]["DIRECTION"] == "OUTPUT"
    assert pins["EN"]["DIRECTION"] == "INPUT"
    assert macro["obs"] == {
        "Metal1": [(1.2, 1.0, 1.6, 1.4), (1.0, 4.8, 1.4, 5.6)],
        "Metal2": [(1.2, 1.0, 2.2, 1.4)],
        "Via1":   [(1.3, 1.1, 1.49, 1.29), (1.1, 4.9, 1.29, 5.09)],
    }


def test_overlapping_shapes_are_merged(tmp_path):
    drawing = cells.inverter()
    drawing.box(cells.METAL1, 0.9, 1.0, 1.14, 2.0)
    drawing.box(cells.METAL1, 0.9, 3.0, 1.14, 3.2)
    pins = parse_lef(abstract(tmp_path, drawing))["pins"]

    assert pins["Y"]["layers"] == {"Metal1": [(0.9, 0.58, 1.14, 3.2)]}


def test_rebuild_is_identical(tmp_path):
    gds, spice = build(tmp_path, cells.header(), cells.HEADER_NETLIST)
    first, second = tmp_path / "first.lef", tmp_path / "second.lef"

    assert lef_writer.main(["--gds", str(gds), "--netlist", str(spice), "--lef", str(first)]) == 0
    assert lef_writer.main(["--gds", str(gds), "--netlist", str(spice), "--lef", str(second)]) == 0
    assert first.read_bytes() == second.read_bytes()


@pytest.mark.parametrize("drawing, netlist", [
    (cells.inverter, cells.INVERTER_NETLIST),
    (cells.header,   cells.HEADER_NETLIST),
])
def test_pin_areas_match_gds(tmp_path, drawing, netlist):
    gds, spice = build(tmp_path, drawing(), netlist)
    macro = parse_lef(lef_writer.macro_text(gds, spice))

    for layer in LAYERS:
        nets, metal = measured_nets(gds, layer)
        covered = db.Region()
        for name, pin in macro["pins"].items():
            if layer not in pin["layers"]:
                continue
            written = to_region(pin["layers"][layer])
            assert written.area() == nets[name].area(), name
            assert (written ^ nets[name]).is_empty(), name
            covered += written
        obstruction = to_region(macro["obs"].get(layer, []))
        assert (covered & obstruction).is_empty()
        assert ((covered + obstruction) ^ metal).is_empty()

    layout = db.Layout()
    layout.read(str(gds))
    vias = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*cells.VIA1)))
    assert (to_region(macro["obs"].get("Via1", [])) ^ vias).is_empty()


# ============================================================================
# Antenna figures
# ============================================================================

def antenna(pin):
    return {key: pin[key] for key in ("ANTENNAMODEL", "ANTENNAGATEAREA", "ANTENNADIFFAREA")
            if key in pin}


def test_inverter_antenna_figures(tmp_path):
    pins = parse_lef(abstract(tmp_path, cells.inverter()))["pins"]

    assert antenna(pins["A"]) == {"ANTENNAMODEL": "OXIDE1", "ANTENNAGATEAREA": {"Metal1": 0.325}}
    assert antenna(pins["Y"]) == {"ANTENNADIFFAREA": {"Metal1": 0.497}}
    assert antenna(pins["VDD"]) == antenna(pins["VSS"]) == {}


def test_antenna_statements_sit_as_in_the_kit(tmp_path):
    text = abstract(tmp_path, cells.inverter())

    assert ("  PIN Y\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n"
            "    ANTENNADIFFAREA 0.497 LAYER Metal1 ;\n    PORT\n") in text
    assert ("  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNAMODEL OXIDE1 ;\n"
            "      ANTENNAGATEAREA 0.325 LAYER Metal1 ;\n    PORT\n") in text


def test_two_input_cell(tmp_path):
    pins = parse_lef(abstract(tmp_path, cells.nor2(), cells.NOR2_NETLIST))["pins"]

    assert antenna(pins["A"]) == {"ANTENNAMODEL": "OXIDE1", "ANTENNAGATEAREA": {"Metal1": 0.182}}
    assert antenna(pins["B"]) == {"ANTENNAMODEL": "OXIDE1", "ANTENNAGATEAREA": {"Metal1": 0.21}}
    assert antenna(pins["Y"]) == {"ANTENNADIFFAREA": {"Metal1": 0.678}}


def test_header_antenna_figures(tmp_path):
    pins = parse_lef(abstract(tmp_path, cells.header(), cells.HEADER_NETLIST))["pins"]

    assert antenna(pins["EN"]) == {"ANTENNAMODEL": "OXIDE1", "ANTENNAGATEAREA": {"Metal1": 0.065}}
    assert antenna(pins["ENO"]) == {"ANTENNADIFFAREA": {"Metal1": 0.1}}
    for supply in ("VDD", "VSS", "TVDD"):
        assert antenna(pins[supply]) == {}, supply


def test_figure_on_every_pin_layer(tmp_path):
    drawing = cells.inverter()
    drawing.box(cells.VIA1, 0.3, 1.6, 0.49, 1.79)
    drawing.box(cells.METAL2, 0.2, 1.5, 0.8, 1.9)
    drawing.box(cells.M2_PIN, 0.2, 1.5, 0.8, 1.9)
    drawing.label(cells.M2_LABEL, "A", 0.7, 1.7)
    pins = parse_lef(abstract(tmp_path, drawing))["pins"]

    assert pins["A"]["ANTENNAGATEAREA"] == {"Metal1": 0.325, "Metal2": 0.325}


def test_input_without_gate(tmp_path):
    drawing = cells.inverter(contacts=("Y", "VDD", "VSS"))
    with pytest.raises(LefError, match=r"input A reaches no gate \(GatPoly over Activ\)"):
        abstract(tmp_path, drawing)


def test_output_without_diffusion(tmp_path):
    drawing = cells.inverter(contacts=("A", "VDD", "VSS"))
    with pytest.raises(LefError, match=r"output Y reaches no diffusion \(Activ\)"):
        abstract(tmp_path, drawing)


def test_ports_joined_through_poly(tmp_path):
    drawing = cells.inverter()
    drawing.box(cells.GATPOLY, 0.68, 1.55, 1.12, 1.82)
    drawing.contact(0.94, 1.6)
    with pytest.raises(LefError, match="ports A and Y are joined through the device layers"):
        abstract(tmp_path, drawing)


def test_thick_oxide_gate_refused(tmp_path):
    drawing = cells.inverter()
    drawing.box(cells.THICK_OX, 0.4, 0.5, 0.9, 1.2)
    with pytest.raises(LefError, match=r"gate under ThickGateOx \(44/0\) near \(0\.55, 0\.7\) um"):
        abstract(tmp_path, drawing)


@pytest.mark.parametrize("area, written", [(100, "0.0001"), (39650, "0.0396"), (242000, "0.242")])
def test_area_rounding(area, written):
    geometry = SimpleNamespace(scale=Decimal("0.001"))
    assert lef_writer.square_um(geometry, area) == written


def test_area_below_step_fails():
    with pytest.raises(LefError, match="antenna area of 99 square database units rounds to 0"):
        lef_writer.square_um(SimpleNamespace(scale=Decimal("0.001")), 99)


# ---------------------------------------------------------------- Tiskew cells
# Y diffusion by hand from the drawn cells: drain length beside the NMOS gate
# times its width, plus the PMOS drain length times its width. In tiskew_invh_1
# Y sits on the outer end of the NMOS stack and beside its one PMOS.
DRAWN_DIFFUSION = {
    "tiskew_invh_1": 0.34 * 0.30 + 0.34 * 1.12,
    "tiskew_invl_1": 0.34 * 0.74 + 0.34 * 0.34,
}


def gate_area(cell):
    netlist = read_netlist(ROOT / "cells" / f"{cell}.spice")
    return sum(device.width_um * device.length_um * device.m
               for device in netlist.devices if device.gate == "A")


def drawn_abstract(tmp_path, cell):
    spice = ROOT / "cells" / f"{cell}.spice"
    layout, _, _ = fallback.build(read_netlist(spice))
    gds = tmp_path / f"{cell}.gds"
    write_gds(layout, gds)
    return lef_writer.macro_text(gds, spice)


@pytest.mark.parametrize("cell", sorted(DRAWN_DIFFUSION))
@pytest.mark.parametrize("source", ["drawn", "committed"])
def test_tiskew_inverter_figures(tmp_path, cell, source):
    if source == "drawn":
        text = drawn_abstract(tmp_path, cell)
    else:
        text = (ROOT / "lef" / f"{cell}.lef").read_text()
    pins = parse_lef(text)["pins"]

    assert pins["A"]["ANTENNAGATEAREA"]["Metal1"] == pytest.approx(gate_area(cell), abs=1e-4)
    assert pins["Y"]["ANTENNADIFFAREA"]["Metal1"] == pytest.approx(DRAWN_DIFFUSION[cell],
                                                                   abs=1e-4)


# ============================================================================
# Outline limits
# ============================================================================

@pytest.mark.parametrize("width", [0.48, 0.96, 1.44, 4.8])
def test_width_on_pitch(tmp_path, width):
    macro = parse_lef(abstract(tmp_path, cells.inverter(width=width)))
    assert macro["size"] == (width, 3.78)


@pytest.mark.parametrize("width", [1.445, 1.435])
def test_width_off_pitch(tmp_path, width):
    with pytest.raises(LefError, match=r"width .* not a multiple of 0\.48 um"):
        abstract(tmp_path, cells.inverter(width=width))


@pytest.mark.parametrize("height", [3.785, 3.775, 7.555])
def test_height_off_site(tmp_path, height):
    with pytest.raises(LefError, match=r"cell height .* is not 3\.78 um or 7\.56 um"):
        abstract(tmp_path, cells.inverter(height=height))


@pytest.mark.parametrize("origin", [(0.005, 0.0), (0.0, -0.005)])
def test_boundary_off_origin(tmp_path, origin):
    with pytest.raises(LefError, match="not at the origin"):
        abstract(tmp_path, cells.inverter(origin=origin))


def test_boundary_missing(tmp_path):
    with pytest.raises(LefError, match=r"no prBoundary \(189/4\)"):
        abstract(tmp_path, cells.inverter(boundary=False))


def test_boundary_in_two_pieces(tmp_path):
    drawing = cells.inverter()
    drawing.box(cells.BOUNDARY, 2.0, 0.0, 2.48, 3.78)
    with pytest.raises(LefError, match="not one rectangle"):
        abstract(tmp_path, drawing)


# ============================================================================
# Labels and ports
# ============================================================================

def test_port_without_label(tmp_path):
    with pytest.raises(LefError, match="port A of the netlist has no label"):
        abstract(tmp_path, cells.inverter(skip=("A",)))


def test_label_without_port(tmp_path):
    drawing = cells.inverter(extra_labels=[("B", 0.4, 1.6)])
    with pytest.raises(LefError, match="label B on Metal1 names no port"):
        abstract(tmp_path, drawing)


def test_label_off_pin_shape(tmp_path):
    drawing = cells.inverter(extra_labels=[("A", 0.67, 2.5)])
    with pytest.raises(LefError, match=r"label A at \(0\.67, 2\.5\) um is on no Metal1 pin shape"):
        abstract(tmp_path, drawing)


def test_two_ports_on_one_piece(tmp_path):
    drawing = cells.inverter(extra_labels=[("Y", 0.4, 1.6)])
    with pytest.raises(LefError, match="ports A and Y share one Metal1 piece"):
        abstract(tmp_path, drawing)


# ============================================================================
# Inputs
# ============================================================================

def test_missing_gds(tmp_path):
    spice = tmp_path / "tst_inv_1.spice"
    spice.write_text(cells.INVERTER_NETLIST.format(cell="tst_inv_1"))
    with pytest.raises(LefError, match="GDS .*tst_inv_1.gds does not exist"):
        lef_writer.macro_text(tmp_path / "tst_inv_1.gds", spice)


def test_garbled_gds(tmp_path):
    gds, spice = build(tmp_path, cells.inverter())
    gds.write_bytes(b"this is no stream file\n")
    with pytest.raises(LefError, match="cannot be read"):
        lef_writer.macro_text(gds, spice)


def test_gds_without_the_cell(tmp_path):
    gds, spice = build(tmp_path, cells.inverter())
    spice.write_text(spice.read_text() + cells.INVERTER_NETLIST.format(cell="tst_other_1"))
    with pytest.raises(LefError, match="has no cell named tst_other_1"):
        lef_writer.macro_text(gds, spice, cell="tst_other_1")


def test_missing_netlist(tmp_path):
    gds = cells.inverter().write(tmp_path / "tst_inv_1.gds")
    with pytest.raises(LefError, match="cannot read .*tst_inv_1.spice"):
        lef_writer.macro_text(gds, tmp_path / "tst_inv_1.spice")


@pytest.mark.parametrize("netlist, message", [
    (".subckt tst_nand2_1 Y A B VDD VSS\n.ends\n", "no .subckt tst_inv_1"),
    (".subckt tst_inv_1\n.ends\n",                 "has no ports"),
    (".subckt tst_inv_1 Y A A VDD VSS\n.ends\n",   "repeats port A"),
    ("garbage ( ]\n",                              "no .subckt tst_inv_1"),
])
def test_garbled_netlist(tmp_path, netlist, message):
    with pytest.raises(LefError, match=message):
        abstract(tmp_path, cells.inverter(), netlist)


def test_upper_layer_refused(tmp_path):
    drawing = cells.inverter()
    drawing.box(cells.METAL3, 0.2, 1.0, 1.2, 1.4)
    with pytest.raises(LefError, match=r"shapes on Metal3 \(30/0\)"):
        abstract(tmp_path, drawing)


def test_diagonal_shape_refused(tmp_path):
    drawing = cells.inverter()
    drawing.polygon(cells.METAL1, [(0.6, 3.0), (0.74, 3.0), (0.74, 3.14)])
    with pytest.raises(LefError, match=r"Metal1 has a non-Manhattan shape near \(0\.6, 3\) um"):
        abstract(tmp_path, drawing)


# ============================================================================
# Command line
# ============================================================================

def test_command_writes_lef(tmp_path):
    gds, spice = build(tmp_path, cells.inverter())
    lef = tmp_path / "lef" / "tst_inv_1.lef"

    assert lef_writer.main(["--gds", str(gds), "--netlist", str(spice), "--lef", str(lef)]) == 0
    assert lef.read_text() == lef_writer.macro_text(gds, spice)


def test_command_failure_writes_nothing(tmp_path, capsys):
    gds, spice = build(tmp_path, cells.inverter(width=1.445))
    lef = tmp_path / "tst_inv_1.lef"

    assert lef_writer.main(["--gds", str(gds), "--netlist", str(spice), "--lef", str(lef)]) == 1
    assert not lef.exists()
    assert "lef_writer: error: cell width 1.445 um" in capsys.readouterr().err


def test_command_needs_inputs(tmp_path):
    with pytest.raises(SystemExit):
        lef_writer.main(["--lef", str(tmp_path / "x.lef")])


# ============================================================================
# Sites
# ============================================================================

def site_blocks(text):
    sites = {}
    name = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "SITE" and len(words) == 2 and not line.startswith(" "):
            name = words[1]
            sites[name] = {}
        elif words[0] == "END" and name:
            name = None
        elif name:
            sites[name][words[0]] = " ".join(words[1:])
    return sites


def test_sites_view():
    sites = site_blocks(lef_writer.sites_text())

    assert sites["TiskewHdrSite"] == {"CLASS": "CORE", "SYMMETRY": "X Y", "SIZE": "0.48 BY 7.56"}
    assert sites["CoreSite"] == {"CLASS": "CORE", "SYMMETRY": "Y", "SIZE": "0.48 BY 3.78"}


def test_core_site_equals_kit():
    kit = site_blocks(kit_file("lef", "sg13g2_stdcell.lef").read_text())
    assert site_blocks(lef_writer.sites_text())["CoreSite"] == kit["CoreSite"]

    # the technology LEF defines no site of its own
    assert site_blocks(kit_file("lef", "sg13g2_tech.lef").read_text()) == {}


def test_sites_command(tmp_path):
    lef = tmp_path / "tiskew_sites.lef"
    assert lef_writer.main(["--sites", "--lef", str(lef)]) == 0
    assert lef.read_text() == lef_writer.sites_text()


def test_committed_sites_view_is_current():
    assert (ROOT / "lef" / "tiskew_sites.lef").read_text() == lef_writer.sites_text()


# ============================================================================
# Kit cells
# ============================================================================

@pytest.mark.parametrize("cell", ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21o_1"])
def test_kit_cells_match_kit_lef(cell):
    text = lef_writer.macro_text(kit_file("gds", "sg13g2_stdcell.gds"),
                                 kit_file("cdl", "sg13g2_stdcell.cdl"), cell)
    kit_lef = kit_file("lef", "sg13g2_stdcell.lef").read_text()
    start = kit_lef.index(f"MACRO {cell}\n")
    kit = parse_lef(kit_lef[start:kit_lef.index(f"END {cell}\n", start)])
    ours = parse_lef(text)

    assert ours["size"] == kit["size"]
    assert sorted(ours["pins"]) == sorted(kit["pins"])
    for name, pin in kit["pins"].items():
        written = to_region(ours["pins"][name]["layers"]["Metal1"])
        assert (written ^ to_region(pin["layers"]["Metal1"])).is_empty(), name
    obstruction = to_region(ours["obs"].get("Metal1", []))
    assert (obstruction ^ to_region(kit["obs"].get("Metal1", []))).is_empty()

    for name, pin in kit["pins"].items():
        assert antenna(ours["pins"][name]) == antenna(pin), name
