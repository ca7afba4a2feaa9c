# ============================================================================
# test_characterise.py   characteriser deck, parser, pickers and limits
# ============================================================================

import os
import re
import stat
from pathlib import Path

import pytest

from char import characterise as ch
from char import logic as logic_module
from char import spice
from char.cells import CELLS as LOGIC_CELLS
from char.liberty import library_of
from char.logic import LogicError, cell_logic, check_netlist, parse_function
from char.netlist import parse_netlist, read_netlist

ROOT  = Path(__file__).resolve().parents[1]
CELLS = [cell.name for cell in LOGIC_CELLS]
TT    = ch.Corner("tt", "tt", 1.2, 25.0)


@pytest.fixture(scope="module")
def cells():
    # The schematic stands in for the extracted netlist: only its ports are read here.
    return [ch.load_cell(name, ROOT / "cells", ROOT / "cells") for name in CELLS]


def small_plan(cells, search=False):
    fixtures, leakage = ch.fixtures_of(cells)
    return ch.Plan(TT, (0.0186,), (0.001,), tuple(fixtures), tuple(leakage), search, (0, 0),
                   tuple(ch.output_fixtures(cells)))


def complete_values(plan):
    return {name: 1e-12 for name in plan.expected()}


# ---------------------------------------------------------------- measurement lines
def test_parser_reads_lines():
    text = "s0:l0:f0:delay1 = 3.29962E-11\nleak:k1:vin_A = -6.29863E-12\n"
    assert ch.parse_measurements(text) == {"s0:l0:f0:delay1": pytest.approx(3.29962e-11),
                                           "leak:k1:vin_A": pytest.approx(-6.29863e-12)}


@pytest.mark.parametrize("line, words", [
    ("s0:l0:f0:delay1 = 1.2.3",             "garbled value '1.2.3'"),
    ("s0:l0:f0:delay1 = nan",               "garbled value 'nan'"),
    ("s0:l0:f0:delay1 = 1e-9 targ=2e-9",    "cannot parse"),
    ("Error: measure f0_delay1 failed",     "cannot parse"),
    ("s0:l0:f0:delay1 1e-9",                "cannot parse"),
])
def test_parser_rejects_garbled_lines(line, words):
    with pytest.raises(ch.CharacterisationError, match=re.escape(words)):
        ch.parse_measurements("s0:l0:t2 = 1e-9\n" + line + "\n", "run/measurements.txt")


def test_parser_rejects_a_repeated_name():
    with pytest.raises(ch.CharacterisationError, match="printed twice"):
        ch.parse_measurements("s0:l0:t2 = 1e-9\ns0:l0:t2 = 2e-9\n")


@pytest.mark.parametrize("text, words", [
    ("s0:l0:f1:delay1 = 1e-9\ns0:l0:f1:delay2 = 1.2.3\n",
     "run/measurements.txt:2: tiskew_invl_1 A->Y at slew 0.0186 ns, load 0.001 pF: "
     "garbled value '1.2.3' for s0:l0:f1:delay2"),
    ("s0:l0:f1:delay2 = 1e-9\nError: measure f1_slew2 failed\n",
     "cannot parse 'Error: measure f1_slew2 failed' after the measurements of tiskew_invl_1 A->Y at slew 0.0186 ns"),
])
def test_unreadable_line_names_its_fixture(cells, text, words):
    with pytest.raises(ch.CharacterisationError, match=re.escape(words)):
        ch.parse_measurements(text, "run/measurements.txt", small_plan(cells).expected())


def test_failed_measurement_names_cell_arc_and_corner(cells):
    plan = small_plan(cells)
    values = complete_values(plan)
    values["s0:l0:f1:delay2"] = ch.parse_measurements("s0:l0:f1:delay2 =\n")["s0:l0:f1:delay2"]
    with pytest.raises(ch.CharacterisationError,
                       match=r"^tt: tiskew_invl_1 A->Y at slew 0.0186 ns.*s0:l0:f1:delay2 failed"):
        ch.check_complete(plan, values)


def test_missing_measurement_names_cell_arc_and_corner(cells):
    plan = small_plan(cells)
    values = complete_values(plan)
    del values["s0:l0:f0:slew1"]
    with pytest.raises(ch.CharacterisationError,
                       match=r"^tt: tiskew_invh_1 A->Y at slew 0.0186 ns.*no measurement s0:l0:f0:slew1"):
        ch.check_complete(plan, values)


def test_missing_search_step(cells):
    plan = small_plan(cells, search=True)
    values = complete_values(plan)
    del values[f"search:n{ch.SEARCH_STEPS - 1}:f1:slew2"]
    with pytest.raises(ch.CharacterisationError, match="tiskew_invl_1 A->Y in the max_capacitance search"):
        ch.check_complete(plan, values)


def test_unexpected_measurement(cells):
    plan = small_plan(cells)
    values = dict(complete_values(plan), **{"s0:l0:f999:delay1": 1e-12})
    with pytest.raises(ch.CharacterisationError, match="unexpected measurement s0:l0:f999:delay1"):
        ch.check_complete(plan, values)


# ---------------------------------------------------------------- pickers
@pytest.mark.parametrize("first, second", [(1.0e-10, 2.0e-10), (2.0e-10, 1.0e-10)])
def test_slowest_side_state(first, second):
    delays = {(("B", 0),): first, (("B", 1),): second}
    expected = (("B", 0),) if first > second else (("B", 1),)
    assert ch.slowest(delays) == expected


def test_slowest_of_one_state():
    assert ch.slowest({(): 5e-11}) == ()


def test_slowest_negative_delays():
    assert ch.slowest({(("B", 0),): -3e-11, (("B", 1),): -5e-11}) == (("B", 0),)


@pytest.mark.parametrize("delays, words", [({}, "no side state"),
                                            ({(("B", 0),): None}, "no delay for side state")])
def test_slowest_without_delays(delays, words):
    with pytest.raises(ch.CharacterisationError, match=words):
        ch.slowest(delays)


@pytest.mark.parametrize("first, second", [(0.193, 0.123), (0.123, 0.193)])
def test_least_max_capacitance(first, second):
    assert ch.least({"f0": first, "f1": second}) == ("f0" if first < second else "f1")


def test_least_of_nothing():
    with pytest.raises(ch.CharacterisationError, match="nothing to pick"):
        ch.least({})


# ---------------------------------------------------------------- settling limit
def settle_values(plan, level_fall, level_rise):
    values = complete_values(plan)
    for fixture in plan.fixtures:
        for window in (1, 2):
            if fixture.disables(window):
                values |= released_values(fixture, window)
                continue
            edge = fixture.output_edge(window)
            values[f"s0:l0:{fixture.name}:vend{window}"] = level_rise if edge == "rise" else level_fall
    return values


def released_values(fixture, window, on=20e-6, end=0.0, point="s0:l0"):
    """A driver that pushes on toward its level before the disable and carries end at the end."""
    sign = 1 if fixture.driven_level else -1
    return {f"{point}:{fixture.name}:ion{window}": sign * on, f"{point}:{fixture.name}:iend{window}": end}


@pytest.mark.parametrize("offset, settled", [(0.0099, True), (0.0101, False)])
def test_settled_limit(cells, offset, settled):
    plan = small_plan(cells)
    values = settle_values(plan, offset * TT.vdd, TT.vdd)
    if settled:
        ch.check_settled(plan, values)
    else:
        with pytest.raises(ch.CharacterisationError, match="tiskew_invh_1 A->Y.*not settled"):
            ch.check_settled(plan, values)


