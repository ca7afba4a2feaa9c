# ============================================================================
# test_datasheet.py   datasheet generator and the committed pages
# ============================================================================

import re
import shutil
import socket
from pathlib import Path

import pytest

from char import datasheet as ds
from char.figures import sim_figures
from char.liberty import Table

ROOT  = Path(__file__).resolve().parents[1]
CASE  = ROOT / "tests" / "cases" / "datasheet"
PAGES = ROOT / "doc" / "datasheets"
BUILD = ROOT / "build" / "datasheets"

CASE_CELLS = ("tiskew_invh_1", "tiskew_invl_1", "tiskew_hdr_1", "tiskew_a21oilc_1")


# ---------------------------------------------------------------- helpers
def pictures(folder, cells=CASE_CELLS):
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (folder / f"{cell}.png").write_bytes(b"")
    return folder


def case_sources(tmp_path, root=None):
    root = root or case_copy(tmp_path)
    return ds.Sources(root=root, config="tiskew.toml", runs="runs", kitref="kitref/kitref_{corner}.lib",
                      kit=root / "kit", pictures=str(pictures(tmp_path / "img")))


# The case runs keep signoff sim's logs as .txt, because the project commits
# no .log file, and each copy names them as signoff sim does.
def case_copy(tmp_path):
    root = tmp_path / "case"
    shutil.copytree(CASE, root)
    for path in (root / "runs").rglob("*.txt"):
        path.rename(path.with_suffix(".log"))
    return root


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{path.name} holds no {old!r}"
    path.write_text(text.replace(old, new))


def table(text, caption):
    """Rows of the list-table whose caption ends with the given words, the header first."""
    lines = text.splitlines()
    heads = [i for i, line in enumerate(lines)
             if line.startswith(".. list-table:: Table ") and line.endswith(caption)]
    assert len(heads) == 1, f"no single table {caption!r}"
    rows = []
    for line in lines[heads[0] + 3:]:
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif line.startswith("     - "):
            rows[-1].append(line[len("     - "):])
        else:
            break
    return rows


def row(rows, *keys):
    found = [item for item in rows if item[:len(keys)] == list(keys)]
    assert len(found) == 1, f"no single row {keys} in {rows}"
    return found[0]


@pytest.fixture(scope="module")
def case_pages(tmp_path_factory):
    return ds.generate(case_sources(tmp_path_factory.mktemp("pictures")))


def fails(tmp_path, root, *words):
    with pytest.raises(ds.DatasheetError) as caught:
        ds.generate(case_sources(tmp_path, root))
    message = str(caught.value)
    for word in words:
        assert word in message, f"{word!r} not in {message!r}"
    return message


# ============================================================================
# Numbers
# ============================================================================

@pytest.mark.parametrize("value, text", [
    (469.265, "469.3"), (0.249588, "0.2496"), (-1.3064, "-1.306"), (9.99961, "10.00"),
    (123456.0, "123500"), (0.000123449, "0.0001234"), (0.0, "0"), (12.0, "12.00")])
def test_fixed_significant_figures(value, text):
    assert ds.fixed(value) == text


def test_fixed_ratio_digits():
    assert ds.fixed(1.4286, ds.RATIO_DIGITS) == "1.43"
    assert ds.fixed(0.39412, ds.RATIO_DIGITS) == "0.394"


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_fixed_refuses_a_value_that_is_not_finite(value):
    with pytest.raises(ds.DatasheetError):
        ds.fixed(value)


@pytest.mark.parametrize("delays, pin", [({"A": 110.0, "B": 120.0}, "B"), ({"A": 120.0, "B": 110.0}, "A")])
def test_slowest_arc_in_both_orders(delays, pin):
    assert ds.slowest(delays) == (pin, delays[pin])


def test_slowest_arc_of_nothing_fails():
    with pytest.raises(ds.DatasheetError):
        ds.slowest({})


@pytest.mark.parametrize("value, reference", [(1.0, 0.0), (1.0, -2.0), (0.0, 1.0)])
def test_ratio_refuses_a_figure_that_is_not_positive(value, reference):
    with pytest.raises(ds.DatasheetError):
        ds.ratio(value, reference, "case")


