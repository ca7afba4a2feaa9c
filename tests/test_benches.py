# ============================================================================
# test_benches.py   skew, trip and edges benches and their post scripts
# ============================================================================

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from char import spice
from char.cells import CELLS, Cell, arcs, cell_named, vectors
from char.drive import DriveError, Skew, current_names, skew, worst_vector
from char.edges import (EdgeError, Margin, delay_name, delay_names, fast_edge, margins,
                        smallest_margin)
from char.figures import FigureError, parse_figures, sim_figures
from char.liberty import read_liberty, timing_table
from char.netlist import read_netlist

ROOT      = Path(__file__).resolve().parents[1]
BENCHES   = ROOT / "benches"
EXTRACTED = ROOT / "build" / "extracted"

NAND2 = Cell("tiskew_nand2h_1", ("A", "B"), lambda a, b: not (a and b), kit="sg13g2_nand2_1")
A21OI = Cell("tiskew_a21oilc_1", ("A1", "A2", "B1"),
             lambda a1, a2, b1: None if (a1 and not a2 and not b1) else not ((a1 and a2) or b1),
             kit="sg13g2_a21oi_1")


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_script(name, run_dir, cells_dir):
    return subprocess.run([sys.executable, str(BENCHES / f"{name}.py"), str(run_dir),
                           "--cells", str(cells_dir)], capture_output=True, text=True, timeout=60)


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"missing {path}, run 'make extract' first"
    return path


def short_of(cell):
    return cell.removeprefix("tiskew_").removeprefix("sg13g2_")


# ---------------------------------------------------------------- vectors and arcs
def test_inverter_vectors_and_arc():
    cell = cell_named("invh_1")
    assert (vectors(cell, "pd"), vectors(cell, "pu")) == ([(1,)], [(0,)])
    assert [arc.label for arc in arcs(cell)] == ["a"]


def test_nand2_vectors_and_arcs():
    assert vectors(NAND2, "pd") == [(1, 1)]
    assert vectors(NAND2, "pu") == [(0, 0), (0, 1), (1, 0)]
    assert [arc.label for arc in arcs(NAND2)] == ["a_1", "b_1"]


def test_floating_vector_turns_on_neither_network():
    assert (1, 0, 0) not in vectors(A21OI, "pd") + vectors(A21OI, "pu")
    assert len(vectors(A21OI, "pd")) + len(vectors(A21OI, "pu")) == 7
    assert [arc.label for arc in arcs(A21OI) if arc.pin == "B1"] == ["b1_00", "b1_01"]


def test_unskewed_pin_has_no_arc():
    ntp = Cell("tiskew_ntpinv_1", ("CLK", "A"), lambda clk, a: not (clk and a),
               kit="sg13g2_nand2_1", unskewed=("CLK",))
    assert [arc.label for arc in arcs(ntp)] == ["a_1"]


def test_unknown_network_and_cell():
    with pytest.raises(ValueError, match="unknown network"):
        vectors(NAND2, "pz")
    with pytest.raises(KeyError, match="no cell nokit_inv_1"):
        cell_named("nokit_inv_1")


# ---------------------------------------------------------------- pickers
@pytest.mark.parametrize("currents, expected", [({"01": 80.0, "10": 95.0}, ("01", 80.0)),
                                                ({"01": 95.0, "10": 80.0}, ("10", 80.0))])
def test_worst_vector_is_the_smallest_current(currents, expected):
    assert worst_vector(currents) == expected


def test_worst_vector_of_nothing():
    with pytest.raises(DriveError, match="no input vector"):
        worst_vector({})


@pytest.mark.parametrize("first, second, arc", [(60.0, 40.0, "b_1"), (40.0, 60.0, "a_1")])
def test_smallest_margin_over_arcs(first, second, arc):
    found = [Margin("nand2h_1", "a_1", 50.0, 50.0 + first), Margin("nand2h_1", "b_1", 50.0, 50.0 + second)]
    assert smallest_margin(found).arc == arc


def test_smallest_margin_of_nothing():
    with pytest.raises(EdgeError, match="no skewed arc"):
        smallest_margin([])


# ---------------------------------------------------------------- figures at the limits
@pytest.mark.parametrize("pd, pu, declared", [(110.25, 400.0, 0.25), (89.75, 400.0, 0.25),
                                              (441.0, 100.0, 4.0), (359.0, 100.0, 4.0)])
def test_skew_error_just_past_ten_percent(pd, pu, declared):
    assert Skew("cell", "1", pd, "0", pu, declared).error_pct == pytest.approx(10.25)


