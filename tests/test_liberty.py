# ============================================================================
# test_liberty.py   committed Liberty views, writer and reader
# ============================================================================

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from char import characterise as ch
from char import edges
from char.cells import CELLS as LOGIC_CELLS
from char import liberty
from char.liberty import (LibertyError, attribute, attributes, edge_violations, group, groups, lef_area,
                          library_of, library_text, plain, read_liberty, timing_table, timing_type)
from char.netlist import read_netlist

ROOT    = Path(__file__).resolve().parents[1]
CELLS   = [cell.name for cell in LOGIC_CELLS]
CORNERS = ["tt", "ss", "ff"]
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
KIT_FILES = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
             "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
             "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

HEADER_KEYS = ["delay_model", "capacitive_load_unit", "current_unit", "leakage_power_unit", "time_unit",
               "voltage_unit", "input_threshold_pct_fall", "input_threshold_pct_rise",
               "output_threshold_pct_fall", "output_threshold_pct_rise", "slew_derate_from_library",
               "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
               "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise", "nom_temperature",
               "nom_voltage", "default_max_transition"]


@pytest.fixture(scope="module")
def libraries():
    return {corner: read_liberty(ROOT / "lib" / f"tiskew_{corner}.lib") for corner in CORNERS}


def pin_of(library, cell, pin):
    return group(group(library, "cell", cell), "pin", pin)


def fast_edge(cell):
    return edges.fast_edge(read_netlist(ROOT / "cells" / f"{cell}.spice").skew)


# ---------------------------------------------------------------- fast edge before slow edge
def combinational_arcs(library, cell):
    """(output, related pin) of each combinational timing group; three-state groups hold one edge each."""
    return [(plain(pin.args[0]), attribute(timing, "related_pin"))
            for pin in groups(group(library, "cell", cell), "pin") for timing in groups(pin, "timing")
            if timing_type(timing) == "combinational"]


def assert_fast_edge_shorter(library, corner, cell, kind):
    arcs = combinational_arcs(library, cell)
    assert arcs, f"{cell} has no timing arc at {corner}"
    for output, related in arcs:
        bad = edge_violations(library, cell, output, related, fast_edge(cell), kind)
        assert not bad, (f"{cell} {related}->{output} at {corner}: fast {fast_edge(cell)} {kind} not shorter at "
                         + ", ".join(f"slew {s:g} ns, load {c:g} pF ({f:g} >= {w:g} ns)" for s, c, f, w in bad))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_fast_edge_shorter_at_every_point(libraries, corner, cell):
    assert_fast_edge_shorter(libraries[corner], corner, cell, "delay")


# Listed misses: at ff, with the largest input slew and the smallest load, the
# output transition follows the input ramp and the fast edge is not shorter.
TRANSITION_MISSES = {("ff", "tiskew_invh_1"), ("ff", "tiskew_invl_1"), ("tt", "tiskew_nand2h_1"),
                     ("ff", "tiskew_nand2h_1"), ("ff", "tiskew_nor2l_1"), ("tt", "tiskew_invh_4"),
                     ("ff", "tiskew_invh_4"), ("ff", "tiskew_invl_4"), ("ff", "tiskew_a21oil_1"),
                     ("ff", "tiskew_a21oilc_1")}


@pytest.mark.parametrize("corner, cell", [
    pytest.param(corner, cell, marks=pytest.mark.xfail(
        strict=True, reason="listed miss plan:miss:transition_fast_slow in signoff/pending"))
    if (corner, cell) in TRANSITION_MISSES else (corner, cell)
    for corner in CORNERS for cell in CELLS])
def test_fast_transition_shorter_at_every_point(libraries, corner, cell):
    assert_fast_edge_shorter(libraries[corner], corner, cell, "transition")


def test_skew_line_sets_the_fast_edge():
    assert (fast_edge("tiskew_invh_1"), fast_edge("tiskew_invl_1")) == ("rise", "fall")


TWO_BY_TWO = """\
library (case) {{
  cell (case_inv) {{
    pin (Y) {{
      direction : "output";
      timing () {{
        related_pin : "A";
        cell_rise (t) {{
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("{rise[0]}, {rise[1]}", "{rise[2]}, {rise[3]}");
        }}
        cell_fall (t) {{
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("{fall[0]}, {fall[1]}", "{fall[2]}, {fall[3]}");
        }}
      }}
    }}
  }}
}}
"""