def test_settled_limit_on_rising_output(cells):
    plan = small_plan(cells)
    with pytest.raises(ch.CharacterisationError, match="not settled within 1% of 1.2 V"):
        ch.check_settled(plan, settle_values(plan, 0.0, TT.vdd * (1 - 0.0101)))


# ---------------------------------------------------------------- max_capacitance search
def test_search_keeps_the_lower_bound(cells):
    fixture = ch.fixtures_of(cells)[0][0]
    values = {"search:f0:lo": 0.1930e-12, "search:f0:hi": 0.1931e-12}
    assert ch.search_result(values, fixture) == pytest.approx(0.1930)


def test_search_that_never_passes_the_slew(cells):
    fixture = ch.fixtures_of(cells)[0][0]
    values = {"search:f0:lo": 0.29998e-12, "search:f0:hi": 0.3e-12}
    assert ch.search_result(values, fixture) == ch.LOADS_PF[-1]


def fixture_section(deck, name):
    """Control lines of one fixture, from its source line to its remcirc."""
    return deck.split(f"\nsource {name}.cir\n")[1].split("\nremcirc\n")[0]


def search_section(deck, name):
    return fixture_section(deck, name).split("* max_capacitance search")[1]


def test_search_in_the_deck(cells):
    deck = ch.deck_text(cells, TT, (0.0186,), (0.001,), 5, search=True)
    searched = [fixture for fixture in ch.fixtures_of(cells)[0] if fixture.search_windows]
    assert deck.count(f"while n < {ch.SEARCH_STEPS}") == len(searched)
    search = search_section(deck, "f1")
    assert "alterparam slew = 2.5074e-09" in search and "if slew_f1 > 2.5074e-09" in search
    assert "alterparam load = $&mid_f1" in search
    # tiskew_invl_1's slow edge is the rising output, in window 2
    assert "meas tran f1_slew2 trig v(out_f1) val=0.24 rise=1" in search
    assert "f1_slew1" not in search and "alterparam vstart = 0\n" not in search


# ---------------------------------------------------------------- reference point
@pytest.mark.parametrize("slews, loads, expected", [
    (ch.SLEWS_NS, ch.LOADS_PF, (1, 1)),
    (ch.KIT_SLEWS_NS, ch.KIT_LOADS_PF, (2, 3)),
    ((0.0186, 0.0966, 2.5074), (0.001,), (0, 0)),
    ((0.0966,), (0.3,), (0, 0)),
])
def test_reference_point(slews, loads, expected):
    assert ch.reference_of(slews, loads) == expected


@pytest.mark.parametrize("grid", [(ch.SLEWS_NS, ch.LOADS_PF), (ch.KIT_SLEWS_NS, ch.KIT_LOADS_PF)])
def test_capacitance_read_at_0p0966_ns_and_0p0234_pf(cells, grid):
    fixtures, leakage = ch.fixtures_of(cells[:1])
    plan = ch.Plan(TT, *grid, tuple(fixtures), tuple(leakage), False, ch.reference_of(*grid))
    values = {name: -2.4e-15 if name.endswith(":qin1") else 2.4e-15 for name in plan.expected()}
    values["s1:l1:f0:qin1"] = -4.8e-15
    values[f"s{grid[0].index(0.0966)}:l{grid[1].index(0.0234)}:f0:qin1"] = -3.6e-15
    entry = ch.pin_capacitance(plan, values, fixtures, "A")
    assert entry["rise_capacitance"] == pytest.approx(3.0e-3)
    assert entry["fall_capacitance"] == pytest.approx(2.0e-3)


# ---------------------------------------------------------------- internal energy
def energy_values(qvdd, qload):
    return {"s0:l0:f0:tend1": 2e-9, "s0:l0:f0:qvdd1": qvdd, "s0:l0:f0:qload1": qload}


def test_energy_of_a_rising_output_less_the_load():
    values = energy_values(-30e-15, 24e-15)
    energy = ch.internal_energy(values, "s0:l0", "f0", 1, "rise", 1.2, 0.0186, (0.0, 0.0))
    assert energy == pytest.approx(1.2 * 6e-15)


def test_energy_of_a_falling_output_keeps_the_supply_charge():
    values = energy_values(-2e-15, -24e-15)
    energy = ch.internal_energy(values, "s0:l0", "f0", 1, "fall", 1.2, 0.0186, (0.0, 0.0))
    assert energy == pytest.approx(1.2 * 2e-15)