def test_skew_from_worst_vectors():
    figures = {"nand2h_1_pd_11_ua": 100.0, "nand2h_1_pu_00_ua": 900.0,
               "nand2h_1_pu_01_ua": 400.0, "nand2h_1_pu_10_ua": 420.0}
    result = skew(NAND2, figures, 0.25)
    assert (result.pu_vector, result.pu_ua, result.measured, result.error_pct) == ("01", 400.0, 0.25, 0.0)


def test_skew_with_a_dead_network():
    figures = {"invh_1_pd_1_ua": 117.0, "invh_1_pu_0_ua": 0.0}
    with pytest.raises(DriveError, match="pu current 0 uA"):
        skew(cell_named("invh_1"), figures, 0.25)


def test_margin_just_below_zero():
    figures = {"invh_1_a_rise_ps": 70.0, "invh_1_a_fall_ps": 69.9}
    (margin,) = margins(cell_named("invh_1"), figures, 0.25)
    assert margin.margin_ps == pytest.approx(-0.1)


@pytest.mark.parametrize("declared, edge", [(0.25, "rise"), (4.0, "fall"), (0.99, "rise"), (1.01, "fall")])
def test_fast_edge_follows_the_skew(declared, edge):
    assert fast_edge(declared) == edge


def test_unit_skew_has_no_fast_edge():
    with pytest.raises(EdgeError, match="favours neither edge"):
        fast_edge(1.0)


# ---------------------------------------------------------------- figure lines
def test_figure_lines():
    text = "Doing analysis at TEMP = 25.000000\nq   =  -4.8e-15 from= 0\n  x_ua = 1.5e+02\ny_ps=-3\n"
    assert parse_figures(text, ["x_ua", "y_ps"]) == {"x_ua": 150.0, "y_ps": -3.0}


@pytest.mark.parametrize("text, words", [
    ("x_ua = 1.0\n",               "no line 'y_ps = number'"),
    ("x_ua = 1.0\ny_ps = 2.0x\n",  "garbled figure line 'y_ps = 2.0x'"),
    ("x_ua = 1.0\ny_ps = nan\n",   "garbled figure line"),
    ("x_ua = 1.0\ny_ps = inf\n",   "garbled figure line"),
    ("x_ua = 1.0\ny_ps =\n",       "garbled figure line"),
    ("x_ua = 1\ny_ps = 2\nx_ua = 3\n", "x_ua printed twice, 1 and 3"),
])
def test_garbled_figure_lines(text, words):
    with pytest.raises(FigureError, match=re.escape(words)):
        parse_figures(text, ["x_ua", "y_ps"])


# ---------------------------------------------------------------- signoff sim runs
def sim_run(tmp_path, folder, log=None, post=None):
    run = tmp_path / "spec" / "supply" / folder
    run.mkdir(parents=True)
    if log is not None:
        (run / "run.log").write_text(log)
    if post is not None:
        (run / "post.log").write_text(post)
    return tmp_path


def test_sim_figures_from_the_deck_and_the_post_script(tmp_path):
    out = sim_run(tmp_path, "ff_temp_125.0", "Doing analysis at TEMP = 125\nx_ua = 1.5\n", "y_ps = -3\n")
    assert sim_figures(out, "supply", "ff", ["x_ua", "y_ps"], temp=125) == {"x_ua": 1.5, "y_ps": -3.0}


@pytest.mark.parametrize("folder, log, post, words", [
    ("tt", None, None,                "no run of bench supply at tt"),
    ("ff", "x_ua = 1.5\n", None,      "no run of bench supply at tt"),
    ("tt", "x_ua = 1.5\n", None,      "no line 'y_ps = number'"),
    ("tt", "x_ua = 1.5\n", "y_ps = 3x\n", "garbled figure line 'y_ps = 3x'"),
    ("tt", "x_ua = 1.5\n", "x_ua = 2\ny_ps = 1\n", "x_ua printed twice, 1.5 and 2"),
])
def test_sim_figures_refuse(tmp_path, folder, log, post, words):
    out = sim_run(tmp_path, folder, log, post)
    with pytest.raises(FigureError, match=re.escape(words)):
        sim_figures(out, "supply", "tt", ["x_ua", "y_ps"])