# ---------------------------------------------------------------- reference point by value
def reference_table(load):
    return Table((0.0186, 0.0966), (0.001, 0.0042, load), ((1.0, 2.0, 3.0), (4.0, 5.0, 6.0)))


def view():
    item = ds.View.__new__(ds.View)
    item.shown = "case.lib"
    return item


def test_reference_point_is_found_among_extra_loads():
    assert view().at_reference(reference_table(0.0234), "case") == 6.0
    assert view().at_reference(reference_table(0.0234 * (1 + 1e-7)), "case") == 6.0


def test_load_just_past_the_reference_point_is_not_taken():
    with pytest.raises(ds.DatasheetError, match="no point at input slew 0.0966 ns and load 0.0234 pF"):
        view().at_reference(reference_table(0.0234 * (1 + 2e-6)), "case")


# ============================================================================
# Pages from the case inputs, against hand calculations
# ============================================================================

def test_case_gives_every_page(case_pages):
    assert sorted(case_pages) == sorted([f"{cell}.rst" for cell in CASE_CELLS] + ["index.rst"])
    for name, text in case_pages.items():
        assert f"{name}   " in text.splitlines()[1] and "written by char/datasheet.py" in text


# Area: 1.92 x 3.78 and 1.44 x 3.78 um against the kit's 1.08 x 3.78 um.
# Delay: the fast edge's cell table at 0.0966 ns and 0.0234 pF, 50 ps (rise)
# and 40 ps (fall), against the extracted kit's 80 ps and 100 ps there, where
# its column at 4.2 fF holds 35 ps. Peak: 500 uA against 400 uA (rise) and
# 120 uA against 300 uA (fall) at tt.
def test_index_ratios_by_hand(case_pages):
    rows = table(case_pages["index.rst"], "Ratios to the nearest kit cell")
    assert rows[0] == ["Cell", "Kit cell", "Area", "Fast-edge delay", "Fast-edge peak current"]
    assert row(rows, "`tiskew_invh_1 <tiskew_invh_1.rst>`_")[1:] == [
        "sg13g2_inv_1", f"{1.92 / 1.08:.3g}", f"{50 / 80:.3f}", f"{500 / 400:.3g}"]
    assert row(rows, "`tiskew_invl_1 <tiskew_invl_1.rst>`_")[1:] == [
        "sg13g2_inv_1", f"{1.44 / 1.08:.3g}", f"{40 / 100:.3f}", f"{120 / 300:.3f}"]
    assert row(rows, "`tiskew_hdr_1 <tiskew_hdr_1.rst>`_")[1:] == ["none"] * 4


def test_index_names_its_sources(case_pages):
    rows = table(case_pages["index.rst"], "Sources")
    assert row(rows, "peak current")[1] == "``signoff sim tiskew.toml supply --out runs/supply`` at tt, on the extracted netlists"


# Energy in pJ from the tables, printed in fJ
def test_switching_energy_by_hand(case_pages):
    rows = table(case_pages["tiskew_invh_1.rst"], "Switching energy at the reference point")
    assert row(rows, "A", "rise_power")[2:] == ["fast", f"{0.0012 * 1e3:.3f}", f"{0.0017 * 1e3:.3f}",
                                                f"{0.0016 * 1e3:.3f}"]
    assert row(rows, "A", "fall_power")[2:] == ["slow", f"{-0.0013 * 1e3:.3f}", f"{0.0018 * 1e3:.3f}",
                                                f"{0.0015 * 1e3:.3f}"]


# Delays in ns from the tables, printed in ps, with the fast edge named by the skew line
def test_delay_and_transition_by_hand(case_pages):
    rows = table(case_pages["tiskew_invh_1.rst"], "Delay and transition at the reference point")
    assert [item[1:3] for item in rows[1:]] == [["cell_rise", "fast"], ["cell_fall", "slow"],
                                                ["rise_transition", "fast"], ["fall_transition", "slow"]]
    assert row(rows, "A", "cell_rise")[3:] == ["50.00", "127.0", "80.00"]
    assert row(rows, "A", "fall_transition")[3:] == ["110.0", "89.00", "85.00"]

    rows = table(case_pages["tiskew_invl_1.rst"], "Delay and transition at the reference point")
    assert row(rows, "A", "cell_fall")[2:] == ["fast", "40.00", "118.0", "100.0"]
    assert row(rows, "A", "cell_rise")[2:] == ["slow", "120.0", "127.0", "80.00"]


