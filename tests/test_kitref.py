# ============================================================================
# test_kitref.py   kit cells through the characteriser
# ============================================================================

import json
import re
import tomllib
from pathlib import Path

import pytest

from char import characterise as ch
from char import spice
from char.cells import CELLS
from char.liberty import attribute, floats, group, groups, plain, power_table, read_liberty, table_of, timing_table
from char.netlist import NetlistError, parse_netlist, read_netlist

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases" / "kitref"
CORNERS   = ["tt", "ss", "ff"]
KIT       = spice.pdk_root() / spice.KIT
KIT_CELLS = tomllib.loads((ROOT / "signoff" / "kitref.toml").read_text())["library"]["cells"]
TT        = ch.Corner("tt", "tt", 1.2, 25.0)
TABLES    = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def built(path):
    assert path.is_file(), f"{path.relative_to(ROOT)} is not built: run make kitref"
    return path


@pytest.fixture(scope="module")
def libraries():
    return {corner: read_liberty(built(ROOT / "build" / "kitref" / f"kitref_{corner}.lib")) for corner in CORNERS}


@pytest.fixture(scope="module")
def measurements():
    return {corner: json.loads(built(ROOT / "build" / "char" / f"kitref_{corner}" / "measurements.json").read_text())
            for corner in CORNERS}


@pytest.fixture(scope="module")
def kit_library():
    return read_liberty(KIT / ch.KIT_LIBERTY, cells=KIT_CELLS)


@pytest.fixture(scope="module")
def case_library():
    return ch.read_kit_liberty(CASES / "kit.lib", None)


def case_cell(name, library, extracted="extracted"):
    return ch.load_kit_cell(name, CASES / "kit.cdl", library, CASES / extracted)


# ---------------------------------------------------------------- grids
def test_kit_cell_grid_adds_points_to_the_kit_grid():
    assert ch.KIT_SLEWS_NS == tuple(sorted(ch.SLEWS_NS + ch.EXTRA_SLEWS_NS))
    assert ch.KIT_LOADS_PF == tuple(sorted(ch.LOADS_PF + ch.EXTRA_LOADS_PF))
    assert ch.EXTRA_LOADS_PF == (0.004, 0.012)
    assert all(ch.LOADS_PF[0] < load < ch.LOADS_PF[1] for load in ch.EXTRA_LOADS_PF)
    assert all(ch.SLEWS_NS[0] < slew < ch.SLEWS_NS[1] for slew in ch.EXTRA_SLEWS_NS)
    assert (ch.KIT_SLEWS_NS[0], ch.KIT_SLEWS_NS[-1]) == (ch.SLEWS_NS[0], ch.SLEWS_NS[-1])
    assert (ch.KIT_LOADS_PF[0], ch.KIT_LOADS_PF[-1]) == (ch.LOADS_PF[0], ch.LOADS_PF[-1])


def test_tiskew_grid_is_the_kit_grid(kit_library):
    template = group(kit_library, "lu_table_template", "TIMING_DELAY_7x7ds1")
    assert tuple(floats(attribute(template, "index_1"), "index_1")) == ch.SLEWS_NS
    assert tuple(floats(attribute(template, "index_2"), "index_2")) == ch.LOADS_PF


@pytest.mark.parametrize("corner", CORNERS)
def test_tiskew_tables_keep_the_kit_grid(corner):
    library = read_liberty(ROOT / "lib" / f"tiskew_{corner}.lib")
    assert [plain(item.args)[0] for item in groups(library, "lu_table_template")] == ["TIMING_DELAY_7x7ds1"]
    # A three-state group holds one output edge, so each group's own tables are read.
    for cell in groups(library, "cell"):
        for pin in groups(cell, "pin"):
            for timing in groups(pin, "timing"):
                kinds = [kind for kind in ("cell_rise", "cell_fall") if groups(timing, kind)]
                assert kinds, f"{plain(cell.args)[0]} {plain(pin.args)[0]}: a timing group without a delay table"
                for kind in kinds:
                    table = table_of(group(timing, kind), f"{plain(cell.args)[0]} {kind}")
                    assert (table.index_1, table.index_2) == (ch.SLEWS_NS, ch.LOADS_PF)


def test_kit_deck_steps_the_kit_cell_grid(case_library):
    cell = case_cell("case_inv_1", case_library)
    deck = ch.deck_text([cell], TT, ch.KIT_SLEWS_NS, ch.KIT_LOADS_PF, ch.STEP_PS, search=True)
    assert "foreach slew 1.86e-11 5.5e-11 9.66e-11 1.74e-10 3.294e-10 6.408e-10 1.263e-09 2.5074e-09" in deck
    assert "foreach load 1e-15 4e-15 1.2e-14 2.34e-14 3.9e-14 6.48e-14 1.08e-13 1.8e-13 3e-13" in deck
    # the search follows whichever output edge is slower, as in a header
    assert "\n".join(f"  {line}" for line in ch.greatest_lines("f0", (1, 2))) in deck