def case_library(rise, fall):
    return library_of(TWO_BY_TWO.format(rise=rise, fall=fall))


@pytest.mark.parametrize("fast, slow", [("rise", "fall"), ("fall", "rise")])
def test_edge_check_in_both_orders(fast, slow):
    tables = {fast: (0.01, 0.05, 0.02, 0.06), slow: (0.03, 0.09, 0.04, 0.10)}
    assert edge_violations(case_library(tables["rise"], tables["fall"]), "case_inv", "Y", "A", fast) == []
    tables[fast] = (0.01, 0.05, 0.02, 0.1001)
    bad = edge_violations(case_library(tables["rise"], tables["fall"]), "case_inv", "Y", "A", fast)
    assert bad == [(0.0966, 0.0234, 0.1001, 0.10)]


@pytest.mark.parametrize("fast, slow", [("rise", "fall"), ("fall", "rise")])
def test_transition_check_in_both_orders(fast, slow):
    text = TWO_BY_TWO.replace("cell_rise", "rise_transition").replace("cell_fall", "fall_transition")
    tables = {fast: (0.01, 0.05, 0.02, 0.06), slow: (0.03, 0.09, 0.04, 0.10)}
    library = library_of(text.format(rise=tables["rise"], fall=tables["fall"]))
    assert edge_violations(library, "case_inv", "Y", "A", fast, "transition") == []
    tables[fast] = (0.01, 0.05, 0.02, 0.1001)
    library = library_of(text.format(rise=tables["rise"], fall=tables["fall"]))
    assert edge_violations(library, "case_inv", "Y", "A", fast, "transition") == [(0.0966, 0.0234, 0.1001, 0.10)]
    with pytest.raises(LibertyError, match="no cell_"):
        edge_violations(library, "case_inv", "Y", "A", fast)


def test_edge_check_refuses_equal_delays():
    library = case_library((0.01, 0.05, 0.02, 0.10), (0.03, 0.09, 0.04, 0.10))
    assert edge_violations(library, "case_inv", "Y", "A", "rise") == [(0.0966, 0.0234, 0.10, 0.10)]


def test_edge_check_takes_negative_fast_delays():
    library = case_library((0.01, 0.05, -0.02, 0.06), (0.03, 0.09, 0.04, 0.10))
    assert edge_violations(library, "case_inv", "Y", "A", "rise") == []


def test_edge_check_without_the_slow_table():
    text = re.sub(r"cell_fall \(t\) \{\{.*?\n        \}\}\n", "", TWO_BY_TWO, flags=re.S)
    library = library_of(text.format(rise=(0.01, 0.05, 0.02, 0.06), fall=()))
    with pytest.raises(LibertyError, match="no cell_fall"):
        edge_violations(library, "case_inv", "Y", "A", "rise")


# ---------------------------------------------------------------- kit conventions
@pytest.mark.parametrize("corner", CORNERS)
def test_units_thresholds_and_index_follow_the_kit(libraries, corner):
    kit = read_liberty(KIT_LIB / KIT_FILES[corner], cells=())
    ours = libraries[corner]
    for key in HEADER_KEYS:
        assert attribute(ours, key) == attribute(kit, key), key
    for kind, name in (("lu_table_template", "TIMING_DELAY_7x7ds1"), ("power_lut_template", "POWER_7x7ds1")):
        assert attributes(group(ours, kind, name)) == attributes(group(kit, kind, name)), name


@pytest.mark.parametrize("corner", CORNERS)
def test_corner_conditions(libraries, corner):
    expected = ch.read_corners(ROOT / "signoff" / "tiskew.limits.toml")[corner]
    conditions = group(libraries[corner], "operating_conditions", f"tiskew_{corner}")
    assert attribute(conditions, "voltage") == expected.vdd
    assert attribute(conditions, "temperature") == expected.temp
    assert plain(libraries[corner].args) == (f"tiskew_{corner}",)


@pytest.mark.parametrize("corner", CORNERS)
def test_no_pg_pins(corner):
    assert "pg_pin" not in (ROOT / "lib" / f"tiskew_{corner}.lib").read_text()


@pytest.mark.parametrize("corner", CORNERS)
def test_generated_header(corner):
    assert "generated by char/characterise.py" in (ROOT / "lib" / f"tiskew_{corner}.lib").read_text()[:300]