# ---------------------------------------------------------------- post scripts
SKEW_LOG = """\
invh_1_pd_1_ua = 117.0
invh_1_pu_0_ua = 468.0
invl_1_pd_1_ua = 290.0
invl_1_pu_0_ua = 72.5
nand2h_1_pd_11_ua = 61.0
nand2h_1_pu_00_ua = 490.0
nand2h_1_pu_01_ua = 244.0
nand2h_1_pu_10_ua = 245.0
nor2l_1_pd_01_ua = 290.0
nor2l_1_pd_10_ua = 291.0
nor2l_1_pd_11_ua = 580.0
nor2l_1_pu_00_ua = 72.5
invh_4_pd_1_ua = 246.0
invh_4_pu_0_ua = 960.0
invl_4_pd_1_ua = 1140.0
invl_4_pu_0_ua = 300.0
a21oil_1_pd_001_ua = 290.0
a21oil_1_pd_011_ua = 290.0
a21oil_1_pd_101_ua = 291.0
a21oil_1_pd_110_ua = 152.0
a21oil_1_pd_111_ua = 444.0
a21oil_1_pu_000_ua = 52.0
a21oil_1_pu_010_ua = 38.0
a21oil_1_pu_100_ua = 38.5
a21oilc_1_pd_001_ua = 290.0
a21oilc_1_pd_011_ua = 290.0
a21oilc_1_pd_101_ua = 291.0
a21oilc_1_pd_110_ua = 168.0
a21oilc_1_pd_111_ua = 444.0
a21oilc_1_pu_000_ua = 44.0
a21oilc_1_pu_010_ua = 40.0
"""

EDGES_LOG = """\
invh_1_a_fall_ps = 152.4
invh_1_a_rise_ps = 68.5
invl_1_a_fall_ps = 68.5
invl_1_a_rise_ps = 144.8
nand2h_1_a_1_fall_ps = 191.7
nand2h_1_a_1_rise_ps = 81.7
nand2h_1_b_1_fall_ps = 196.6
nand2h_1_b_1_rise_ps = 83.0
nor2l_1_a_0_fall_ps = 80.5
nor2l_1_a_0_rise_ps = 172.5
nor2l_1_b_0_fall_ps = 79.0
nor2l_1_b_0_rise_ps = 170.6
invh_4_a_fall_ps = 120.0
invh_4_a_rise_ps = 45.5
invl_4_a_fall_ps = 42.0
invl_4_a_rise_ps = 118.0
a21oil_1_a1_10_fall_ps = 92.1
a21oil_1_a1_10_rise_ps = 245.7
a21oil_1_a2_10_fall_ps = 95.4
a21oil_1_a2_10_rise_ps = 271.4
a21oil_1_b1_00_fall_ps = 70.8
a21oil_1_b1_00_rise_ps = 188.0
a21oil_1_b1_01_fall_ps = 70.9
a21oil_1_b1_01_rise_ps = 237.5
a21oil_1_b1_10_fall_ps = 71.2
a21oil_1_b1_10_rise_ps = 269.5
a21oilc_1_a1_10_fall_ps = 91.4
a21oilc_1_a1_10_rise_ps = 242.5
a21oilc_1_b1_00_fall_ps = 70.9
a21oilc_1_b1_00_rise_ps = 238.1
a21oilc_1_b1_01_fall_ps = 70.9
a21oilc_1_b1_01_rise_ps = 229.0
"""

POSTS = {"skew_post": SKEW_LOG, "edges_post": EDGES_LOG}


@pytest.fixture
def cells_dir(tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    for cell in CELLS:
        shutil.copy(ROOT / "cells" / f"{cell.name}.spice", folder)
    return folder


def write_log(tmp_path, text):
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    (run_dir / "run.log").write_text(text)
    return run_dir


# The drive-4 inverters sit off their declared skew: 246 / 960 = 0.25625 is
# 2.5% above 0.25, and 1140 / 300 = 3.8 is 5% below 4. The AND-NOR cells take
# the A1-A2 stack and the weakest pull-up vector: 152 / 38 = 4 for
# tiskew_a21oil_1, and 168 / 40 = 4.2, 5% above 4, for tiskew_a21oilc_1.
def test_skew_post_hand_figures(tmp_path, cells_dir):
    result = run_script("skew_post", write_log(tmp_path, SKEW_LOG), cells_dir)
    assert result.returncode == 0, result.stderr
    names = ["invh_1_skew", "invh_1_error_pct", "invl_1_skew", "invl_1_error_pct",
             "nand2h_1_pu_ua", "nand2h_1_skew", "nor2l_1_pd_ua", "nor2l_1_error_pct",
             "invh_4_skew", "invh_4_error_pct", "invl_4_pu_ua", "invl_4_skew", "invl_4_error_pct",
             "a21oil_1_pd_ua", "a21oil_1_pu_ua", "a21oil_1_skew", "a21oil_1_error_pct",
             "a21oilc_1_pd_ua", "a21oilc_1_pu_ua", "a21oilc_1_skew", "a21oilc_1_error_pct"]
    assert parse_figures(result.stdout, names) == pytest.approx(
        {"invh_1_skew": 0.25, "invh_1_error_pct": 0.0, "invl_1_skew": 4.0, "invl_1_error_pct": 0.0,
         "nand2h_1_pu_ua": 244.0, "nand2h_1_skew": 0.25, "nor2l_1_pd_ua": 290.0, "nor2l_1_error_pct": 0.0,
         "invh_4_skew": 0.25625, "invh_4_error_pct": 2.5, "invl_4_pu_ua": 300.0, "invl_4_skew": 3.8,
         "invl_4_error_pct": 5.0,
         "a21oil_1_pd_ua": 152.0, "a21oil_1_pu_ua": 38.0, "a21oil_1_skew": 4.0, "a21oil_1_error_pct": 0.0,
         "a21oilc_1_pd_ua": 168.0, "a21oilc_1_pu_ua": 40.0, "a21oilc_1_skew": 4.2,
         "a21oilc_1_error_pct": 5.0})


# Nothing drives tiskew_a21oilc_1 in state 100, so a current printed for it
# must neither be asked for nor taken as the weakest pull-up.
def test_skew_post_leaves_out_the_undriven_state(tmp_path, cells_dir):
    result = run_script("skew_post", write_log(tmp_path, SKEW_LOG + "a21oilc_1_pu_100_ua = 0.0\n"), cells_dir)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout, ["a21oilc_1_pu_ua"]) == {"a21oilc_1_pu_ua": 40.0}