def test_pins_and_area_by_hand(case_pages):
    rows = table(case_pages["tiskew_invh_1.rst"], "Pins")
    assert row(rows, "A")[1:] == ["input", "capacitance", "4.000", "2.870", "2.900"]
    assert row(rows, "Y")[1:] == ["output", "max_capacitance", "190.0", "300.0", "250.0"]
    rows = table(case_pages["tiskew_invh_1.rst"], "Area")
    assert rows[1] == [f"{1.92 * 3.78:.4g}", f"{1.08 * 3.78:.4g}", f"{1.92 / 1.08:.3g}"]


# Copied figures keep their edge, corner and column.
def test_supply_figures_keep_their_edges(case_pages):
    rows = table(case_pages["tiskew_invh_1.rst"], "Supply current on each output edge")
    assert row(rows, "tt, 1.20 V, 25 C", "rise (fast)")[2:] == ["500.0", "400.0", "20.00", "15.00", "60.00", "45.00"]
    assert row(rows, "ss, 1.08 V, 125 C", "fall (slow)")[2:] == ["75.00", "150.0", "3.000", "5.000", "2.500", "2.000"]
    rows = table(case_pages["tiskew_invl_1.rst"], "Supply current on each output edge")
    assert row(rows, "ff, 1.32 V, -40 C", "fall (fast)")[2:] == ["240.0", "600.0", "10.00", "20.00", "6.000", "8.000"]


def test_leakage_keeps_its_corners_and_states(case_pages):
    rows = table(case_pages["tiskew_invh_1.rst"], "Leakage power")
    assert row(rows, "ss, 1.08 V, 125 C")[1:] == ["900.0", "700.0", "650.0"]
    rows = table(case_pages["tiskew_invl_1.rst"], "Leakage current at ff, 1.32 V, 125 C")
    assert rows[1:] == [["0", "12.00", "20.00"], ["1", "8.000", "25.00"], ["worst", "12.00", "25.00"]]


def test_skew_and_trip_point(case_pages):
    rows = table(case_pages["tiskew_invl_1.rst"], "Skew")
    assert rows[1:] == [["declared skew", "4", "none"], ["extracted skew", "3.997", "1.225"],
                        ["error against the declared skew (%)", "0.08000", "none"]]
    rows = table(case_pages["tiskew_invh_1.rst"], "Trip point")
    assert rows[0][3] == "Tiskew above the kit (mV)"
    assert row(rows, "ff, 1.32 V, -40 C")[1:] == ["760.5", "667.9", "92.60"]
    rows = table(case_pages["tiskew_invl_1.rst"], "Trip point")
    assert rows[0][3] == "Tiskew below the kit (mV)"
    assert row(rows, "tt, 1.20 V, 25 C")[1:] == ["543.4", "605.6", "62.20"]


def test_header_page_has_no_kit_column(case_pages):
    text = case_pages["tiskew_hdr_1.rst"]
    assert "The kit has no switch cell" in text and "sg13g2_" not in text
    rows = table(text, "On-resistance and off-state leakage")
    assert rows[1:] == [["tt, 1.20 V, 25 C", "243.3", "0.3887"], ["ss, 1.08 V, 125 C", "352.8", "3.713"],
                        ["ff, 1.32 V, -40 C", "163.8", "0.2970"], ["ff, 1.32 V, 125 C", "193.6", "131.8"]]
    rows = table(text, "Wake of eight headers")
    assert row(rows, "ss, 1.08 V, 125 C")[1:] == ["2.737", "6.528", "7.325", "0.8911", "17.05", "86.61"]
    assert row(table(text, "Pins"), "EN")[1:3] == ["input", "3.650"]


def test_pages_name_their_runs_and_no_date_or_host(case_pages, tmp_path):
    sources = case_sources(tmp_path)
    assert ds.generate(sources) == ds.generate(sources)
    for name, text in case_pages.items():
        assert not re.search(r"\b20\d\d-\d\d-\d\d\b|\b\d\d:\d\d:\d\d\b", text), name
        assert socket.gethostname() not in text, name
        assert str(ROOT) not in text, name
    rows = table(case_pages["tiskew_invh_1.rst"], "Sources")
    assert row(rows, "leakage current at ff, 1.32 V, 125 C")[1] == (
        "``signoff sim tiskew.toml supply --corner ff --at temp=125 --out runs/supply_hot`` at ff, "
        "on the extracted netlists")