# Listed miss: the drive-4 cells share the drive-1 grid, whose loads end at
# 0.3 pF, so their slow slew never reaches the grid's largest slew.
DRIVE4_GRID_MISS = pytest.mark.xfail(strict=True, reason="listed miss plan:miss:drive4_grid in signoff/pending")
GRID_CELLS = [pytest.param(cell, marks=DRIVE4_GRID_MISS) if cell.endswith("_4") else cell for cell in CELLS]


@pytest.mark.parametrize("cell", GRID_CELLS)
def test_max_capacitance_is_the_ss_figure_everywhere(libraries, cell):
    values = {corner: attribute(pin_of(libraries[corner], cell, "Y"), "max_capacitance") for corner in CORNERS}
    assert len(set(values.values())) == 1, values
    assert 0.001 < values["ss"] < 0.3


@pytest.mark.parametrize("cell", GRID_CELLS)
def test_max_capacitance_keeps_the_ss_slew_in_the_grid(libraries, cell):
    """The slow edge's slew at ss crosses the largest index slew near max_capacitance."""
    limit = attribute(pin_of(libraries["ss"], cell, "Y"), "max_capacitance")
    slow = "fall" if fast_edge(cell) == "rise" else "rise"
    related = combinational_arcs(libraries["ss"], cell)[0][1]
    table = timing_table(libraries["ss"], cell, "Y", related, f"{slow}_transition")
    row = table.values[-1]
    below = max(j for j, load in enumerate(table.index_2) if load <= limit)
    assert row[below] <= ch.MAX_SLEW_NS < row[below + 1]
    share = (limit - table.index_2[below]) / (table.index_2[below + 1] - table.index_2[below])
    interpolated = row[below] + share * (row[below + 1] - row[below])
    assert interpolated == pytest.approx(ch.MAX_SLEW_NS, rel=0.05)


@pytest.mark.parametrize("cell", CELLS)
def test_area_from_the_lef(libraries, cell):
    area = lef_area(ROOT / "lef" / f"{cell}.lef", cell)
    for corner in CORNERS:
        assert attribute(group(libraries[corner], "cell", cell), "area") == pytest.approx(area)


# ---------------------------------------------------------------- writer
def measurement_data():
    table = [[0.01, 0.02], [0.03, 0.04]]
    arc = {"pin": "A", "output": "Y", "sense": "negative_unate",
           **{name: table for name in ("cell_rise", "rise_transition", "rise_power",
                                       "cell_fall", "fall_transition", "fall_power")}}
    pin = {"capacitance": 0.004, "rise_capacitance": 0.004, "fall_capacitance": 0.004,
           "rise_capacitance_range": [0.0039, 0.0041], "fall_capacitance_range": [0.0039, 0.0041]}
    cell = {"functions": {"Y": "!(A)"}, "arcs": [arc], "pins": {"A": pin},
            "leakage": [{"when": "!A&Y", "value": 40.0}, {"when": "A&!Y", "value": 110.0}],
            "cell_leakage_power": 75.0}
    return {"corner": {"name": "tt", "vdd": 1.2, "temp": 25.0}, "slews": [0.0186, 0.0966],
            "loads": [0.001, 0.0234], "cells": {"tiskew_invh_1": cell}}


def test_writer_round_trip():
    text = library_text(measurement_data(), {"tiskew_invh_1": {"Y": 0.19}}, {"tiskew_invh_1": 7.2576},
                        "tiskew_tt.lib")
    library = library_of(text)
    cell = group(library, "cell", "tiskew_invh_1")
    assert attribute(cell, "cell_leakage_power") == 75
    assert attribute(cell, "cell_footprint") == "invh"
    assert attribute(group(cell, "pin", "Y"), "max_capacitance") == 0.19
    assert timing_table(library, "tiskew_invh_1", "Y", "A", "cell_fall").at(0.0966, 0.0234) == 0.04
    assert attribute(group(cell, "pin", "A"), "rise_capacitance_range") == (0.0039, 0.0041)


def test_writer_needs_max_capacitance():
    with pytest.raises(LibertyError, match="no max_capacitance"):
        library_text(measurement_data(), {}, {"tiskew_invh_1": 7.2576}, "tiskew_tt.lib")


def test_writer_needs_an_area():
    with pytest.raises(LibertyError, match="no LEF size"):
        library_text(measurement_data(), {"tiskew_invh_1": {"Y": 0.19}}, {}, "tiskew_tt.lib")