def test_edges_post_hand_figures(tmp_path, cells_dir):
    result = run_script("edges_post", write_log(tmp_path, EDGES_LOG), cells_dir)
    assert result.returncode == 0, result.stderr
    names = ["invh_1_margin_ps", "invl_1_margin_ps", "nand2h_1_margin_ps", "nor2l_1_margin_ps",
             "invh_4_margin_ps", "invl_4_margin_ps", "a21oil_1_margin_ps", "a21oil_1_a2_10_margin_ps",
             "a21oilc_1_margin_ps", "a21oilc_1_b1_00_margin_ps"]
    assert parse_figures(result.stdout, names) == pytest.approx(
        {"invh_1_margin_ps": 83.9, "invl_1_margin_ps": 76.3, "nand2h_1_margin_ps": 110.0,
         "nor2l_1_margin_ps": 91.6, "invh_4_margin_ps": 74.5, "invl_4_margin_ps": 76.0,
         "a21oil_1_margin_ps": 117.2, "a21oil_1_a2_10_margin_ps": 176.0,
         "a21oilc_1_margin_ps": 151.1, "a21oilc_1_b1_00_margin_ps": 167.2})


def test_edges_post_reads_the_fast_edge_from_the_skew_line(tmp_path, cells_dir):
    path = cells_dir / "tiskew_invh_1.spice"
    path.write_text(path.read_text().replace("* skew 0.25", "* skew 4"))
    result = run_script("edges_post", write_log(tmp_path, EDGES_LOG), cells_dir)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout, ["invh_1_margin_ps"]) == pytest.approx({"invh_1_margin_ps": -83.9})


@pytest.mark.parametrize("script", sorted(POSTS))
@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("invl_1", "invx_1"),                      "no line 'invl_1_"),
    (lambda text: re.sub(r"(invl_1_\w+ = )\S+", r"\g<1>1.2.3", text, 1), "garbled figure line"),
    (lambda text: re.sub(r"(invl_1_\w+ = )\S+", r"\g<1>nan", text, 1),   "garbled figure line"),
])
def test_post_bad_figure_line(tmp_path, cells_dir, script, change, words):
    result = run_script(script, write_log(tmp_path, change(POSTS[script])), cells_dir)
    assert result.returncode != 0 and words in result.stderr, result.stderr
    assert result.stdout == ""


# One figure of each AND-NOR cell left out of the log
MISSING = {"skew_post": ("a21oil_1_pu_100_ua", "a21oilc_1_pd_110_ua"),
           "edges_post": ("a21oil_1_b1_10_rise_ps", "a21oilc_1_a1_10_fall_ps")}


@pytest.mark.parametrize("script, name", [(script, name) for script in sorted(MISSING) for name in MISSING[script]])
def test_post_without_a_figure_of_a_new_cell(tmp_path, cells_dir, script, name):
    text = re.sub(rf"^{name} = .*\n", "", POSTS[script], flags=re.M)
    assert text != POSTS[script]
    result = run_script(script, write_log(tmp_path, text), cells_dir)
    assert result.returncode != 0 and f"no line '{name} = number'" in result.stderr, result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("script", sorted(POSTS))
@pytest.mark.parametrize("new, words", [("", "no '* skew' line"),
                                        ("* skew four", "garbled skew value 'four'"),
                                        ("* skew 4\n* skew 4", "more than one skew line")])
def test_post_bad_skew_line(tmp_path, cells_dir, script, new, words):
    path = cells_dir / "tiskew_invl_1.spice"
    path.write_text(path.read_text().replace("* skew 4", new, 1))
    result = run_script(script, write_log(tmp_path, POSTS[script]), cells_dir)
    assert result.returncode != 0 and words in result.stderr, result.stderr