# ============================================================================
# Three-input cell with an undriven state, tiskew_a21oilc_1
# ============================================================================

def test_truth_table_marks_the_undriven_state(case_pages):
    text = case_pages["tiskew_a21oilc_1.rst"]
    rows = table(text, "Truth table")
    assert rows[0] == ["A1", "A2", "B1", "Y"]
    assert rows[1:] == [["0", "0", "0", "1"], ["0", "0", "1", "0"], ["0", "1", "0", "1"], ["0", "1", "1", "0"],
                        ["1", "0", "0", "Z"], ["1", "0", "1", "0"], ["1", "1", "0", "0"], ["1", "1", "1", "0"]]
    assert "nothing drives Y while A1 is high and A2 and B1 are low" in text
    assert "holds its last level by the charge on the net" in text


# Capacitances in pF, printed in fF. The kit cell always drives Y, so the
# capacitance with the driver off has no kit figure.
def test_three_input_pins_by_hand(case_pages):
    rows = table(case_pages["tiskew_a21oilc_1.rst"], "Pins")
    assert [item[0] for item in rows[1:]] == ["A1", "A2", "B1", "Y", "Y"]
    assert row(rows, "A2")[1:] == ["input", "capacitance", "2.400", "3.050", "3.200"]
    assert row(rows, "B1")[1:] == ["input", "capacitance", "2.700", "2.880", "3.000"]
    assert row(rows, "Y", "output", "capacitance, driver off")[3:] == ["1.900", "none", "none"]
    assert row(rows, "Y", "output", "max_capacitance")[3:] == ["140.0", "300.0", "210.0"]


# A2 has only three-state arcs, so only A1 and B1 stand beside the kit. The
# kit's B1 arc is split by the state of A1 and A2, and its default group holds
# 65 ps and 1.3 fJ where the state groups hold 300 ps and 9 fJ and more.
def test_three_input_delay_and_energy_by_hand(case_pages):
    text = case_pages["tiskew_a21oilc_1.rst"]
    rows = table(text, "Delay and transition at the reference point")
    assert sorted({item[0] for item in rows[1:]}) == ["A1", "B1"]
    assert row(rows, "A1", "cell_fall")[2:] == ["fast", "62.00", "75.00", "80.00"]
    assert row(rows, "B1", "cell_fall")[2:] == ["fast", "55.00", "65.00", "64.00"]
    assert row(rows, "B1", "rise_transition")[2:] == ["slow", "250.0", "200.0", "190.0"]
    assert "A2 of tiskew_a21oilc_1 has no combinational arc" in text
    assert "gives the B1 arc once for each state of the other inputs" in text
    rows = table(text, "Switching energy at the reference point")
    assert [item[:2] for item in rows[1:]] == [["A1", "rise_power"], ["A1", "fall_power"],
                                               ["B1", "rise_power"], ["B1", "fall_power"]]
    assert row(rows, "B1", "fall_power")[3:] == ["0.1000", "1.300", "0.3000"]


# Liberty names a disable by the level that the output leaves, so 1 to Z is a
# fall. A1 enables Y to 1 as it falls, A2 and B1 enable Y to 0 as they rise.
def test_three_state_arcs_by_hand(case_pages):
    text = case_pages["tiskew_a21oilc_1.rst"]
    rows = table(text, "Three-state arcs at the reference point")
    assert rows[0] == ["Input", "Timing type", "Table", "Output", "Tiskew (ps)"]
    assert rows[1:] == [
        ["A1", "three_state_enable", "cell_rise", "Z to 1", "180.0"],
        ["A1", "three_state_enable", "rise_transition", "Z to 1", "240.0"],
        ["A1", "three_state_disable", "cell_fall", "1 to Z", "30.00"],
        ["A1", "three_state_disable", "fall_transition", "1 to Z", "12.00"],
        ["A2", "three_state_enable", "cell_fall", "Z to 0", "70.00"],
        ["A2", "three_state_enable", "fall_transition", "Z to 0", "52.00"],
        ["A2", "three_state_disable", "cell_rise", "0 to Z", "28.00"],
        ["A2", "three_state_disable", "rise_transition", "0 to Z", "11.00"],
        ["B1", "three_state_enable", "cell_fall", "Z to 0", "50.00"],
        ["B1", "three_state_enable", "fall_transition", "Z to 0", "44.00"],
        ["B1", "three_state_disable", "cell_rise", "0 to Z", "26.00"],
        ["B1", "three_state_disable", "rise_transition", "0 to Z", "10.00"]]
    assert "sg13g2_a21oi_1 always drives its output, so no kit figure stands beside these" in text