@pytest.mark.parametrize("before, after", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_energy_less_leakage_before_and_after_the_edge(before, after):
    values = energy_values(-30e-15, 24e-15)
    middle = ch.FIRST_EDGE_NS * 1e-9 + 0.0186e-9 / 0.6 / 2
    leakage = before * middle + after * (2e-9 - middle)
    energy = ch.internal_energy(values, "s0:l0", "f0", 1, "rise", 1.2, 0.0186, (before, after))
    assert energy == pytest.approx(1.2 * (6e-15 - leakage))


# ---------------------------------------------------------------- deck
def test_deck_fixtures_and_loop(cells):
    deck = ch.deck_text(cells, TT, ch.SLEWS_NS, ch.LOADS_PF, ch.STEP_PS, search=False)
    fixtures = ch.fixtures_of(cells)[0]
    assert deck.startswith("* Tiskew characterisation, corner tt")
    assert ".lib cornerMOSlv.lib mos_tt" in deck and ".temp 25" in deck
    assert "set num_threads=1" in deck and f"set rndseed={ch.SEED}" in deck
    assert "let ramp = $slew / 0.6" in deck and "let tmax = ramp / 20" in deck and "let tmax = 5e-12" in deck
    assert "tran 1e-12 $&tstop 0 $&tmax" in deck
    assert deck.count("foreach slew 1.86e-11 9.66e-11 1.74e-10 3.294e-10 6.408e-10 1.263e-09 2.5074e-09") \
        == len(fixtures)
    assert "foreach load 1e-15 2.34e-14 3.9e-14 6.48e-14 1.08e-13 1.8e-13 3e-13" in deck
    # each fixture's circuit is sourced, run in both windows and dropped, the driver-off outputs first
    outputs = ch.output_fixtures(cells)
    assert [line.split()[1] for line in deck.splitlines() if line.startswith("source ")] == \
        [fixture.circuit for fixture in outputs + fixtures]
    assert deck.count("\nremcirc\n") == len(outputs) + len(fixtures)
    for fixture in fixtures:
        section = fixture_section(deck, fixture.name)
        assert section.count("alterparam load = $load") == 2 and section.count("\n    reset\n") == 2
        assert section.count("tran 1e-12 $&tstop 0 $&tmax") == 2
    assert "max_capacitance" not in deck


def test_fixture_circuit(cells):
    fixture = ch.fixtures_of(cells)[0][2]
    text = ch.circuit_text(fixture, TT, (0.0186,), (0.001,))
    assert text.startswith("* f2   tiskew_nand2h_1 A->Y with B=1, corner tt\n")
    assert ".lib cornerMOSlv.lib mos_tt" in text and ".param vdd = 1.2" in text
    assert "vdd_f2 vdd_f2 0 {vdd}" in text and "vside_f2_B side_f2_B 0 {vdd}" in text
    assert "cld_f2 ld_f2 0 {load}" in text
    assert text.count(".include ") == 1 and "tiskew_nand2h_1.spice" in text


def test_ramp_spans_the_slew_over_sixty_percent(cells):
    text = ch.circuit_text(ch.fixtures_of(cells)[0][0], TT, (0.0186,), (0.001,))
    assert ".param ramp = {slew / 0.6}" in text
    assert "pwl(0 {vstart} {t1} {vstart} {t1+ramp} {vfinal})" in text
    deck = ch.deck_text(cells, TT, (0.0186,), (0.001,), 5, search=False)
    section = fixture_section(deck, "f0")
    first, second = section.split("alterparam vstart = ")[1:]
    assert first.startswith("0\n    alterparam vfinal = 1.2\n")
    assert second.startswith("1.2\n    alterparam vfinal = 0\n")


@pytest.mark.parametrize("name, window, words", [
    ("f0", 1, "stop when time > $&edge_end when v(out_f0) < 0.0012"),
    ("f0", 2, "stop when time > $&edge_end when v(out_f0) > 1.1988"),
    ("f1", 1, "stop when time > $&edge_end when v(out_f1) < 0.0012"),
])
def test_window_stops_when_settled(cells, name, window, words):
    deck = ch.deck_text(cells, TT, (0.0186,), (0.001,), 5, search=False)
    stops = [line.strip() for line in fixture_section(deck, name).splitlines() if "stop when" in line]
    assert len(stops) == 2 and stops[window - 1] == words
    assert "let tstop = edge_end + 1.5e-09 + $load * 130000" in deck


def test_measurement_thresholds(cells):
    deck = ch.deck_text(cells, TT, (0.0186,), (0.001,), 5, search=False)
    # tiskew_invh_1: the output falls in window 1 and rises in window 2
    assert "meas tran f0_delay1 trig v(in_f0) val=0.6 rise=1 targ v(out_f0) val=0.6 fall=1\n" in deck
    assert "meas tran f0_slew1 trig v(out_f0) val=0.96 fall=1 targ v(out_f0) val=0.24 fall=1\n" in deck
    assert "meas tran f0_slew2 trig v(out_f0) val=0.24 rise=1 targ v(out_f0) val=0.96 rise=1\n" in deck
    assert "meas tran f0_delay2 trig v(in_f0) val=0.6 fall=1 targ v(out_f0) val=0.6 rise=1\n" in deck
    assert "meas tran f0_qvdd2 integ i(vdd_f0)\n" in deck
    assert "let f0_vend2 = v(out_f0)[length(time) - 1]\n" in deck
    assert "let f0_tend2 = time[length(time) - 1]\n" in deck


def test_leakage_deck_holds_every_state(cells):
    text = ch.deck_text(cells, TT, (0.0186,), (0.001,), 5, search=False)
    assert text.count("tiskew_invh_1 leakage at A=") == 2
    assert "vin_A_k1 in_A_k1 0 {vdd}" in text and "vin_A_k0 in_A_k0 0 0" in text
    # the operating point runs before the first fixture's circuit is sourced
    assert text.index("\nop\n") < text.index("\nsource f0.cir\n")


# ---------------------------------------------------------------- corners and tools
def test_corners_from_the_limits():
    corners = ch.read_corners(ROOT / "signoff" / "tiskew.limits.toml")
    assert corners["tt"] == ch.Corner("tt", "tt", 1.2, 25.0)
    assert corners["ss"] == ch.Corner("ss", "ss", 1.08, 125.0)
    assert corners["ff"] == ch.Corner("ff", "ff", 1.32, -40.0)
    assert corners["ss"].models == "mos_ss"


def test_garbled_corner(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(ch.CharacterisationError, match="incomplete"):
        ch.read_corners(path)


def test_missing_config(tmp_path):
    with pytest.raises(ch.CharacterisationError, match="cannot read"):
        ch.read_corners(tmp_path / "none.toml")


def test_missing_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ch.CharacterisationError, match="missing .*nokit"):
        ch.spice_environment()


def test_missing_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ch.CharacterisationError, match="ngspice is not on PATH"):
        ch.spice_environment()


@pytest.mark.parametrize("printed, words", [
    (0, "tiskew_invh_1 leakage at A=0"),
    ("leak", "tiskew_a21oilc_1 Y with the driver off at A1=1 A2=0 B1=0"),
    ("cap", "tiskew_invh_1 A->Y at slew 0.0186 ns, load 0.001 pF"),
    ("f0", "tiskew_invl_1 A->Y at slew 0.0186 ns, load 0.001 pF"),
])
def test_failed_run_names_cell_arc_and_corner(cells, monkeypatch, tmp_path, printed, words):
    # a stand-in for ngspice that prints the run's first lines and stops
    plan = small_plan(cells)
    names = list(plan.expected())
    if printed == "leak":
        names = [name for name in names if name.startswith("leak:")]
    elif printed == "cap":
        names = [name for name in names if name.startswith(("leak:", "cap:"))]
    elif printed == "f0":
        names = [name for name in names if name.startswith(("leak:", "cap:")) or ":f0:" in name]
    else:
        names = names[:printed]
    lines = "".join(f"{name} = 1e-12\\n" for name in names)
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\nprintf '{lines}' > measurements.txt\nexit 1\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ch.CharacterisationError,
                       match=rf"^tt: ngspice exited with 1 while measuring {re.escape(words)}; see "):
        ch.run_session(plan, cells, tmp_path / "run")


def test_extracted_ports_must_match(tmp_path):
    text = (ROOT / "cells" / "tiskew_invh_1.spice").read_text()
    (tmp_path / "tiskew_invh_1.spice").write_text(text.replace("tiskew_invh_1 Y A VDD VSS",
                                                               "tiskew_invh_1 A Y VDD VSS"))
    with pytest.raises(ch.CharacterisationError, match="differ from the schematic's"):
        ch.load_cell("tiskew_invh_1", ROOT / "cells", tmp_path)


@pytest.mark.parametrize("declared, edge", [("0.99", "rise"), ("1.01", "fall")])
def test_declared_skew_sets_the_fast_edge(tmp_path, declared, edge):
    text = (ROOT / "cells" / "tiskew_invh_1.spice").read_text()
    (tmp_path / "tiskew_invh_1.spice").write_text(text.replace("* skew 0.25", f"* skew {declared}"))
    cell = ch.load_cell("tiskew_invh_1", tmp_path, ROOT / "cells")
    assert (cell.fast_edge, cell.slow_edge) == (edge, {"rise": "fall", "fall": "rise"}[edge])


def test_unskewed_cell_is_refused(tmp_path):
    text = (ROOT / "cells" / "tiskew_invh_1.spice").read_text()
    (tmp_path / "tiskew_invh_1.spice").write_text(text.replace("* skew 0.25", "* skew 1"))
    with pytest.raises(ch.CharacterisationError, match="favours neither edge"):
        ch.load_cell("tiskew_invh_1", tmp_path, ROOT / "cells")


# ---------------------------------------------------------------- functions and arcs
def test_inverter_arc():
    logic = cell_logic("tiskew_invh_1", ("Y", "A", "VDD", "VSS"))
    (arc,) = logic.arcs()
    assert (arc.pin, arc.output, arc.sense, arc.states) == ("A", "Y", "negative_unate", ((),))
    assert [logic.when(levels) for levels in logic.vectors()] == ["!A&Y", "A&!Y"]


def test_side_states_of_a_nand():
    logic = cell_logic("case_nand2", ("Y", "A", "B", "VDD", "VSS"), {"case_nand2": {"Y": "!(A&B)"}})
    arcs = {arc.pin: arc for arc in logic.arcs()}
    assert arcs["A"].states == ((("B", 1),),) and arcs["A"].sense == "negative_unate"
    assert arcs["B"].states == ((("A", 1),),)