@pytest.mark.parametrize("script", sorted(POSTS))
def test_post_without_a_log(tmp_path, cells_dir, script):
    result = run_script(script, tmp_path, cells_dir)
    assert result.returncode != 0 and "cannot read" in result.stderr, result.stderr


@pytest.mark.parametrize("script", sorted(POSTS))
def test_post_without_a_netlist(tmp_path, cells_dir, script):
    (cells_dir / "tiskew_invh_1.spice").unlink()
    result = run_script(script, write_log(tmp_path, POSTS[script]), cells_dir)
    assert result.returncode != 0 and "cannot read" in result.stderr, result.stderr


def test_posts_take_multi_input_cells(tmp_path):
    cells_dir = tmp_path / "cells"
    cells_dir.mkdir()
    (cells_dir / "tiskew_nand2h_1.spice").write_text(
        ".subckt tiskew_nand2h_1 Y A B VDD VSS\n* skew 0.25\n"
        "XN0 Y A n VSS sg13_lv_nmos w=0.30u l=0.13u\nXN1 n B VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n"
        "XP0 Y A VDD VDD sg13_lv_pmos w=1.10u l=0.13u\nXP1 Y B VDD VDD sg13_lv_pmos w=1.10u l=0.13u\n.ends\n")
    run_dir = write_log(tmp_path, "nand2h_1_pd_11_ua = 61.0\nnand2h_1_pu_00_ua = 470.0\n"
                                  "nand2h_1_pu_01_ua = 244.0\nnand2h_1_pu_10_ua = 250.0\n"
                                  "nand2h_1_a_1_fall_ps = 150.0\nnand2h_1_a_1_rise_ps = 60.0\n"
                                  "nand2h_1_b_1_fall_ps = 140.0\nnand2h_1_b_1_rise_ps = 70.0\n")
    skewed = load_script("skew_post").post(run_dir, cells_dir, cells=(NAND2,))
    edges = load_script("edges_post").post(run_dir, cells_dir, cells=(NAND2,))
    assert skewed["nand2h_1_pu_ua"] == 244.0 and skewed["nand2h_1_skew"] == pytest.approx(0.25)
    assert edges["nand2h_1_margin_ps"] == pytest.approx(70.0)


# ---------------------------------------------------------------- ngspice runs
def test_bench_deck_needs_a_title():
    with pytest.raises(spice.SpiceError, match="title line"):
        spice.bench_deck(".param x = 1\nVDD vdd 0 {vdd}\n", [])


def test_bench_deck_takes_the_header_under_the_title():
    deck = spice.bench_deck("Title\nVDD vdd 0 {vdd}\n", [])
    assert deck.splitlines()[0] == "Title" and ".param vdd=1.2" in deck.splitlines()[1:5]


def test_failed_run_is_an_error(tmp_path):
    deck = "Missing cell\nX1 y a vdd 0 nokit_inv_1\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="ngspice failed on run.sp"):
        spice.run(deck, tmp_path)


# ---------------------------------------------------------------- deck instances
# A drive-1 and a drive-4 kit inverter give the same DC figures, so a fixture
# wired to the wrong one would pass the second simulations below. Each
# instance must be of the cell that its name carries, and each cell must be in
# the deck.
LOAD_CELL = "sg13g2_inv_1"


def deck_instances(bench):
    found = []
    for line in (BENCHES / f"{bench}.sp").read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].upper().startswith("X"):
            found.append((tokens[0].upper(), tokens[-1]))
    return found


def named_cell(instance, cells):
    """The cell whose short name follows the instance's prefix, the longest that fits."""
    stem = re.sub(r"^X(K_|LD_)?", "", instance)
    fits = [cell for cell in cells if re.match(rf"{re.escape(short_of(cell).upper())}(_|$)", stem)]
    assert fits, f"{instance} carries no cell name"
    return max(fits, key=len)


def bench_members(bench):
    if bench == "trip":
        inverters = [cell for cell in CELLS if len(cell.inputs) == 1]
        return [cell.name for cell in inverters] + sorted({cell.kit for cell in inverters})
    return [cell.name for cell in CELLS] + sorted({cell.kit for cell in CELLS})


@pytest.mark.parametrize("bench", ["skew", "trip", "edges", "supply"])
def test_deck_instances_are_the_cells_they_name(bench):
    members = bench_members(bench)
    seen = set()
    for instance, cell in deck_instances(bench):
        if instance.startswith("XLD_"):
            assert cell == LOAD_CELL, f"{bench}.sp: load {instance} is {cell}"
            continue
        expected = named_cell(instance, members)
        assert cell == expected, f"{bench}.sp: {instance} is {cell}, its name gives {expected}"
        seen.add(expected)
    assert seen == set(members), f"{bench}.sp lacks {sorted(set(members) - seen)}"