def test_three_input_leakage_states(case_pages):
    text = case_pages["tiskew_a21oilc_1.rst"]
    rows = table(text, "Leakage current at ff, 1.32 V, 125 C")
    assert [item[0] for item in rows[1:]] == ["000", "001", "010", "011", "100", "101", "110", "111", "worst"]
    assert row(rows, "100")[1:] == ["3.300", "14.80"]
    assert row(rows, "worst")[1:] == ["9.400", "16.90"]
    assert "In state 100 nothing drives Y of tiskew_a21oilc_1" in text
    rows = table(text, "Leakage power")
    assert row(rows, "ss, 1.08 V, 125 C")[1:] == ["310.0", "520.0", "480.0"]


# The shortest hold, 0.0375 us from 0 V at ff and 125 C, bounds the half
# period. The column From VDD of tiskew_a21oilc_1 is an upper bound, so no
# lowest clock frequency is given.
def test_hold_section_by_hand(case_pages):
    text = case_pages["tiskew_a21oilc_1.rst"]
    rows = table(text, "Hold time of the undriven output")
    assert rows[0] == ["Corner", "From VDD, Y high (us)", "From 0 V, Y low (us)"]
    assert rows[1:] == [["tt, 1.20 V, 25 C", "2.410", "3.870"], ["ss, 1.08 V, 125 C", "0.3520", "0.4880"],
                        ["ff, 1.32 V, -40 C", "19.10", "27.60"], ["ff, 1.32 V, 125 C", "0.04120", "0.03750"]]
    assert "The cell alone loads Y." in text and "so wire and added load lengthen it" in text
    assert "the shortest hold, 0.03750 us from 0 V at ff, 1.32 V, 125 C" in text
    assert ("The testbench lets go of Y with A1 already high. In use Y is left high only by A1 rising from 000, "
            "which joins it to the discharged node between the A1 and A2 NMOS, and Y then falls by 10% of VDD "
            "sooner than the column From VDD gives, at every corner, so that column is an upper bound. "
            "The cell alone loads Y.") in text
    assert "No lowest clock frequency is given for Y left high." in text
    assert "lowest clock frequency of" not in text
    rows = table(text, "Sources")
    assert row(rows, "hold time")[1] == ("``signoff sim tiskew.toml hold --out runs/hold`` at tt, ss and ff, "
                                         "on the extracted netlists")
    assert row(rows, "hold time at ff, 1.32 V, 125 C")[1] == (
        "``signoff sim tiskew.toml hold --corner ff --at temp=125 --out runs/hold_hot`` at ff, "
        "on the extracted netlists")


# A cell whose hold testbench enters the undriven state as use does keeps
# both columns as they are, and its lowest clock is 1 / (2 x 0.0375 us).
def test_hold_without_an_entry_gives_the_lowest_clock(tmp_path, monkeypatch):
    monkeypatch.delitem(ds.HOLD_HIGH_ENTRY, "tiskew_a21oilc_1")
    text = ds.generate(case_sources(tmp_path))["tiskew_a21oilc_1.rst"]
    assert f"That sets a lowest clock frequency of {1 / (2 * 0.0375):.2f} MHz at an even duty cycle." in text
    assert "upper bound" not in text and "No lowest clock frequency" not in text


def test_pages_of_always_driven_cells_have_no_hold_or_three_state_section(case_pages):
    for name in ("tiskew_invh_1.rst", "tiskew_invl_1.rst"):
        assert "Hold time" not in case_pages[name] and "three-state" not in case_pages[name].lower()