# ---------------------------------------------------------------- kit CDL
def test_named_cell_from_a_cdl_of_many():
    netlist = read_netlist(CASES / "kit.cdl", cell="case_nand2_1", require_skew=False, cdl=True)
    assert (netlist.name, netlist.ports, netlist.skew) == ("case_nand2_1", ("Y", "A", "B", "VDD", "VSS"), None)
    assert [(device.name, device.kind, device.width_um) for device in netlist.devices] == [
        ("MN0", "nmos", 0.74), ("MN1", "nmos", 0.74), ("MP0", "pmos", 1.12), ("MP1", "pmos", 1.12)]


def test_kit_cdl_cells_of_the_configuration():
    for name in KIT_CELLS:
        netlist = read_netlist(KIT / ch.KIT_CDL, cell=name, require_skew=False, cdl=True)
        assert netlist.name == name and netlist.devices


@pytest.mark.parametrize("text, cdl, words", [
    ((CASES / "kit.cdl").read_text(), False, "kit.cdl:7: unexpected line 'MN0 Y A VSS VSS"),
    (".SUBCKT case_inv_1 Y A VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n.SUBCKT b Y\n.ENDS\n",
     True, "kit.cdl:2: unexpected line 'X0 Y A VSS VSS"),
    (".SUBCKT a Y\n.ENDS\n.SUBCKT b Y\n.ENDS\n", True, "kit.cdl: no .subckt case_inv_1"),
    (".SUBCKT case_inv_1 Y A\n.ENDS\n.SUBCKT case_inv_1 Y A\n.ENDS\n", True,
     "kit.cdl: more than one .subckt case_inv_1 (lines 1, 3)"),
    (".SUBCKT a Y\n.ENDS\n.SUBCKT case_inv_1 Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n", True,
     ".subckt case_inv_1 has no .ends"),
    (".SUBCKT case_inv_1 Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.SUBCKT b Y\n.ENDS\n", True,
     ".subckt case_inv_1 has no .ends"),
])
def test_garbled_cdl(text, cdl, words):
    with pytest.raises(NetlistError, match=re.escape(words)):
        parse_netlist(text, "kit.cdl", "case_inv_1", require_skew=False, cdl=cdl)


# ---------------------------------------------------------------- kit cells from the kit's views
def test_kit_cell_without_skew(case_library):
    cell = case_cell("case_inv_1", case_library)
    assert (cell.skew, cell.fast_edge, cell.slow_edge) == (None, None, None)
    assert cell.logic.functions == {"Y": "!(A)"} and cell.ports == ("Y", "A", "VDD", "VSS")
    (fixture,) = ch.fixtures_of([cell])[0]
    assert fixture.search_windows == (1, 2)


@pytest.mark.parametrize("name, words", [
    ("case_unlisted_1",    "case_unlisted_1: the kit's Liberty gives no function: library (case_kit): "
                           "no cell (case_unlisted_1)"),
    ("case_nofunction_1",  "case_nofunction_1: the kit's Liberty gives no function: pin (Y): no function"),
    ("case_nooutput_1",    "case_nooutput_1: the kit's Liberty gives no output pin"),
    ("case_badfunction_1", "case_badfunction_1: pin Y: unbalanced parentheses in '!(A'"),
    ("case_noschematic_1", "case_noschematic_1: the kit's schematic cannot be read: "
                           f"{CASES / 'kit.cdl'}: no .subckt case_noschematic_1"),
    ("case_garbled_1",     "case_garbled_1: the kit's schematic cannot be read: "
                           f"{CASES / 'kit.cdl'}:23: not a SPICE number: '740.00q'"),
    ("case_nand2_1",       "case_nand2_1: Y is 0 at A=0 B=1, the function !(A*B) gives 1"),
])
def test_kit_cell_refused(case_library, name, words):
    with pytest.raises(ch.CharacterisationError, match=f"^{re.escape(words)}$"):
        case_cell(name, case_library)


def test_kit_cell_with_other_extracted_ports(case_library):
    with pytest.raises(ch.CharacterisationError, match="ports A Y VDD VSS differ from the schematic's Y A VDD VSS"):
        case_cell("case_inv_1", case_library, "swapped")


def test_kit_cell_not_extracted(case_library):
    with pytest.raises(ch.CharacterisationError, match="cannot read .*case_inv_1.spice"):
        case_cell("case_inv_1", case_library, "none")