@pytest.mark.parametrize("cell", [cell for cell in CELLS if len(cell.inputs) == 1], ids=lambda cell: cell.short)
def test_trip_figure_against_its_own_kit_inverter(cell):
    text = (BENCHES / "trip.sp").read_text()
    short, kit = cell.short, short_of(cell.kit)
    above = short.split("_")[0].endswith("h")
    figure = f"{short}_above_kit_mv" if above else f"{short}_below_kit_mv"
    expected = (f"{short}_trip_mv - {kit}_trip_mv" if above else f"{kit}_trip_mv - {short}_trip_mv")
    lines = re.findall(rf"^let {figure}\s*=\s*(.+?)\s*$", text, re.M)
    assert lines == [expected], lines
    assert re.search(rf"^X\w+\s+{kit}\s+a\s+vdd\s+0\s+{cell.kit}$", text, re.M | re.I)


# ---------------------------------------------------------------- benches at tt
def bench_figures(tmp_path_factory, bench, cells, post=None):
    work = tmp_path_factory.mktemp(bench)
    deck = spice.bench_deck((BENCHES / f"{bench}.sp").read_text(), [extracted(cell) for cell in cells])
    output = spice.run(deck, work)
    if post is None:
        return output
    result = run_script(post, work, ROOT / "cells")
    assert result.returncode == 0, result.stderr
    return output + result.stdout


def bench_cells():
    """Every cell of the table and its nearest kit cell, which the benches print beside it."""
    return [cell.name for cell in CELLS] + sorted({cell.kit for cell in CELLS})


@pytest.fixture(scope="module")
def skew_bench(tmp_path_factory):
    return bench_figures(tmp_path_factory, "skew", bench_cells(), "skew_post")


@pytest.fixture(scope="module")
def trip_bench(tmp_path_factory):
    inverters = [cell.name for cell in CELLS if len(cell.inputs) == 1]
    kits = sorted({cell_named(name).kit for name in inverters})
    return bench_figures(tmp_path_factory, "trip", inverters + kits)


@pytest.fixture(scope="module")
def edges_bench(tmp_path_factory):
    return bench_figures(tmp_path_factory, "edges", bench_cells(), "edges_post")


def test_benches_print_every_figure(skew_bench, edges_bench):
    parse_figures(skew_bench, current_names(CELLS) + [f"{cell.short}_error_pct" for cell in CELLS])
    parse_figures(edges_bench, delay_names(CELLS) + [f"{cell.short}_margin_ps" for cell in CELLS])


# ---------------------------------------------------------------- skew, second method
# Each network current is read at the cell's own supply source at the end of a
# DC sweep of the output, where the bench reads it at the source holding Y.
SUPPLY_DECK = """\
Tiskew drive currents at the supply sources
{header}
VOUT y 0 0
VHIGH high 0 {vdd}
{fixtures}
.control
set num_threads=1
dc vout 0 {vdd} {step}
{prints}
.endc
.end
"""


@pytest.fixture(scope="module")
def supply_currents(tmp_path_factory):
    vdd = spice.TT.vdd
    fixtures, prints, names = [], [], []
    for cell in CELLS:
        for network in ("pd", "pu"):
            for bits in vectors(cell, network):
                name = f"{cell.short}_{network}_{''.join(map(str, bits))}"
                nodes = " ".join("high" if bit else "0" for bit in bits)
                fixtures += [f"X{name} y {nodes} vdd_{name} vss_{name} {cell.name}",
                             f"VDD_{name} vdd_{name} 0 {vdd}",
                             f"VSS_{name} vss_{name} 0 0"]
                # pull-down at Y = VDD (last point), pull-up at Y = VSS (first point)
                source, point, sign = ("vss", 2, 1) if network == "pd" else ("vdd", 0, -1)
                prints.append(f"let {name}_ua = {sign} * i({source}_{name})[{point}] * 1e6")
                prints.append(f"print {name}_ua")
                names.append(f"{name}_ua")
    deck = SUPPLY_DECK.format(header=spice.header(spice.TT, [extracted(cell.name) for cell in CELLS]),
                              vdd=vdd, step=vdd / 2, fixtures="\n".join(fixtures),
                              prints="\n".join(prints))
    return parse_figures(spice.run(deck, tmp_path_factory.mktemp("supply")), names)