# Fall delays at the reference point: 62 ps (A1) and 55 ps (B1) against the
# extracted kit's 80 ps and 64 ps. Its A2 arc, 100 ps, is left out with the
# Tiskew cell's. Peak: 8 uA against 10 uA on the falling edge at tt.
def test_index_ratio_of_a_three_state_cell(case_pages):
    text = case_pages["index.rst"]
    rows = table(text, "Ratios to the nearest kit cell")
    assert row(rows, "`tiskew_a21oilc_1 <tiskew_a21oilc_1.rst>`_")[1:] == [
        "sg13g2_a21oi_1", "1.00", f"{62 / 80:.3f}", f"{8 / 10:.3f}"]
    assert "(A2 of tiskew_a21oilc_1) is left out of the delay" in text


def test_no_blank_entry_or_loose_sentence(case_pages):
    for name, text in case_pages.items():
        for line in text.splitlines():
            if line.startswith(("   * - ", "     - ")):
                assert line.split("- ", 1)[1].strip(), f"{name}: blank table entry"
            elif not line.startswith((" ", "..")):
                assert " ," not in line and " ." not in line and "  " not in line, f"{name}: {line}"


# ============================================================================
# Missing and garbled inputs
# ============================================================================

def test_missing_liberty_fails(tmp_path):
    root = case_copy(tmp_path)
    (root / "lib" / "tiskew_ss.lib").unlink()
    fails(tmp_path, root, "cannot read lib/tiskew_ss.lib")


def test_garbled_liberty_fails(tmp_path):
    root = case_copy(tmp_path)
    edit(root / "kitref" / "kitref_tt.lib", "  cell (sg13g2_inv_1) {", "  cell (sg13g2_inv_1) {{")
    fails(tmp_path, root, "kitref/kitref_tt.lib", "cannot read")


def test_garbled_liberty_number_fails(tmp_path):
    root = case_copy(tmp_path)
    edit(root / "lib" / "tiskew_ff.lib", "cell_leakage_power : 20;", "cell_leakage_power : 2o;")
    fails(tmp_path, root, "lib/tiskew_ff.lib", "tiskew_invh_1", "cell_leakage_power is not a number")


def test_liberty_without_the_reference_point_fails(tmp_path):
    root = case_copy(tmp_path)
    path = root / "kitref" / "kitref_tt.lib"
    path.write_text(path.read_text().replace("0.0042, 0.0234", "0.0042, 0.0235"))
    fails(tmp_path, root, "kitref/kitref_tt.lib", "cell_rise has no point at input slew 0.0966 ns")