# ---------------------------------------------------------------- three-state output
COLLAPSED = "tiskew_a21oilc_1"
ONE_EDGE  = {"three_state_enable": {"A1": "rise", "A2": "fall", "B1": "fall"},
             "three_state_disable": {"A1": "fall", "A2": "rise", "B1": "rise"}}
SENSES    = {"three_state_enable": {"A1": "negative_unate", "A2": "positive_unate", "B1": "positive_unate"},
             "three_state_disable": {"A1": "positive_unate", "A2": "negative_unate", "B1": "negative_unate"}}


def three_state_data():
    """tiskew_a21oilc_1 as the characteriser reduces it, each table filled with its own number."""
    data = measurement_data()
    entry = data["cells"].pop("tiskew_invh_1")
    table = [[0.01, 0.02], [0.03, 0.04]]
    arcs = [{"pin": pin, "output": "Y", "sense": "negative_unate",
             **{name: table for name in ("cell_rise", "rise_transition", "rise_power",
                                         "cell_fall", "fall_transition", "fall_power")}} for pin in ("A1", "B1")]
    three_state = [{"pin": pin, "output": "Y", "sense": SENSES[kind][pin], "timing_type": kind,
                    f"cell_{edge}": [[0.05, 0.06], [0.07, 0.08]], f"{edge}_transition": table}
                   for kind, edges in ONE_EDGE.items() for pin, edge in edges.items()]
    entry |= {"functions": {"Y": "!((A1&A2)|B1)"}, "three_state": {"Y": "A1&!A2&!B1"},
              "outputs": {"Y": {"capacitance": 0.0036, "rise_capacitance": 0.0035, "fall_capacitance": 0.0037}},
              "arcs": arcs, "three_state_arcs": three_state,
              "pins": {pin: entry["pins"]["A"] for pin in ("A1", "A2", "B1")},
              "leakage": [{"when": "A1&!A2&!B1", "value": 17.5}, {"when": "A1&A2&!B1&!Y", "value": 66.8}]}
    data["cells"][COLLAPSED] = entry
    return data


def three_state_text(data=None):
    return library_text(data or three_state_data(), {COLLAPSED: {"Y": 0.1}}, {COLLAPSED: 9.0720}, "tiskew_tt.lib")


def test_writer_three_state_pin():
    library = library_of(three_state_text())
    output = pin_of(library, COLLAPSED, "Y")
    assert attribute(output, "three_state") == "A1&!A2&!B1"
    assert attribute(output, "capacitance") == 0.0036
    assert attribute(output, "function") == "!((A1&A2)|B1)"
    found = {(attribute(timing, "related_pin"), timing_type(timing)): timing for timing in groups(output, "timing")}
    assert len(found) == 8
    for kind, edges in ONE_EDGE.items():
        for pin, edge in edges.items():
            timing = found[pin, kind]
            assert attribute(timing, "timing_sense") == SENSES[kind][pin]
            assert {table.group_name for table in timing.groups} == {f"cell_{edge}", f"{edge}_transition"}
            assert timing_table(library, COLLAPSED, "Y", pin, f"cell_{edge}", kind).at(0.0966, 0.0234) == 0.08
    assert [attribute(power, "related_pin") for power in groups(output, "internal_power")] == ["A1", "B1"]
    assert timing_table(library, COLLAPSED, "Y", "A1", "cell_rise").at(0.0966, 0.0234) == 0.04
    leakage = {attribute(item, "when"): attribute(item, "value") for item in groups(group(library, "cell", COLLAPSED),
                                                                                    "leakage_power")}
    assert leakage["A1&!A2&!B1"] == 17.5


def test_three_state_pin_text():
    text = three_state_text()
    pin = text.split("    pin (Y) {\n")[1]
    assert pin.startswith('      direction : "output";\n      function : "!((A1&A2)|B1)";\n'
                          '      three_state : "A1&!A2&!B1";\n      capacitance : 0.0036;\n')
    assert '        related_pin : "A2";\n        timing_sense : positive_unate;\n' \
           "        timing_type : three_state_enable;\n        cell_fall (" in pin


def test_reader_picks_the_timing_type():
    library = library_of(three_state_text())
    with pytest.raises(LibertyError, match="A2->Y cell_fall: expected one combinational timing group, found 0"):
        timing_table(library, COLLAPSED, "Y", "A2", "cell_fall")
    with pytest.raises(LibertyError, match="no cell_rise"):
        timing_table(library, COLLAPSED, "Y", "A2", "cell_rise", "three_state_enable")