@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.short)
def test_skew_against_supply_currents(skew_bench, supply_currents, cell):
    short = cell.short
    bench = parse_figures(skew_bench, [f"{short}_pd_ua", f"{short}_pu_ua", f"{short}_skew",
                                       f"{short}_error_pct"])
    worst = {network: min(value for name, value in supply_currents.items()
                          if name.startswith(f"{short}_{network}_")) for network in ("pd", "pu")}
    assert bench[f"{short}_pd_ua"] == pytest.approx(worst["pd"], rel=0.005)
    assert bench[f"{short}_pu_ua"] == pytest.approx(worst["pu"], rel=0.005)

    declared = read_netlist(ROOT / "cells" / f"{cell.name}.spice").skew
    measured = worst["pd"] / worst["pu"]
    assert bench[f"{short}_skew"] == pytest.approx(measured, rel=0.005)
    assert bench[f"{short}_error_pct"] == pytest.approx(100 * abs(measured / declared - 1), abs=0.1)


# ---------------------------------------------------------------- trip, second method
# An inverter with its input tied to its output settles at its trip point.
@pytest.fixture(scope="module")
def self_biased(tmp_path_factory):
    inverters = [cell for cell in CELLS if len(cell.inputs) == 1]
    kits = sorted({cell.kit for cell in inverters})
    names = [cell.name for cell in inverters] + kits
    fixtures = [f"X{short_of(name)} {short_of(name)} {short_of(name)} vdd 0 {name}" for name in names]
    prints = [f"let {short_of(name)}_trip_mv = v({short_of(name)}) * 1000\nprint {short_of(name)}_trip_mv"
              for name in names]
    deck = "\n".join(["Tiskew trip points of self-biased inverters",
                      spice.header(spice.TT, [extracted(name) for name in names]),
                      "VDD vdd 0 {vdd}", *fixtures,
                      ".control", "set num_threads=1", "op", *prints, ".endc", ".end", ""])
    output = spice.run(deck, tmp_path_factory.mktemp("trip"))
    return parse_figures(output, [f"{short_of(name)}_trip_mv" for name in names])


@pytest.mark.parametrize("cell", [cell for cell in CELLS if len(cell.inputs) == 1], ids=lambda cell: cell.short)
def test_trip_against_self_biased_inverters(trip_bench, self_biased, cell):
    short, kit = cell.short, short_of(cell.kit)
    above = cell.short.split("_")[0].endswith("h")
    figure = f"{short}_above_kit_mv" if above else f"{short}_below_kit_mv"
    bench = parse_figures(trip_bench, [f"{short}_trip_mv", f"{kit}_trip_mv", figure])
    assert bench[f"{short}_trip_mv"] == pytest.approx(self_biased[f"{short}_trip_mv"], abs=1.0)
    assert bench[f"{kit}_trip_mv"] == pytest.approx(self_biased[f"{kit}_trip_mv"], abs=1.0)

    difference = self_biased[f"{short}_trip_mv"] - self_biased[f"{kit}_trip_mv"]
    assert bench[figure] == pytest.approx(difference if above else -difference, abs=2.0)


# ---------------------------------------------------------------- edges, second method
# The input is a PULSE source, the input capacitance comes from the charge returned
# on the falling swing, and the delays are interpolated here from written waveforms.
EDGE_DECK = """\
Tiskew arc {name}, {purpose}
{header}
VDD vdd 0 {vdd}
VA a 0 PULSE(0 {vdd} 200p {ramp}p {ramp}p 1.2n 3n)
XDUT y {inputs} vdd 0 {cell}
CL y 0 {load}f
.control
set num_threads=1
set wr_singlescale
tran 0.5p 3n 0 0.5p
wrdata {data} v(a) v(y) i(va)
.endc
.end
"""


def crossing(times, values, level, rising, after=0.0):
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        low, high = values[index - 1], values[index]
        if (low < level <= high) if rising else (low > level >= high):
            share = (level - low) / (high - low)
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} V")


def edge_run(work, cell, arc, load_ff, purpose):
    vdd = spice.TT.vdd
    levels = dict(arc.side)
    inputs = " ".join("a" if pin == arc.pin else ("vdd" if levels[pin] else "0") for pin in cell.inputs)
    data = work / f"{purpose}.txt"
    deck = EDGE_DECK.format(name=f"{cell.short} {arc.label}", purpose=purpose,
                            header=spice.header(spice.TT, [extracted(cell.name)]), vdd=vdd,
                            ramp=96.6 / 0.6, inputs=inputs, cell=cell.name, load=load_ff, data=data)
    spice.run(deck, work, purpose)
    rows = [[float(value) for value in line.split()] for line in data.read_text().splitlines() if line.strip()]
    return [row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows], [row[3] for row in rows]


# The stack node of tiskew_invh_1 starts at its leakage level (43 mV at tt) and
# is left at -226 mV once both NMOS are off, so the falling swing returns less
# charge than the rising swing draws.
CIN_FALLING_MISS = pytest.mark.xfail(strict=True, reason=(
    "listed miss plan:miss:invh_1_cin_falling_swing in signoff/pending: the charge returned on "
    "the falling swing gives 2.773 fF against 2.839 fF drawn on the rising swing (2.3%), "
    "because tiskew_invh_1's stack node is left below VSS"))