def test_side_states_of_an_and_or():
    logic = cell_logic("case_a21o", ("X", "A1", "A2", "B1", "VDD", "VSS"),
                       {"case_a21o": {"X": "((A1*A2)+B1)"}})
    arcs = {arc.pin: arc for arc in logic.arcs()}
    assert arcs["B1"].states == ((("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0)))
    assert arcs["B1"].sense == "positive_unate"


def test_non_unate_arc_is_refused():
    logic = cell_logic("case_xor", ("Y", "A", "B", "VDD", "VSS"), {"case_xor": {"Y": "A^B"}})
    with pytest.raises(LogicError, match="not unate"):
        logic.arcs()


@pytest.mark.parametrize("text, words", [("!(A", "unbalanced"), ("A &", "unexpected end"),
                                         ("A $ B", "garbled function"), ("", "empty function"),
                                         ("A B", "unexpected 'B'")])
def test_garbled_functions(text, words):
    with pytest.raises(LogicError, match=re.escape(words)):
        parse_function(text)


@pytest.mark.parametrize("name", CELLS)
def test_netlists_switch_as_their_function(name):
    netlist = read_netlist(ROOT / "cells" / f"{name}.spice")
    check_netlist(cell_logic(name, netlist.ports), netlist)


def test_switch_level_check_catches_a_wrong_function():
    netlist = read_netlist(ROOT / "cells" / "tiskew_invl_1.spice")
    logic = cell_logic("tiskew_invl_1", netlist.ports, {"tiskew_invl_1": {"Y": "A"}})
    with pytest.raises(LogicError, match="Y is 1 at A=0, the function A gives 0"):
        check_netlist(logic, netlist)


def test_switch_level_check_sees_an_undriven_output():
    text = (ROOT / "cells" / "tiskew_invl_1.spice").read_text()
    netlist = parse_netlist(text.replace("XP0 Y A VDD VDD", "XP0 Y VDD VDD VDD"))
    logic = cell_logic("tiskew_invl_1", netlist.ports)
    with pytest.raises(LogicError, match="Y is undriven at A=0"):
        check_netlist(logic, netlist)


def test_garbled_function_names_cell_and_pin():
    with pytest.raises(LogicError, match=re.escape("case_inv: pin Y: garbled function 'A $'")):
        cell_logic("case_inv", ("Y", "A", "VDD", "VSS"), {"case_inv": {"Y": "A $"}})


def test_unlisted_cell():
    with pytest.raises(LogicError, match="no function is listed"):
        cell_logic("tiskew_none_1", ("Y", "A", "VDD", "VSS"))


def test_port_without_a_role():
    with pytest.raises(LogicError, match="port B is neither"):
        cell_logic("tiskew_invh_1", ("Y", "A", "B", "VDD", "VSS"))


# ============================================================================
# Header
# ============================================================================

HEADER = "tiskew_hdr_1"


@pytest.fixture(scope="module")
def header():
    return ch.load_cell(HEADER, ROOT / "cells", ROOT / "cells")


def header_plan(cells, header, search=False):
    """The logic cells and the header together, as the Makefile runs them."""
    return small_plan(cells + [header], search)


def header_fixture(plan):
    (fixture,) = [fixture for fixture in plan.fixtures if fixture.cell.name == HEADER]
    return fixture


# ---------------------------------------------------------------- cell and arc
def test_header_loads_without_a_skew(header):
    assert (header.skew, header.fast_edge, header.slow_edge) == (None, None, None)
    assert header.supplies == ("VDD", "TVDD")
    (arc,) = header.logic.arcs()
    assert (arc.pin, arc.output, arc.sense, arc.states) == ("EN", "ENO", "positive_unate", ((),))
    assert [header.logic.when(levels) for levels in header.logic.vectors()] == ["!EN&!ENO", "EN&ENO"]


def test_header_netlist_switches_as_a_buffer():
    netlist = read_netlist(ROOT / "cells" / f"{HEADER}.spice", require_skew=False)
    check_netlist(cell_logic(HEADER, netlist.ports), netlist)


def test_header_with_an_inverting_function_is_refused():
    netlist = read_netlist(ROOT / "cells" / f"{HEADER}.spice", require_skew=False)
    logic = cell_logic(HEADER, netlist.ports, {HEADER: {"ENO": "!EN"}})
    with pytest.raises(LogicError, match="ENO is 0 at EN=0, the function !EN gives 1"):
        check_netlist(logic, netlist)


def test_header_gate_on_an_undriven_net():
    text = (ROOT / "cells" / f"{HEADER}.spice").read_text()
    netlist = parse_netlist(text.replace("XN_ENO ENO G ", "XN_ENO ENO G2 "), require_skew=False)
    with pytest.raises(LogicError, match="gate of XN_ENO is on inner net G2, which no rail drives at EN=0"):
        check_netlist(cell_logic(HEADER, netlist.ports), netlist)


def test_header_short_between_supply_and_ground():
    text = (ROOT / "cells" / f"{HEADER}.spice").read_text()
    netlist = parse_netlist(text.replace("XN_DRV G   EN VSS", "XN_DRV G   VSS VSS").replace(
        "XP_DRV G   EN TVDD", "XP_DRV VSS EN TVDD"), require_skew=False)
    with pytest.raises(LogicError, match="a supply and VSS are shorted at EN=0"):
        check_netlist(cell_logic(HEADER, netlist.ports), netlist)


def test_true_supply_is_a_port_of_headers_only():
    with pytest.raises(LogicError, match="port TVDD is neither"):
        cell_logic("tiskew_invh_1", ("Y", "A", "VDD", "TVDD", "VSS"))
    with pytest.raises(LogicError, match="pin TVDD is not a port"):
        cell_logic(HEADER, ("VSS", "VDD", "EN", "ENO"))


# ---------------------------------------------------------------- deck
def test_header_fixture_feeds_both_supplies(cells, header):
    deck = ch.deck_text(cells + [header], TT, (0.0186,), (0.001,), 5, search=False)
    fixture = header_fixture(header_plan(cells, header))
    name = fixture.name
    text = ch.circuit_text(fixture, TT, (0.0186,), (0.001,))
    assert text.startswith(f"* {name}   {HEADER} EN->ENO, corner tt\n")
    assert f"\nvdd_{name} vdd_{name} 0 {{vdd}}\nvtvdd_{name} vtvdd_{name} 0 {{vdd}}\n" in text
    assert f"\nx_{name} 0 vdd_{name} vtvdd_{name} in_{name} out_{name} {HEADER}\n" in text
    for window in (1, 2):
        assert f"meas tran {name}_qvdd{window} integ i(vdd_{name})\n" in deck
        assert f"meas tran {name}_qtvdd{window} integ i(vtvdd_{name})\n" in deck
    assert f"meas tran {name}_delay1 trig v(in_{name}) val=0.6 rise=1 targ v(out_{name}) val=0.6 rise=1\n" in deck
    # ENO follows EN, so window 1 stops on a high output
    assert f"when v(out_{name}) > 1.1988" in fixture_section(deck, name).split("\n    destroy all\n")[0]
    # the logic cells keep a single supply
    assert "qtvdd" not in deck.split(f"* {name}   ")[0]
    for other in ch.fixtures_of(cells)[0]:
        assert "vtvdd" not in ch.circuit_text(other, TT, (0.0186,), (0.001,))


def test_header_leakage_prints_both_supplies(cells, header):
    text = ch.deck_text([header], TT, (0.0186,), (0.001,), 5, search=False)
    assert "x_k0 0 vdd_k0 vtvdd_k0 in_EN_k0 open_k0_ENO tiskew_hdr_1" in text
    assert "vin_EN_k1 in_EN_k1 0 {vdd}" in text
    fixtures = ch.fixtures_of([header])[1]
    assert [fixture.sources() for fixture in fixtures] == [["vdd", "vtvdd"], ["vdd", "vtvdd", "vin_EN"]]


def test_header_search_follows_both_edges(cells, header):
    deck = ch.deck_text(cells + [header], TT, (0.0186,), (0.001,), 5, search=True)
    name = header_fixture(header_plan(cells, header)).name
    search = search_section(deck, name)
    assert f"meas tran {name}_slew1 trig v(out_{name}) val=0.24 rise=1" in search
    assert f"meas tran {name}_slew2 trig v(out_{name}) val=0.96 fall=1" in search
    assert "\n".join(f"  {line}" for line in ch.greatest_lines(name, (1, 2))) in search
    assert f"  let slew_f1 = $slew_f1_2\n  if slew_f1 > 2.5074e-09" in search_section(deck, "f1")


@pytest.mark.parametrize("first, second", [(2.6e-9, 2.4e-9), (2.4e-9, 2.6e-9)])
def test_greatest_slew_in_ngspice(tmp_path, first, second):
    # Batch mode needs a circuit and an analysis, so a resistor and an operating point stand by.
    lines = ["* greatest slew", "r1 1 0 1", ".control", "set num_threads=1",
             f'set slew_f4_1 = "{first:g}"', f'set slew_f4_2 = "{second:g}"',
             *ch.greatest_lines("f4", (1, 2)),
             "op",
             'echo "greatest = $&slew_f4" > greatest.txt',
             ".endc", ".end", ""]
    spice.run("\n".join(lines), tmp_path, "greatest")
    values = ch.parse_measurements((tmp_path / "greatest.txt").read_text())
    assert values["greatest"] == pytest.approx(max(first, second))


# ---------------------------------------------------------------- measurements
@pytest.mark.parametrize("quantity", ["qtvdd1", "qvdd2", "delay2"])
def test_missing_header_measurement(cells, header, quantity):
    plan = header_plan(cells, header)
    values = complete_values(plan)
    del values[f"s0:l0:{header_fixture(plan).name}:{quantity}"]
    with pytest.raises(ch.CharacterisationError,
                       match=rf"^tt: tiskew_hdr_1 EN->ENO at slew 0.0186 ns.*no measurement s0:l0:f\d+:{quantity}"):
        ch.check_complete(plan, values)


def test_failed_header_measurement(cells, header):
    plan = header_plan(cells, header)
    values = complete_values(plan)
    name = f"s0:l0:{header_fixture(plan).name}:qtvdd2"
    values[name] = ch.parse_measurements(f"{name} =\n")[name]
    with pytest.raises(ch.CharacterisationError, match=rf"tiskew_hdr_1 EN->ENO.*{name} failed"):
        ch.check_complete(plan, values)


def test_garbled_header_measurement():
    with pytest.raises(ch.CharacterisationError, match="garbled value '0.2.1' for s0:l0:f6:qtvdd1"):
        ch.parse_measurements("s0:l0:f6:qtvdd1 = 0.2.1\n")


def test_missing_header_leakage(cells, header):
    plan = header_plan(cells, header)
    values = complete_values(plan)
    (fixture,) = [fixture for fixture in plan.leakage if fixture.cell.name == HEADER and fixture.state == "EN=1"]
    del values[f"leak:{fixture.name}:vtvdd"]
    with pytest.raises(ch.CharacterisationError, match="tiskew_hdr_1 leakage at EN=1: no measurement"):
        ch.check_complete(plan, values)


@pytest.mark.parametrize("window", [1, 2])
def test_missing_header_search_slew(cells, header, window):
    plan = header_plan(cells, header, search=True)
    values = complete_values(plan)
    del values[f"search:n0:{header_fixture(plan).name}:slew{window}"]
    with pytest.raises(ch.CharacterisationError, match="tiskew_hdr_1 EN->ENO in the max_capacitance search"):
        ch.check_complete(plan, values)


# ---------------------------------------------------------------- energy and leakage of both supplies
def test_energy_sums_both_supplies():
    values = {"s0:l0:f0:tend1": 2e-9,
              "s0:l0:f0:qvdd1": -3e-15, "s0:l0:f0:qtvdd1": -27e-15, "s0:l0:f0:qload1": 24e-15}
    energy = ch.internal_energy(values, "s0:l0", "f0", 1, "rise", 1.2, 0.0186, (0.0, 0.0), ("VDD", "TVDD"))
    assert energy == pytest.approx(1.2 * 6e-15)
    del values["s0:l0:f0:qtvdd1"]
    with pytest.raises(KeyError, match="qtvdd1"):
        ch.internal_energy(values, "s0:l0", "f0", 1, "rise", 1.2, 0.0186, (0.0, 0.0), ("VDD", "TVDD"))


def header_values(plan, vdd):
    """Settled outputs and a leakage current from every source, 1 pA from VDD and 10 pA from TVDD."""
    values = settle_values(plan, 0.0, vdd)
    for fixture in plan.leakage:
        for source in fixture.sources():
            values[f"leak:{fixture.name}:{source}"] = {"vdd": -1e-12, "vtvdd": -10e-12}.get(source, -100e-12)
    return values


def test_header_reduces_to_a_buffer_arc(cells, header):
    plan = header_plan(cells, header)
    entry = ch.reduce(plan, header_values(plan, TT.vdd))[HEADER]
    assert (entry["skew"], entry["fast_edge"], entry["slow_edge"]) == (None, None, None)
    assert entry["functions"] == {"ENO": "EN"}
    (arc,) = entry["arcs"]
    assert (arc["pin"], arc["output"], arc["sense"]) == ("EN", "ENO", "positive_unate")
    assert set(entry["pins"]) == {"EN"}
    # every supply at vdd, and the input held high where it is high
    leakage = {item["when"]: item["value"] for item in entry["leakage"]}
    assert leakage == pytest.approx({"!EN&!ENO": 11 * 1.2, "EN&ENO": 111 * 1.2})
    assert ch.supply_currents(plan, header_values(plan, TT.vdd))[(HEADER, frozenset({("EN", 1)}))] == \
        pytest.approx(11e-12)


# ============================================================================
# Session
# ============================================================================
# tiskew_invh_1 falls through its stacked NMOS and tiskew_invl_1 through its
# wide NMOS, so at a large load their first windows end far apart.

SESSION_POINT = ((0.0966,), (0.3,))


def session_run(folder):
    extracted = ROOT / "build" / "extracted"
    missing = [name for name in CELLS[:2] if not (extracted / f"{name}.spice").is_file()]
    assert not missing, f"no extracted netlist for {', '.join(missing)}: run make extract"
    session_cells = [ch.load_cell(name, ROOT / "cells", extracted) for name in CELLS[:2]]
    fixtures, leakage = ch.fixtures_of(session_cells)
    plan = ch.Plan(TT, *SESSION_POINT, tuple(fixtures), tuple(leakage), False, (0, 0))
    return plan, ch.run_session(plan, session_cells, folder)


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    return session_run(tmp_path_factory.mktemp("session"))


def test_each_fixture_ends_at_its_own_time(session):
    plan, values = session
    assert [fixture.cell.name for fixture in plan.fixtures] == ["tiskew_invh_1", "tiskew_invl_1"]
    slow, fast = values["s0:l0:f0:tend1"], values["s0:l0:f1:tend1"]
    assert slow > 2 * fast, f"invh_1 ends at {slow * 1e9:.3f} ns, invl_1 at {fast * 1e9:.3f} ns"
    ch.check_settled(plan, values)
    for fixture in plan.fixtures:
        for window in (1, 2):
            level = values[f"s0:l0:{fixture.name}:vend{window}"]
            target = TT.vdd if fixture.output_edge(window) == "rise" else 0.0
            assert abs(level - target) <= 1.01 * ch.STOP_SHARE * TT.vdd


def test_end_time_of_the_faster_fixture_cuts_the_slower(session, monkeypatch, tmp_path):
    _, values = session
    edge_end = ch.FIRST_EDGE_NS * 1e-9 + SESSION_POINT[0][0] * 1e-9 / 0.6
    monkeypatch.setattr(ch, "SETTLE_NS", (values["s0:l0:f1:tend1"] - edge_end) * 1e9)
    monkeypatch.setattr(ch, "SETTLE_NS_PER_PF", 0.0)
    with pytest.raises(ch.CharacterisationError, match="tiskew_invh_1 A->Y"):
        plan, cut = session_run(tmp_path)
        ch.reduce(plan, cut)


# ============================================================================
# Three-state output
# ============================================================================
# tiskew_a21oilc_1 leaves Y undriven at A1=1 A2=0 B1=0. Its fixtures, in
# order: f0 A1 driven, f1 A1 three-state, f2 A2 three-state, f3 and f4 B1
# driven, f5 B1 three-state.

COLLAPSED = "tiskew_a21oilc_1"


@pytest.fixture(scope="module")
def collapsed():
    return ch.load_cell(COLLAPSED, ROOT / "cells", ROOT / "cells")


def collapsed_plan(collapsed, search=False, slews=(0.0186,), loads=(0.001,)):
    fixtures, leakage = ch.fixtures_of([collapsed])
    return ch.Plan(TT, slews, loads, tuple(fixtures), tuple(leakage), search, (0, 0),
                   tuple(ch.output_fixtures([collapsed])))


def named(plan, name):
    (fixture,) = [fixture for fixture in plan.fixtures if fixture.name == name]
    return fixture


def window_section(deck, name, window):
    """Control lines of one window of a fixture's first grid point."""
    return fixture_section(deck, name).split("\n    destroy all\n")[window - 1]


# ---------------------------------------------------------------- arcs and windows
def test_collapsed_cell_arcs(collapsed):
    arcs = {(arc.pin, arc.kind): arc for arc in collapsed.logic.arcs()}
    assert sorted(arcs) == [("A1", "combinational"), ("A1", "three_state"), ("A2", "three_state"),
                            ("B1", "combinational"), ("B1", "three_state")]
    assert arcs["A1", "three_state"].states == ((("A2", 0), ("B1", 0)),)
    assert arcs["A1", "three_state"].sense == "negative_unate"
    assert arcs["A2", "three_state"].sense == arcs["B1", "three_state"].sense == "positive_unate"
    assert arcs["B1", "combinational"].states == ((("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)))
    assert [collapsed.logic.when(levels) for levels in collapsed.logic.vectors()][4] == "A1&!A2&!B1"


@pytest.mark.parametrize("name, enable, level, searched", [
    ("f1", 2, 1, (2,)),
    ("f2", 1, 0, ()),
    ("f5", 1, 0, ()),
])
def test_three_state_windows(collapsed, name, enable, level, searched):
    fixture = named(collapsed_plan(collapsed), name)
    assert (fixture.enable_window, fixture.driven_level, fixture.search_windows) == (enable, level, searched)
    # Z to 1 and 1 to Z, or Z to 0 and 0 to Z, the disable named by the level that it leaves
    edges = {enable: "rise" if level else "fall", 3 - enable: "fall" if level else "rise"}
    assert {window: fixture.output_edge(window) for window in (1, 2)} == edges
    assert "ion" in fixture.quantities(3 - enable) and "vend" not in fixture.quantities(3 - enable)
    assert "vend" in fixture.quantities(enable) and "ion" not in fixture.quantities(enable)


def test_driven_fixtures_keep_their_windows(collapsed):
    fixture = named(collapsed_plan(collapsed), "f0")
    assert not fixture.three_state and fixture.enable_window is None
    assert [fixture.output_edge(window) for window in (1, 2)] == ["fall", "rise"]
    assert fixture.search_windows == (2,) and not fixture.disables(1) and not fixture.disables(2)


# ---------------------------------------------------------------- enable and disable decks
@pytest.mark.parametrize("name, window, opposite", [("f2", 1, "1.2"), ("f5", 1, "1.2"), ("f1", 2, "0")])
def test_enable_starts_at_the_opposite_rail_and_lets_go_as_the_input_moves(collapsed, name, window, opposite):
    plan = collapsed_plan(collapsed)
    text = ch.circuit_text(named(plan, name), TT, (0.0186,), (0.001,))
    assert f"vhold_{name} hold_{name} 0 pwl(0 {{ghold}} {{release - 1e-12}} {{ghold}} {{release}} 0)\n" in text
    assert f"vheld_{name} held_{name} 0 {{vheld}}\n" in text
    assert f"bhold_{name} out_{name} held_{name} i=v(hold_{name})*v(out_{name},held_{name})\n" in text
    assert ".param ghold = 0\n.param vheld = 0\n.param release = 1\n" in text
    deck = ch.deck_text([collapsed], TT, (0.0186,), (0.001,), 5, search=False)
    section = window_section(deck, name, window)
    assert ("    let release = t1 + ramp * 0\n    alterparam ghold = 0.01\n"
            f"    alterparam vheld = {opposite}\n    alterparam release = $&release\n    reset\n") in section
    final = "fall" if opposite == "1.2" else "rise"
    edge = "rise" if window == 1 else "fall"
    assert f"meas tran {name}_delay{window} trig v(in_{name}) val=0.6 {edge}=1 targ v(out_{name}) val=0.6 {final}=1\n" \
        in section
    assert f"stop when time > $&edge_end when v(out_{name})" in section


@pytest.mark.parametrize("name, window, held, toward", [("f2", 2, "0.12", "rise"), ("f1", 1, "1.08", "fall")])
def test_disable_holds_the_output_off_its_rail_and_times_the_driver(collapsed, name, window, held, toward):
    deck = ch.deck_text([collapsed], TT, (0.0186,), (0.001,), 5, search=False)
    section = window_section(deck, name, window)
    assert f"    alterparam ghold = 0.01\n    alterparam vheld = {held}\n    alterparam release = 1\n" in section
    assert "let tstop = edge_end + 2e-10\n" in section and "stop when" not in section
    current = f"{name}_idrive{window}"
    edge = "rise" if window == 1 else "fall"
    assert f"let {current} = i(vheld_{name}) + i(vld_{name})\n" in section
    assert f"meas tran {name}_ion{window} find {current} at=1e-10\n" in section
    assert f"let {name}_ioff{window} = 0.1 * {name}_ion{window}\n" in section
    assert (f"meas tran {name}_delay{window} trig v(in_{name}) val=0.6 {edge}=1 "
            f"targ {current} val=$&{name}_ioff{window} {toward}=1\n") in section
    assert (f"meas tran {name}_slew{window} trig {current} val=$&{name}_ihigh{window} {toward}=1 "
            f"targ {current} val=$&{name}_ilow{window} {toward}=1\n") in section
    assert f"let {name}_iend{window} = {current}[length(time) - 1]\n" in section
    assert f'echo "s$&i:l$&j:{name}:ion{window} = $&{name}_ion{window}" >> measurements.txt' in section


def test_driven_fixtures_have_no_hold(collapsed):
    plan = collapsed_plan(collapsed)
    for name in ("f0", "f3", "f4"):
        text = ch.circuit_text(named(plan, name), TT, (0.0186,), (0.001,))
        assert "hold" not in text and "release" not in text
    assert "vheld" not in fixture_section(ch.deck_text([collapsed], TT, (0.0186,), (0.001,), 5, False), "f0")


def test_output_capacitance_fixture(collapsed):
    (fixture,) = ch.output_fixtures([collapsed])
    text = ch.output_circuit_text(fixture, TT, 0.0966)
    assert text.startswith("* z0   tiskew_a21oilc_1 Y with the driver off at A1=1 A2=0 B1=0, corner tt\n")
    assert "vout_z0 out_z0 0 pwl(0 {vstart} {t1} {vstart} {t1+ramp} {vfinal})\n" in text
    assert "vin_A1_z0 in_A1_z0 0 {vdd}\nvin_A2_z0 in_A2_z0 0 0\nvin_B1_z0 in_B1_z0 0 0\n" in text
    assert ".param slew = 9.66e-11\n" in text
    deck = ch.deck_text([collapsed], TT, ch.SLEWS_NS, ch.LOADS_PF, 5, search=False)
    section = deck.split("\nsource z0.cir\n")[1].split("\nremcirc\n")[0]
    assert section.count("meas tran z0_q") == 2 and "alterparam vstart = 1.2\n" in section
    assert 'echo "cap:z0:q2 = $&z0_q2" >> measurements.txt' in section
    assert deck.index("\nop\n") < deck.index("\nsource z0.cir\n") < deck.index("\nsource f0.cir\n")


def test_plan_counts_the_driver_off_windows(collapsed):
    plan = collapsed_plan(collapsed, search=True)
    # f0, f3 and f4 rise slowly when their input falls, and f1 is the slow enable
    assert plan.transients == 2 * 6 + 4 * ch.SEARCH_STEPS + 2
    assert [name for name in plan.expected() if name.startswith("search:n0:")] == \
        ["search:n0:f0:load", "search:n0:f0:slew2", "search:n0:f1:load", "search:n0:f1:slew2",
         "search:n0:f3:load", "search:n0:f3:slew2", "search:n0:f4:load", "search:n0:f4:slew2"]


# ---------------------------------------------------------------- refused cells
def test_driver_on_in_the_three_state_is_refused(tmp_path):
    case = ROOT / "tests" / "cases" / "netlists" / "three_state" / "a21oilc_driver_on.spice"
    (tmp_path / f"{COLLAPSED}.spice").write_text(case.read_text())
    with pytest.raises(ch.CharacterisationError, match="Y is driven to 1 at A1=1 A2=0 B1=0, where its three_state"):
        ch.load_cell(COLLAPSED, tmp_path, ROOT / "cells")


def test_inverted_condition_is_refused(monkeypatch):
    monkeypatch.setitem(logic_module.THREE_STATE, COLLAPSED, {"Y": "!(A1&!A2&!B1)"})
    with pytest.raises(ch.CharacterisationError, match="Y is driven to 1 at A1=0 A2=0 B1=0, where its three_state"):
        ch.load_cell(COLLAPSED, ROOT / "cells", ROOT / "cells")


def test_kit_three_state_conditions():
    text = """library (kit) {
  cell (kit_ebufn) {
    pin (Z) { direction : "output"; function : "A"; three_state : "TE_B"; }
    pin (A) { direction : "input"; }
    pin (TE_B) { direction : "input"; }
  }
  cell (kit_buf) {
    pin (X) { direction : "output"; function : "A"; }
    pin (A) { direction : "input"; }
  }
}
"""
    library = library_of(text)
    assert ch.kit_three_state(library, "kit_ebufn") == {"Z": "TE_B"}
    assert ch.kit_three_state(library, "kit_buf") == {}
    logic = cell_logic("kit_ebufn", ("Z", "A", "TE_B", "VDD", "VSS"), {"kit_ebufn": ch.kit_functions(library, "kit_ebufn")},
                       {"kit_ebufn": ch.kit_three_state(library, "kit_ebufn")})
    (arc_a,) = [arc for arc in logic.arcs() if arc.pin == "A"]
    (arc_enable,) = [arc for arc in logic.arcs() if arc.pin == "TE_B"]
    assert (arc_a.kind, arc_a.states) == ("combinational", ((("TE_B", 0),),))
    assert (arc_enable.kind, arc_enable.sense, arc_enable.states) == \
        ("three_state", "negative_unate", ((("A", 0),), (("A", 1),)))


# ---------------------------------------------------------------- missing and garbled measurements
@pytest.mark.parametrize("name, words", [
    ("s0:l0:f2:ion2",  "tiskew_a21oilc_1 A2->Y with A1=1 B1=0 at slew 0.0186 ns, load 0.001 pF: no measurement"),
    ("s0:l0:f1:iend1", "tiskew_a21oilc_1 A1->Y with A2=0 B1=0 at slew 0.0186 ns, load 0.001 pF: no measurement"),
    ("s0:l0:f1:vend2", "tiskew_a21oilc_1 A1->Y with A2=0 B1=0 at slew 0.0186 ns, load 0.001 pF: no measurement"),
    ("cap:z0:q2",      "tiskew_a21oilc_1 Y with the driver off at A1=1 A2=0 B1=0: no measurement cap:z0:q2"),
])
def test_missing_three_state_measurement(collapsed, name, words):
    plan = collapsed_plan(collapsed)
    values = complete_values(plan)
    del values[name]
    with pytest.raises(ch.CharacterisationError, match=re.escape(words)):
        ch.check_complete(plan, values)


def test_disable_windows_print_no_end_level(collapsed):
    plan = collapsed_plan(collapsed)
    values = dict(complete_values(plan), **{"s0:l0:f2:vend2": 0.0})
    with pytest.raises(ch.CharacterisationError, match="unexpected measurement s0:l0:f2:vend2"):
        ch.check_complete(plan, values)


@pytest.mark.parametrize("text, words", [
    ("cap:z0:q1 = -3.6e-15\ncap:z0:q2 = 3.6e-1.5\n",
     "run/measurements.txt:2: tiskew_a21oilc_1 Y with the driver off at A1=1 A2=0 B1=0: garbled value '3.6e-1.5'"),
    ("s0:l0:f2:ion2 = -2e-5\nError: measure f2_delay2 failed\n",
     "cannot parse 'Error: measure f2_delay2 failed' after the measurements of tiskew_a21oilc_1 A2->Y"),
    ("s0:l0:f2:delay2 = inf\n", "garbled value 'inf' for s0:l0:f2:delay2"),
])
def test_garbled_three_state_lines(collapsed, text, words):
    with pytest.raises(ch.CharacterisationError, match=re.escape(words)):
        ch.parse_measurements(text, "run/measurements.txt", collapsed_plan(collapsed).expected())


def test_failed_disable_delay(collapsed):
    plan = collapsed_plan(collapsed)
    values = complete_values(plan)
    values["s0:l0:f2:delay2"] = ch.parse_measurements("s0:l0:f2:delay2 =\n")["s0:l0:f2:delay2"]
    with pytest.raises(ch.CharacterisationError, match=r"tiskew_a21oilc_1 A2->Y.*s0:l0:f2:delay2 failed"):
        ch.check_complete(plan, values)


# ---------------------------------------------------------------- release limit
@pytest.mark.parametrize("end, released", [(1.99e-6, True), (2.01e-6, False), (-2.01e-6, False)])
def test_disable_must_let_go(collapsed, end, released):
    plan = collapsed_plan(collapsed)
    values = settle_values(plan, 0.0, TT.vdd) | released_values(named(plan, "f2"), 2, on=20e-6, end=end)
    if released:
        ch.check_settled(plan, values)
    else:
        with pytest.raises(ch.CharacterisationError, match="A2->Y .*still carries .* more than 10% of"):
            ch.check_settled(plan, values)


@pytest.mark.parametrize("name, window", [("f2", 2), ("f1", 1)])
def test_disable_driver_pushing_the_wrong_way(collapsed, name, window):
    plan = collapsed_plan(collapsed)
    fixture = named(plan, name)
    values = settle_values(plan, 0.0, TT.vdd) | released_values(fixture, window, on=-20e-6)
    with pytest.raises(ch.CharacterisationError, match=f"not toward its level {fixture.driven_level}"):
        ch.check_settled(plan, values)


def test_enable_must_settle_at_its_level(collapsed):
    plan = collapsed_plan(collapsed)
    values = settle_values(plan, 0.0, TT.vdd) | {"s0:l0:f2:vend1": 0.0121 * TT.vdd}
    with pytest.raises(ch.CharacterisationError, match="A2->Y with A1=1 B1=0 .* not settled within 1% of 0 V"):
        ch.check_settled(plan, values)


# ---------------------------------------------------------------- reduction
def collapsed_values(plan):
    """Every window settled, with delays that pick one side state, and the driver-off charges."""
    values = settle_values(plan, 0.0, TT.vdd)
    for fixture in plan.leakage:
        for source in fixture.sources():
            values[f"leak:{fixture.name}:{source}"] = -1e-11
    for fixture in plan.fixtures:
        for window in (1, 2):
            values[f"s0:l0:{fixture.name}:delay{window}"] = (10 + int(fixture.name[1:]) + window / 10) * 1e-12
            values[f"s0:l0:{fixture.name}:slew{window}"] = 30e-12
    values |= {"cap:z0:q1": -4.8e-15, "cap:z0:q2": 3.6e-15}
    return values


def test_collapsed_cell_reduces_to_enable_and_disable_groups(collapsed):
    plan = collapsed_plan(collapsed)
    entry = ch.reduce(plan, collapsed_values(plan))[COLLAPSED]
    assert [(arc["pin"], "timing_type" in arc) for arc in entry["arcs"]] == [("A1", False), ("B1", False)]
    groups = {(arc["pin"], arc.get("timing_type", "combinational")): arc
              for arc in entry["arcs"] + entry["three_state_arcs"]}
    assert sorted(groups) == [("A1", "combinational"), ("A1", "three_state_disable"), ("A1", "three_state_enable"),
                              ("A2", "three_state_disable"), ("A2", "three_state_enable"),
                              ("B1", "combinational"), ("B1", "three_state_disable"), ("B1", "three_state_enable")]
    senses = {key: arc["sense"] for key, arc in groups.items()}
    assert senses["A1", "three_state_enable"] == senses["A2", "three_state_disable"] == "negative_unate"
    assert senses["A1", "three_state_disable"] == senses["A2", "three_state_enable"] == "positive_unate"
    # A1 falling lets Y rise from Z, A1 rising lets go of a high Y (a fall in Liberty)
    enable, disable = groups["A1", "three_state_enable"], groups["A1", "three_state_disable"]
    assert set(enable) - {"pin", "output", "sense", "timing_type"} == {"cell_rise", "rise_transition"}
    assert set(disable) - {"pin", "output", "sense", "timing_type"} == {"cell_fall", "fall_transition"}
    assert enable["cell_rise"] == [[pytest.approx(0.0112)]] and disable["cell_fall"] == [[pytest.approx(0.0111)]]
    assert groups["A2", "three_state_enable"]["cell_fall"] == [[pytest.approx(0.0121)]]
    assert groups["A2", "three_state_disable"]["cell_rise"] == [[pytest.approx(0.0122)]]
    # the slower side state of B1's driven arc is f4, A2=1
    assert groups["B1", "combinational"]["cell_rise"] == [[pytest.approx(0.0142)]]
    assert "rise_power" not in enable and "fall_power" in groups["B1", "combinational"]
    assert entry["three_state"] == {"Y": "A1&!A2&!B1"}
    assert entry["outputs"]["Y"] == {"rise_capacitance": pytest.approx(0.004), "fall_capacitance": pytest.approx(0.003),
                                     "capacitance": pytest.approx(0.0035)}
    assert set(entry["pins"]) == {"A1", "A2", "B1"}
    assert "A1&!A2&!B1" in [item["when"] for item in entry["leakage"]]


def test_search_follows_the_slow_enable_only(collapsed):
    plan = collapsed_plan(collapsed, search=True)
    values = collapsed_values(plan) | {f"search:f{n}:{bound}": value * 1e-12 for n in (0, 1, 3, 4)
                                       for bound, value in (("lo", 0.1 + n / 100), ("hi", 0.11 + n / 100))}
    entry = ch.reduce(plan, values)[COLLAPSED]
    assert entry["max_capacitance"] == {"Y": pytest.approx(0.1)}


def test_reduction_needs_the_driver_off_fixture(collapsed):
    plan = collapsed_plan(collapsed)
    bare = ch.Plan(*[getattr(plan, field) for field in ("corner", "slews", "loads", "fixtures", "leakage",
                                                         "search", "reference")])
    with pytest.raises(ch.CharacterisationError, match="tiskew_a21oilc_1 Y: no fixture with the driver off"):
        ch.reduce(bare, collapsed_values(plan))


# ---------------------------------------------------------------- in ngspice
# The schematic stands in for the extracted netlist. At the largest slew the
# NMOS stack conducts well before the input's midpoint, so once the hold has
# let go as the input starts to move, the output is already falling there.
HOLD_SLEW_NS = 2.5074


def test_hold_keeps_the_opposite_rail_until_the_input_moves(collapsed, tmp_path):
    plan = collapsed_plan(collapsed, slews=(HOLD_SLEW_NS,))
    fixture = named(plan, "f2")
    (tmp_path / fixture.circuit).write_text(ch.circuit_text(fixture, TT, (HOLD_SLEW_NS,), (0.001,)))
    first = ch.FIRST_EDGE_NS * 1e-9
    middle = first + HOLD_SLEW_NS * 1e-9 / 0.6 / 2
    lines = ["* hold probe", ".control", "set num_threads=1", f"source {fixture.circuit}",
             f"let t1 = {first:.6g}",
             *ch.transient_lines(fixture, TT.vdd, 1, f"{HOLD_SLEW_NS * 1e-9:.6g}", "1e-15", "5e-12"),
             "meas tran start find v(out_f2) at=0",
             f"meas tran held find v(out_f2) at={first - 2e-12:.6g}",
             f"meas tran free find v(out_f2) at={middle:.6g}",
             'echo "start = $&start" > hold.txt',
             'echo "held = $&held" >> hold.txt',
             'echo "free = $&free" >> hold.txt',
             ".endc", ".end", ""]
    spice.run("\n".join(lines), tmp_path, "hold")
    values = ch.parse_measurements((tmp_path / "hold.txt").read_text())
    assert values["start"] == pytest.approx(TT.vdd, abs=0.01 * TT.vdd)
    assert values["held"] >= 0.99 * TT.vdd
    assert values["free"] < 0.95 * TT.vdd


def test_three_state_session(collapsed, tmp_path):
    plan = collapsed_plan(collapsed, slews=(0.0966,), loads=(0.0234,))
    values = ch.run_session(plan, [collapsed], tmp_path)
    entry = ch.reduce(plan, values)[COLLAPSED]
    groups = {(arc["pin"], arc.get("timing_type", "combinational")): arc
              for arc in entry["arcs"] + entry["three_state_arcs"]}
    # the enable to a high Y climbs through the same two PMOS as the driven A1 arc
    enable, driven = groups["A1", "three_state_enable"]["cell_rise"][0][0], groups["A1", "combinational"]["cell_rise"][0][0]
    assert enable == pytest.approx(driven, rel=0.1)
    for key, arc in groups.items():
        if key[1] == "three_state_disable":
            (edge,) = [name for name in ("cell_rise", "cell_fall") if name in arc]
            assert 0 < arc[edge][0][0] < 0.1, key
    assert 0.002 < entry["outputs"]["Y"]["capacitance"] < 0.006
    assert 1.0 < entry["pins"]["A2"]["capacitance"] / 0.001 < 2.5