@pytest.mark.parametrize("text, words", [
    (None,                                 "kit.lib:"),
    ("",                                   "kit.lib:1: cannot read"),
    ("library (x) {\n  cell (a) {\n",      "kit.lib:3: cannot read"),
])
def test_garbled_kit_liberty(tmp_path, text, words):
    if text is None:
        full = (CASES / "kit.lib").read_text()
        text = full[:len(full) // 2]
    path = tmp_path / "kit.lib"
    path.write_text(text)
    with pytest.raises(ch.CharacterisationError, match=re.escape(words)):
        ch.read_kit_liberty(path, None)


def test_missing_kit_liberty(tmp_path):
    with pytest.raises(ch.CharacterisationError, match="cannot read .*nokit"):
        ch.read_kit_liberty(tmp_path / "nokit" / "kit.lib", None)


def test_command_line_stops_on_a_kit_cell_without_function(tmp_path, capsys):
    status = ch.main(["--kit", "--corner", "tt", "--cells", "case_inv_1", "case_unlisted_1",
                      "--config", str(ROOT / "signoff" / "kitref.limits.toml"),
                      "--kit-cdl", str(CASES / "kit.cdl"), "--kit-liberty", str(CASES / "kit.lib"),
                      "--extracted", str(CASES / "extracted"), "--out", str(tmp_path / "run")])
    assert status == 1
    assert "characterise: case_unlisted_1: the kit's Liberty gives no function" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


# The datasheets' Kit extracted column reads each logic cell's nearest kit cell
# from build/kitref, which holds only the cells of signoff/kitref.toml.
def test_configuration_holds_every_nearest_kit_cell():
    missing = sorted({cell.kit for cell in CELLS} - set(KIT_CELLS))
    assert not missing, f"signoff/kitref.toml lacks {', '.join(missing)}"


def test_configured_kit_cells_load_from_the_kit(kit_library):
    extracted = ROOT / "build" / "kitref" / "extracted"
    cells = [ch.load_kit_cell(name, KIT / ch.KIT_CDL, kit_library, built(extracted / f"{name}.spice").parent)
             for name in KIT_CELLS]
    assert all(cell.skew is None and cell.supplies == ("VDD",) for cell in cells)
    functions = {cell.name: cell.logic.functions for cell in cells}
    assert functions["sg13g2_nand2_1"] == {"Y": "!(A*B)"}
    assert functions["sg13g2_inv_4"] == {"Y": "!(A)"}


# ============================================================================
# Built views
# ============================================================================
# These read build/kitref and build/char/kitref_CORNER and never simulate.

@pytest.mark.parametrize("corner", CORNERS)
def test_built_library_holds_the_configured_cells(libraries, corner):
    assert sorted(plain(cell.args)[0] for cell in groups(libraries[corner], "cell")) == sorted(KIT_CELLS)
    assert plain(libraries[corner].args) == (f"kitref_{corner}",)


def outputs(library, cell):
    return [pin for pin in groups(group(library, "cell", cell), "pin") if attribute(pin, "direction") == "output"]


@pytest.mark.parametrize("corner", CORNERS)
def test_built_tables_carry_the_kit_cell_grid(libraries, corner):
    library = libraries[corner]
    size = f"{len(ch.KIT_SLEWS_NS)}x{len(ch.KIT_LOADS_PF)}"
    timing_name, power_name = f"TIMING_DELAY_{size}ds1", f"POWER_{size}ds1"
    for kind, name in (("lu_table_template", timing_name), ("power_lut_template", power_name)):
        (template,) = groups(library, kind)
        assert plain(template.args) == (name,)
        assert tuple(floats(attribute(template, "index_1"), "index_1")) == ch.KIT_SLEWS_NS
        assert tuple(floats(attribute(template, "index_2"), "index_2")) == ch.KIT_LOADS_PF
    for cell in KIT_CELLS:
        for output in outputs(library, cell):
            pin = plain(output.args)[0]
            for arcs, reader, kinds, name in ((groups(output, "timing"), timing_table, TABLES, timing_name),
                                              (groups(output, "internal_power"), power_table,
                                               ("rise_power", "fall_power"), power_name)):
                assert arcs, f"{cell} {pin} at {corner} has no {kinds[0]} table"
                for arc in arcs:
                    related = attribute(arc, "related_pin")
                    for kind in kinds:
                        assert plain(group(arc, kind).args) == (name,), (cell, related, kind)
                        table = reader(library, cell, pin, related, kind)
                        assert (table.index_1, table.index_2) == (ch.KIT_SLEWS_NS, ch.KIT_LOADS_PF)


@pytest.mark.parametrize("corner", CORNERS)
def test_built_functions_are_the_kit_functions(libraries, kit_library, corner):
    for cell in KIT_CELLS:
        built_pins = {plain(pin.args)[0]: pin for pin in groups(group(libraries[corner], "cell", cell), "pin")}
        for pin in groups(group(kit_library, "cell", cell), "pin"):
            name = plain(pin.args)[0]
            assert attribute(built_pins[name], "direction") == attribute(pin, "direction"), (cell, name)
            if attribute(pin, "direction") == "output":
                assert attribute(built_pins[name], "function") == attribute(pin, "function"), (cell, name)


@pytest.mark.parametrize("corner", CORNERS)
def test_built_cells_declare_no_skew(measurements, corner):
    data = measurements[corner]
    assert (tuple(data["slews"]), tuple(data["loads"])) == (ch.KIT_SLEWS_NS, ch.KIT_LOADS_PF)
    for cell in KIT_CELLS:
        entry = data["cells"][cell]
        assert (entry["skew"], entry["fast_edge"], entry["slow_edge"]) == (None, None, None), cell


@pytest.mark.parametrize("corner", CORNERS)
def test_characterised_on_the_kitref_extraction(corner):
    folder = built(ROOT / "build" / "char" / f"kitref_{corner}" / "measurements.json").parent
    circuits = sorted(folder.glob("f*.cir"))
    assert circuits, f"{folder} holds no fixture circuit"
    includes = {line.split()[1] for path in circuits for line in path.read_text().splitlines()
                if line.startswith(".include ")}
    assert includes == {str(ROOT / "build" / "kitref" / "extracted" / f"{cell}.spice") for cell in KIT_CELLS}


@pytest.mark.parametrize("corner", CORNERS)
def test_built_cell_leakage_is_the_mean_of_the_states(libraries, corner):
    for cell in KIT_CELLS:
        entry = group(libraries[corner], "cell", cell)
        states = [attribute(item, "value") for item in groups(entry, "leakage_power")]
        assert len(states) == 2 ** (len(groups(entry, "pin")) - 1)
        assert attribute(entry, "cell_leakage_power") == pytest.approx(sum(states) / len(states), rel=1e-5)


@pytest.mark.parametrize("cell", KIT_CELLS)
def test_max_capacitance_is_the_ss_figure_everywhere(libraries, cell):
    for output in outputs(libraries["ss"], cell):
        pin = plain(output.args)[0]
        values = {corner: attribute(group(group(libraries[corner], "cell", cell), "pin", pin), "max_capacitance")
                  for corner in CORNERS}
        assert len(set(values.values())) == 1, values
        assert ch.LOADS_PF[0] < values["ss"] <= ch.LOADS_PF[-1]


def crossing(loads, row):
    """Load at which a row of slews reaches the grid's largest slew, or the largest load if it never does."""
    if row[-1] <= ch.MAX_SLEW_NS:
        return loads[-1]
    above = min(j for j, slew in enumerate(row) if slew > ch.MAX_SLEW_NS)
    share = (ch.MAX_SLEW_NS - row[above - 1]) / (row[above] - row[above - 1])
    return loads[above - 1] + share * (loads[above] - loads[above - 1])


def slower(rise, fall):
    return [max(pair) for pair in zip(rise, fall)]


@pytest.mark.parametrize("rise, fall", [((2.0, 2.4, 2.6), (1.0, 1.1, 1.2)), ((1.0, 1.1, 1.2), (2.0, 2.4, 2.6))])
def test_crossing_follows_the_slower_edge(rise, fall):
    # 2.5074 ns is reached 0.537 of the way from 0.1 pF to 0.3 pF
    assert crossing((0.0, 0.1, 0.3), slower(rise, fall)) == pytest.approx(0.1 + 0.2 * 0.1074 / 0.2)


def test_crossing_beyond_the_grid():
    assert crossing((0.0, 0.1, 0.3), slower((1.0, 2.0, 2.5), (1.0, 1.0, 1.0))) == 0.3
    assert crossing((0.0, 0.1, 0.3), slower((1.0, 2.0, 2.5075), (1.0, 1.0, 1.0))) == pytest.approx(0.1 + 0.2 * 0.5074 / 0.5075)


@pytest.mark.parametrize("cell", KIT_CELLS)
def test_max_capacitance_keeps_the_slower_ss_slew_in_the_grid(libraries, cell):
    """The ss tables, interpolated at max_capacitance, give the largest index slew on the slower edge.

    Each input's search follows its slower output edge, and the output takes the least of the inputs'.
    """
    library = libraries["ss"]
    for output in outputs(library, cell):
        pin = plain(output.args)[0]
        limit = attribute(output, "max_capacitance")
        found = []
        for timing in groups(output, "timing"):
            tables = [timing_table(library, cell, pin, attribute(timing, "related_pin"), f"{edge}_transition")
                      for edge in ("rise", "fall")]
            found.append(crossing(tables[0].index_2, slower(*(table.values[-1] for table in tables))))
        assert limit == pytest.approx(min(found), rel=0.05), (cell, pin, found)