def test_kit_liberty_without_the_kit_cell_fails(tmp_path):
    root = case_copy(tmp_path)
    edit(root / "kit" / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib", "cell (sg13g2_inv_1)", "cell (sg13g2_inv_2)")
    fails(tmp_path, root, "sg13g2_stdcell_slow_1p08V_125C.lib", "no cell (sg13g2_inv_1)")


def test_missing_lef_fails(tmp_path):
    root = case_copy(tmp_path)
    (root / "lef" / "tiskew_invl_1.lef").unlink()
    fails(tmp_path, root, "cannot read lef/tiskew_invl_1.lef")


def test_lef_without_size_fails(tmp_path):
    root = case_copy(tmp_path)
    edit(root / "kit" / "lef" / "sg13g2_stdcell.lef", "  SIZE 1.08 BY 3.78 ;\n", "")
    fails(tmp_path, root, "sg13g2_stdcell.lef", "MACRO sg13g2_inv_1 has no SIZE")


def test_lef_of_another_macro_fails(tmp_path):
    root = case_copy(tmp_path)
    path = root / "lef" / "tiskew_hdr_1.lef"
    path.write_text(path.read_text().replace("tiskew_hdr_1", "tiskew_hdr_4"))
    fails(tmp_path, root, "lef/tiskew_hdr_1.lef", "no MACRO tiskew_hdr_1")


def test_missing_bench_figure_fails(tmp_path):
    root = case_copy(tmp_path)
    edit(root / "runs" / "supply" / "spec" / "supply" / "ss" / "run.log", "inv_1_fall_didt_ma_ns = 5\n", "")
    fails(tmp_path, root, "bench supply", "'inv_1_fall_didt_ma_ns = number'")


def test_garbled_bench_figure_fails(tmp_path):
    root = case_copy(tmp_path)
    edit(root / "runs" / "wake" / "spec" / "wake" / "ff" / "post.log", "hdr_1_wake_ns     = 1.041",
         "hdr_1_wake_ns     = 1.04.1")
    fails(tmp_path, root, "bench wake", "garbled figure line")


def test_missing_run_fails(tmp_path):
    root = case_copy(tmp_path)
    shutil.rmtree(root / "runs" / "header_hot")
    fails(tmp_path, root, "no run of bench header at ff_temp_125.0")


def test_missing_hold_figure_fails(tmp_path):
    root = case_copy(tmp_path)
    edit(root / "runs" / "hold" / "spec" / "hold" / "ss" / "run.log", "a21oilc_1_hold_low_us = 0.488\n", "")
    fails(tmp_path, root, "bench hold", "'a21oilc_1_hold_low_us = number'")


def test_blank_hold_figure_fails(tmp_path):
    root = case_copy(tmp_path)
    edit(root / "runs" / "hold" / "spec" / "hold" / "tt" / "run.log", "a21oilc_1_hold_high_us = 2.41",
         "a21oilc_1_hold_high_us = ")
    fails(tmp_path, root, "bench hold", "garbled figure line")


def test_missing_hot_hold_run_fails(tmp_path):
    root = case_copy(tmp_path)
    shutil.rmtree(root / "runs" / "hold_hot")
    fails(tmp_path, root, "no run of bench hold at ff_temp_125.0")


def test_missing_three_state_group_fails(tmp_path):
    root = case_copy(tmp_path)
    path = root / "lib" / "tiskew_tt.lib"
    text, count = re.subn(r'      timing \(\) \{\n        related_pin : "A2";\n        timing_sense : negative_unate;\n'
                          r'        timing_type : three_state_disable;\n.*?\n      \}\n', "", path.read_text(), flags=re.S)
    assert count == 1
    path.write_text(text)
    fails(tmp_path, root, "lib/tiskew_tt.lib", "tiskew_a21oilc_1 A2->Y three_state_disable: no such group")


def test_kit_arc_split_by_state_without_default_fails(tmp_path):
    root = case_copy(tmp_path)
    path = root / "kit" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    text, count = re.subn(r'      timing \(\) \{\n        related_pin : "B1";\n        timing_sense : negative_unate;\n'
                          r'        timing_type : combinational;\n        cell_rise.*?\n      \}\n', "", path.read_text(),
                          flags=re.S)
    assert count == 1
    path.write_text(text)
    fails(tmp_path, root, "sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_a21oi_1 B1->Y combinational",
          "3 groups, of which 0 without a when condition")


def test_three_input_cell_without_its_supply_arc_fails(tmp_path, monkeypatch):
    monkeypatch.delitem(ds.SUPPLY_ARCS, "tiskew_a21oilc_1")
    fails(tmp_path, case_copy(tmp_path), "tiskew_a21oilc_1: the arc of the supply testbench is not named")


def test_missing_picture_fails(tmp_path):
    sources = case_sources(tmp_path)
    (Path(sources.pictures) / "tiskew_invl_1.png").unlink()
    with pytest.raises(ds.DatasheetError, match="no layout picture .*tiskew_invl_1.png: run make datasheets"):
        ds.generate(sources)


def test_schematic_without_skew_line_fails(tmp_path):
    root = case_copy(tmp_path)
    edit(root / "cells" / "tiskew_invl_1.spice", "* skew 4\n", "")
    fails(tmp_path, root, "tiskew_invl_1")


# A header needs no kit cell, every other cell does.
def test_cell_without_kit_counterpart_fails(tmp_path):
    root = case_copy(tmp_path)
    edit(root / "tiskew.toml", '"tiskew_invl_1", "tiskew_hdr_1"', '"tiskew_invl_1", "tiskew_bufh_1", "tiskew_hdr_1"')
    fails(tmp_path, root, "tiskew_bufh_1 has no nearest kit cell in char/cells.py and is not a header")


def test_command_line_reports_the_error(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert ds.main(["--config", "nothing.toml", "--out", str(tmp_path / "pages")]) == 1
    assert "datasheet: cannot read" in capsys.readouterr().err
    assert not (tmp_path / "pages").exists()


# ============================================================================
# Committed pages
# ============================================================================

@pytest.fixture(scope="module")
def built_pages():
    runs = [BUILD / f"{name}.txt" for name in ("skew", "trip", "header", "wake", "supply", "hold", "supply_hot",
                                               "header_hot", "hold_hot")]
    missing = [str(path.relative_to(ROOT)) for path in runs if not path.is_file()]
    assert not missing, f"no bench runs {', '.join(missing)}: run make datasheets"
    try:
        return ds.generate(ds.Sources())
    except ds.DatasheetError as error:
        pytest.fail(f"{error} (the build is made by make datasheets)")


def test_committed_pages_equal_a_fresh_generation(built_pages):
    committed = {path.name: path.read_text() for path in PAGES.glob("*.rst")}
    assert sorted(committed) == sorted(built_pages), "doc/datasheets holds other pages than the generator writes"
    for name, text in built_pages.items():
        assert committed[name] == text, f"doc/datasheets/{name} differs from a fresh generation"


# A HI-skew inverter's fast edge rises and a LO-skew one's falls, so its index
# ratio is that edge's peak over the kit inverter's, both read here from the
# supply run. tiskew_invl_1 cannot show a swapped edge, because its two ratios
# lie within 1%.
@pytest.mark.parametrize("cell, kit, fast", [("tiskew_invh_1", "sg13g2_inv_1", "rise"),
                                             ("tiskew_invh_4", "sg13g2_inv_4", "rise"),
                                             ("tiskew_invl_4", "sg13g2_inv_4", "fall")])
def test_committed_peak_ratio_by_hand(built_pages, cell, kit, fast):
    own, other = cell.removeprefix("tiskew_"), kit.removeprefix("sg13g2_")
    figures = sim_figures(BUILD / "supply", "supply", "tt", [f"{who}_{edge}_peak_ua" for who in (own, other)
                                                             for edge in ("rise", "fall")])
    ratios = {edge: figures[f"{own}_{edge}_peak_ua"] / figures[f"{other}_{edge}_peak_ua"] for edge in ("rise", "fall")}
    assert abs(ratios["rise"] / ratios["fall"] - 1) > 0.05, "the two edges' ratios are too close to tell a swap"
    expected = ratios[fast]
    rows = table((PAGES / "index.rst").read_text(), "Ratios to the nearest kit cell")
    found = row(rows, f"`{cell} <{cell}.rst>`_")
    assert found[1] == kit
    assert found[4] == (f"{expected:.3f}" if expected < 1 else f"{expected:.2f}")


# The fall_power of tiskew_invh_1 at the reference point is -0.000353573 pJ in
# lib/tiskew_tt.lib, which the page gives in fJ to four figures.
def test_committed_energy_by_hand():
    rows = table((PAGES / "tiskew_invh_1.rst").read_text(), "Switching energy at the reference point")
    assert row(rows, "A", "fall_power")[3] == f"{-0.000353573 * 1e3:.4f}"


# The hold table of tiskew_a21oilc_1 holds the hold runs' figures, each rail in
# its own column, to four figures.
def test_committed_hold_by_hand(built_pages):
    names = ["a21oilc_1_hold_high_us", "a21oilc_1_hold_low_us"]
    runs = [("tt, 1.20 V, 25 C", "hold", "tt", None), ("ss, 1.08 V, 125 C", "hold", "ss", None),
            ("ff, 1.32 V, -40 C", "hold", "ff", None), ("ff, 1.32 V, 125 C", "hold_hot", "ff", 125)]
    rows = table((PAGES / "tiskew_a21oilc_1.rst").read_text(), "Hold time of the undriven output")
    for corner, folder, name, temp in runs:
        figures = sim_figures(BUILD / folder, "hold", name, names, temp=temp)
        assert row(rows, corner)[1:] == [ds.fixed(figures[figure]) for figure in names], corner


def test_committed_pictures_reach_the_build():
    pages = sorted(PAGES.glob("tiskew_*.rst"))
    assert pages, "doc/datasheets holds no cell page"
    for page in pages:
        images = re.findall(r"^\.\. image:: (\S+)$", page.read_text(), re.M)
        assert images == [f"../../build/datasheets/img/{page.stem}.png"], page.name
        assert not list(PAGES.glob("*.png")), "a layout picture is committed"