def edit_arc(data, pin, kind, change):
    entry = data["cells"][COLLAPSED]
    for arc in entry["arcs"] + entry["three_state_arcs"]:
        if (arc["pin"], arc.get("timing_type")) == (pin, kind):
            change(arc)
    return data


@pytest.mark.parametrize("change, words", [
    (lambda data: edit_arc(data, "A2", "three_state_enable", lambda arc: arc.pop("fall_transition")),
     "tiskew_a21oilc_1 A2->Y three_state_enable: cell_fall without fall_transition"),
    (lambda data: edit_arc(data, "A2", "three_state_enable", lambda arc: arc.pop("cell_fall")),
     "tiskew_a21oilc_1 A2->Y three_state_enable: no delay table"),
    (lambda data: data["cells"][COLLAPSED].pop("three_state") and data,
     "tiskew_a21oilc_1 A1->Y three_state_enable: pin Y has no three_state condition"),
    (lambda data: data["cells"][COLLAPSED].pop("outputs") and data,
     "tiskew_a21oilc_1: no capacitance for the three-state pin Y"),
])
def test_writer_refuses_a_broken_three_state_cell(change, words):
    with pytest.raises(LibertyError, match=re.escape(words)):
        three_state_text(change(three_state_data()))


def test_driven_arc_still_needs_every_table():
    data = edit_arc(three_state_data(), "B1", None, lambda arc: arc.pop("rise_transition"))
    with pytest.raises(KeyError, match="rise_transition"):
        three_state_text(data)


# OpenSTA and Yosys read the whole library, so the test writes the kit's grid.
def tool_library(tmp_path):
    data = three_state_data()
    data["slews"], data["loads"] = list(ch.SLEWS_NS), list(ch.LOADS_PF)
    grid = [[round(0.01 + 0.1 * slew + load, 6) for load in ch.LOADS_PF] for slew in ch.SLEWS_NS]
    entry = data["cells"][COLLAPSED]
    for arc in entry["arcs"] + entry["three_state_arcs"]:
        arc |= {name: grid for name in arc if name.startswith(("cell_", "rise_", "fall_"))}
    path = tmp_path / "tiskew_tt.lib"
    path.write_text(library_text(data, {COLLAPSED: {"Y": 0.1}}, {COLLAPSED: 9.0720}, path.name))
    return path


def test_opensta_reads_the_three_state_cell_without_a_warning(tmp_path):
    path = tool_library(tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      f"puts \"direction [get_property [get_lib_pins tiskew_tt/{COLLAPSED}/Y] direction]\"\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "direction tristate" in output
    assert not re.search(r"warning|error", output, re.I), output


def test_yosys_reads_the_three_state_cell(tmp_path):
    path = tool_library(tmp_path)
    result = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"warning|error", result.stdout + result.stderr, re.I), result.stdout + result.stderr


# ---------------------------------------------------------------- templates of the grid
def grid_data(slews, loads):
    data = measurement_data()
    data["slews"], data["loads"] = slews, loads
    table = [[round(0.01 * (1 + i) + 0.001 * j, 6) for j in range(len(loads))] for i in range(len(slews))]
    data["cells"]["tiskew_invh_1"]["arcs"][0] |= {name: table for name in (
        "cell_rise", "rise_transition", "rise_power", "cell_fall", "fall_transition", "fall_power")}
    return data


@pytest.mark.parametrize("slews, loads, size", [
    ([0.0186, 0.0966], [0.001, 0.0234], "2x2"),
    ([0.0186, 0.0966], [0.001, 0.004, 0.0234], "2x3"),
    ([0.0186, 0.055, 0.0966], [0.001, 0.0234], "3x2"),
])
def test_templates_follow_the_grid(slews, loads, size):
    text = library_text(grid_data(slews, loads), {"tiskew_invh_1": {"Y": 0.19}}, {"tiskew_invh_1": 7.2576},
                        "tiskew_tt.lib")
    library = library_of(text)
    for kind, name in (("lu_table_template", f"TIMING_DELAY_{size}ds1"), ("power_lut_template", f"POWER_{size}ds1")):
        (template,) = groups(library, kind)
        assert plain(template.args) == (name,)
        assert attribute(template, "index_1") == (", ".join(f"{value:g}" for value in slews),)
        assert attribute(template, "index_2") == (", ".join(f"{value:g}" for value in loads),)
    output = group(group(library, "cell", "tiskew_invh_1"), "pin", "Y")
    assert plain(group(group(output, "timing"), "cell_fall").args) == (f"TIMING_DELAY_{size}ds1",)
    assert plain(group(group(output, "internal_power"), "fall_power").args) == (f"POWER_{size}ds1",)
    table = timing_table(library, "tiskew_invh_1", "Y", "A", "cell_rise")
    assert (table.index_1, table.index_2) == (tuple(slews), tuple(loads))
    assert table.at(slews[-1], loads[-1]) == pytest.approx(0.01 * len(slews) + 0.001 * (len(loads) - 1))
    assert "7x7" not in text