# The same holds for the node between the A1 and A2 NMOS of tiskew_a21oil_1
# on its A2 arc.
STACK_FALLING_MISS = pytest.mark.xfail(strict=True, reason=(
    "listed miss plan:miss:a21oil_1_cin_falling_swing in signoff/pending: the charge returned on "
    "A2's falling swing gives 2.141 fF against 2.198 fF drawn on the rising swing (2.6%), because "
    "the node between the A1 and A2 NMOS is left short of its starting level"))
CIN_MISSES = {"invh_1": CIN_FALLING_MISS, "a21oil_1": STACK_FALLING_MISS}


@pytest.mark.parametrize("cell", [pytest.param(cell, marks=CIN_MISSES[cell.short], id=cell.short)
                                  if cell.short in CIN_MISSES else pytest.param(cell, id=cell.short)
                                  for cell in CELLS])
def test_input_capacitance_against_a_second_transient(tmp_path, edges_bench, cell):
    vdd = spice.TT.vdd
    for arc in arcs(cell):
        times, _, _, current = edge_run(tmp_path, cell, arc, 0.001, f"cin_{arc.label}")
        # charge returned to the source from the start of the falling swing to the end
        charge = sum(0.5 * (current[i] + current[i - 1]) * (times[i] - times[i - 1])
                     for i in range(1, len(times)) if times[i - 1] >= 1.4e-9)
        cin_ff = charge / vdd * 1e15
        names = [f"{cell.short}_{arc.label}_cin_ff", f"{cell.short}_{arc.label}_load_ff"]
        bench = parse_figures(edges_bench, names)
        assert bench[names[1]] == pytest.approx(4 * bench[names[0]], rel=1e-4)
        assert cin_ff == pytest.approx(bench[names[0]], rel=0.02)


# The delays are taken at the load that the bench prints, which the test above
# holds to four times the input capacitance.
@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.short)
def test_edges_against_a_second_transient(tmp_path, edges_bench, cell):
    half = spice.TT.vdd / 2
    fast = "rise" if cell.short.split("_")[0].endswith("h") else "fall"
    found = []
    for arc in arcs(cell):
        name = f"{cell.short}_{arc.label}_load_ff"
        load_ff = parse_figures(edges_bench, [name])[name]
        times, a, y, _ = edge_run(tmp_path, cell, arc, load_ff, f"delay_{arc.label}")
        rise_in = crossing(times, a, half, True)
        fall_in = crossing(times, a, half, False, rise_in)
        delays = {"fall": crossing(times, y, half, False, rise_in) - rise_in,
                  "rise": crossing(times, y, half, True, fall_in) - fall_in}
        delays = {edge: value * 1e12 for edge, value in delays.items()}
        for edge in ("rise", "fall"):
            name = delay_name(cell, arc, edge)
            assert parse_figures(edges_bench, [name])[name] == pytest.approx(delays[edge], rel=0.02, abs=0.5)
        slow = "fall" if fast == "rise" else "rise"
        found.append(delays[slow] - delays[fast])

    margin = parse_figures(edges_bench, [f"{cell.short}_margin_ps"])[f"{cell.short}_margin_ps"]
    assert margin > 0
    assert margin == pytest.approx(min(found), rel=0.03, abs=1.0)


# ---------------------------------------------------------------- reference delays, second method
# The characteriser's tt tables hold the same arcs at the reference point, from
# a session of its own with the side inputs as sources.
REFERENCE_SLEW_NS = 0.0966
REFERENCE_LOAD_PF = 0.0234


# A table holds the slowest side state of its pin, so where a pin switches Y in
# several side states the slowest of them is held to the table and none of
# them may be slower.
@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.short)
def test_reference_delays_against_the_tt_liberty(edges_bench, cell):
    library = read_liberty(ROOT / "lib" / "tiskew_tt.lib")
    for pin in dict.fromkeys(arc.pin for arc in arcs(cell)):
        for edge in ("rise", "fall"):
            names = [f"{cell.short}_{arc.label}_ref_{edge}_ps" for arc in arcs(cell) if arc.pin == pin]
            bench = parse_figures(edges_bench, names)
            table = timing_table(library, cell.name, "Y", pin, f"cell_{edge}")
            expected = table.at(REFERENCE_SLEW_NS, REFERENCE_LOAD_PF) * 1e3
            slowest = max(bench, key=bench.get)
            assert bench[slowest] == pytest.approx(expected, rel=0.02, abs=1.0), \
                f"{slowest}: Liberty {expected:.1f} ps"