def test_kit_grid_keeps_the_kit_template_names():
    assert liberty.templates(ch.SLEWS_NS, ch.LOADS_PF) == ("TIMING_DELAY_7x7ds1", "POWER_7x7ds1")


@pytest.mark.parametrize("cell, footprint", [("tiskew_invh_1", "invh"), ("tiskew_hdr_1", "hdr"),
                                             ("sg13g2_nand2_1", "nand2"), ("sg13g2_inv_16", "inv")])
def test_footprint_without_the_library_prefix(cell, footprint):
    assert liberty.footprint(cell) == footprint


def test_areas_from_one_lef_holding_every_cell(tmp_path):
    data = measurement_data()
    (tmp_path / "tt.json").write_text(json.dumps(data))
    data["cells"]["tiskew_invh_1"]["max_capacitance"] = {"Y": 0.19}
    (tmp_path / "ss.json").write_text(json.dumps(data))
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO case_other\n  SIZE 0.96 BY 3.78 ;\nEND case_other\n"
                   "MACRO tiskew_invh_1\n  SIZE 1.92 BY 3.78 ;\nEND tiskew_invh_1\n")
    out = tmp_path / "tiskew_tt.lib"
    assert liberty.main(["--measurements", str(tmp_path / "tt.json"), "--search", str(tmp_path / "ss.json"),
                         "--lef", str(lef), "--out", str(out)]) == 0
    assert attribute(group(read_liberty(out), "cell", "tiskew_invh_1"), "area") == pytest.approx(7.2576)
    lef.write_text("MACRO case_other\n  SIZE 0.96 BY 3.78 ;\nEND case_other\n")
    assert liberty.main(["--measurements", str(tmp_path / "tt.json"), "--search", str(tmp_path / "ss.json"),
                         "--lef", str(lef), "--out", str(tmp_path / "none.lib")]) == 1
    assert not (tmp_path / "none.lib").exists()


# ---------------------------------------------------------------- reader
# liberty-parser reads the files; each way a file can be unreadable must stop
# with the file's name.
def committed_text():
    return (ROOT / "lib" / "tiskew_tt.lib").read_text()


@pytest.mark.parametrize("name, text, words", [
    ("cut.lib",       None,                                          "cut.lib:"),
    ("empty.lib",     "",                                            "empty.lib:1: cannot read"),
    ("open.lib",      "library (x) {\n  cell (a) {\n",              "open.lib:3: cannot read"),
    ("no_colon.lib",  "library (x) {\n  area 5;\n}\n",              "no_colon.lib:2: cannot read"),
    ("extra.lib",     "library (x) {\n}\n}\n",                     "extra.lib:4: cannot read"),
    ("quote.lib",     "library (x) {\n  time_unit : \"1ns;\n}\n",  "quote.lib:4: cannot read"),
    ("cell.lib",      "cell (a) {\n}\n",                            "expected one library group, found cell"),
    ("two.lib",       "library (x) {\n}\nlibrary (y) {\n}\n",      "expected one library group, found library, library"),
])
def test_unreadable_liberty(tmp_path, name, text, words):
    if text is None:
        full = committed_text()
        text = full[:len(full) // 2]
    path = tmp_path / name
    path.write_text(text)
    with pytest.raises(LibertyError, match=re.escape(words)):
        read_liberty(path)


def test_cut_at_every_tenth_of_the_file(tmp_path):
    full = committed_text()
    for tenth in range(1, 10):
        path = tmp_path / f"cut_{tenth}.lib"
        path.write_text(full[:len(full) * tenth // 10])
        with pytest.raises(LibertyError, match=re.escape(path.name)):
            read_liberty(path)


def test_whole_committed_file_reads(tmp_path):
    path = tmp_path / "whole.lib"
    path.write_text(committed_text())
    assert plain(read_liberty(path).args) == ("tiskew_tt",)


def test_missing_liberty(tmp_path):
    with pytest.raises(LibertyError, match=re.escape(f"cannot read {tmp_path / 'tiskew_tt.lib'}")):
        read_liberty(tmp_path / "tiskew_tt.lib")
    with pytest.raises(LibertyError, match="cannot read"):
        read_liberty(tmp_path)


def test_binary_liberty(tmp_path):
    path = tmp_path / "binary.lib"
    path.write_bytes(b"library (x) {\xff\xfe}")
    with pytest.raises(LibertyError, match="cannot read"):
        read_liberty(path)


def test_cell_filter_keeps_the_named_cells():
    library = read_liberty(ROOT / "lib" / "tiskew_tt.lib", cells=["tiskew_invl_1"])
    assert [plain(cell.args[0]) for cell in groups(library, "cell")] == ["tiskew_invl_1"]


def test_group_lookups_name_what_is_missing():
    library = case_library((0.01, 0.05, 0.02, 0.06), (0.03, 0.09, 0.04, 0.10))
    with pytest.raises(LibertyError, match=re.escape("library (case): no cell (other)")):
        group(library, "cell", "other")
    with pytest.raises(LibertyError, match="no area"):
        attribute(group(library, "cell", "case_inv"), "area")


def test_garbled_table_values():
    library = case_library(("0.01", "0.0x5", "0.02", "0.06"), (0.03, 0.09, 0.04, 0.10))
    with pytest.raises(LibertyError, match="garbled numbers"):
        timing_table(library, "case_inv", "Y", "A", "cell_rise")


def test_short_table_row():
    text = TWO_BY_TWO.replace('values ("{rise[0]}, {rise[1]}"', 'values ("{rise[0]}"')
    library = library_of(text.format(rise=(0.01, 0.05, 0.02, 0.06), fall=(0.03, 0.09, 0.04, 0.10)))
    with pytest.raises(LibertyError, match="do not match the 2 by 2 index"):
        timing_table(library, "case_inv", "Y", "A", "cell_rise")


# ---------------------------------------------------------------- LEF size
def test_lef_area(tmp_path):
    path = tmp_path / "case.lef"
    path.write_text("MACRO case_inv\n  SIZE 1.92 BY 3.78 ;\nEND case_inv\n")
    assert lef_area(path, "case_inv") == pytest.approx(7.2576)


@pytest.mark.parametrize("text, words", [
    ("MACRO other\n  SIZE 1.92 BY 3.78 ;\nEND other\n", "no MACRO case_inv"),
    ("MACRO case_inv\n  CLASS CORE ;\nEND case_inv\n",   "has no SIZE"),
    ("MACRO case_inv\n  SIZE 1.9x BY 3.78 ;\nEND case_inv\n", "KLayout cannot read it: Not a floating-point value: 1.9x"),
    ("",                                                     "no MACRO case_inv"),
])
def test_garbled_lef(tmp_path, text, words):
    path = tmp_path / "case.lef"
    path.write_text(text)
    with pytest.raises(LibertyError, match=re.escape(words)):
        lef_area(path, "case_inv")


def test_missing_lef(tmp_path):
    with pytest.raises(LibertyError, match="no such file"):
        lef_area(tmp_path / "case.lef", "case_inv")


# ============================================================================
# Header
# ============================================================================

HEADER = "tiskew_hdr_1"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def header_data():
    data = measurement_data()
    entry = data["cells"].pop("tiskew_invh_1")
    entry["functions"] = {"ENO": "EN"}
    entry["arcs"][0] |= {"pin": "EN", "output": "ENO", "sense": "positive_unate"}
    entry["pins"] = {"EN": entry["pins"]["A"]}
    entry["leakage"] = [{"when": "!EN&!ENO", "value": 120.0}, {"when": "EN&ENO", "value": 280.0}]
    data["cells"][HEADER] = entry
    data["cells"]["tiskew_invh_1"] = measurement_data()["cells"]["tiskew_invh_1"]
    return data


def header_library():
    return library_of(library_text(header_data(), {HEADER: {"ENO": 0.2}, "tiskew_invh_1": {"Y": 0.19}},
                                      {HEADER: 54.432, "tiskew_invh_1": 7.2576}, "tiskew_tt.lib"))


def test_writer_marks_the_header_dont_use_and_dont_touch():
    library = header_library()
    cell = group(library, "cell", HEADER)
    assert (attribute(cell, "dont_use"), attribute(cell, "dont_touch")) == ("true", "true")
    assert attribute(cell, "cell_footprint") == "hdr"
    assert attribute(group(cell, "pin", "ENO"), "function") == "EN"
    timing = group(group(cell, "pin", "ENO"), "timing")
    assert (attribute(timing, "related_pin"), attribute(timing, "timing_sense")) == ("EN", "positive_unate")
    logic = group(library, "cell", "tiskew_invh_1")
    assert not {"dont_use", "dont_touch"} & {name for name, _ in attributes(logic)}


def test_writer_needs_the_header_max_capacitance():
    with pytest.raises(LibertyError, match="tiskew_hdr_1: no max_capacitance for pin ENO"):
        library_text(header_data(), {HEADER: {"Y": 0.2}, "tiskew_invh_1": {"Y": 0.19}},
                     {HEADER: 54.432, "tiskew_invh_1": 7.2576}, "tiskew_tt.lib")


def test_writer_needs_the_header_measurements():
    data = header_data()
    del data["cells"][HEADER]["arcs"][0]["fall_power"]
    with pytest.raises(KeyError, match="fall_power"):
        library_text(data, {HEADER: {"ENO": 0.2}, "tiskew_invh_1": {"Y": 0.19}},
                     {HEADER: 54.432, "tiskew_invh_1": 7.2576}, "tiskew_tt.lib")


# ---------------------------------------------------------------- committed views
@pytest.mark.parametrize("corner", CORNERS)
def test_header_cell_in_every_corner(libraries, corner):
    cell = group(libraries[corner], "cell", HEADER)
    assert (attribute(cell, "dont_use"), attribute(cell, "dont_touch")) == ("true", "true")
    assert sorted(plain(pin.args[0]) for pin in groups(cell, "pin")) == ["EN", "ENO"]
    assert sorted(attribute(item, "when") for item in groups(cell, "leakage_power")) == ["!EN&!ENO", "EN&ENO"]
    enable = group(cell, "pin", "EN")
    assert attribute(enable, "direction") == "input" and 0.001 < attribute(enable, "capacitance") < 0.02
    output = group(cell, "pin", "ENO")
    assert (attribute(output, "direction"), attribute(output, "function")) == ("output", "EN")
    timing = group(output, "timing")
    assert (attribute(timing, "related_pin"), attribute(timing, "timing_sense")) == ("EN", "positive_unate")
    for table in TABLES:
        values = timing_table(libraries[corner], HEADER, "ENO", "EN", table)
        assert (len(values.index_1), len(values.index_2)) == (7, 7)
        assert all(value > 0 for row in values.values for value in row), table
    power = group(output, "internal_power")
    assert attribute(power, "related_pin") == "EN"
    assert {table.group_name for table in power.groups} == {"rise_power", "fall_power"}


def test_header_max_capacitance_is_the_ss_figure_everywhere(libraries):
    values = {corner: attribute(pin_of(libraries[corner], HEADER, "ENO"), "max_capacitance") for corner in CORNERS}
    assert len(set(values.values())) == 1, values
    assert 0.001 < values["ss"] <= 0.3


def test_header_max_capacitance_keeps_the_slower_ss_slew_in_the_grid(libraries):
    limit = attribute(pin_of(libraries["ss"], HEADER, "ENO"), "max_capacitance")
    tables = [timing_table(libraries["ss"], HEADER, "ENO", "EN", f"{edge}_transition") for edge in ("rise", "fall")]
    loads = tables[0].index_2
    row = [max(values) for values in zip(*(table.values[-1] for table in tables))]
    if limit == loads[-1]:
        assert row[-1] <= ch.MAX_SLEW_NS
        return
    below = max(j for j, load in enumerate(loads) if load <= limit)
    assert row[below] <= ch.MAX_SLEW_NS < row[below + 1]
    share = (limit - loads[below]) / (loads[below + 1] - loads[below])
    assert row[below] + share * (row[below + 1] - row[below]) == pytest.approx(ch.MAX_SLEW_NS, rel=0.05)


def test_header_area_from_the_lef(libraries):
    area = lef_area(ROOT / "lef" / f"{HEADER}.lef", HEADER)
    for corner in CORNERS:
        assert attribute(group(libraries[corner], "cell", HEADER), "area") == pytest.approx(area)
