# ============================================================================
# test_supply.py   supply bench, its post script and second runs
# ============================================================================

import dataclasses
import importlib.util
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from char import spice
from char.cells import CELLS, arcs, cell_named
from char.characterise import read_corners, slowest
from char.figures import FigureError, parse_figures, sim_figures
from char.logic import THREE_STATE
from char.liberty import attribute, group, groups, power_table, read_liberty, timing_table
from char.logic import switch_level
from char.netlist import logical_lines, parse_device, parse_value

ROOT     = Path(__file__).resolve().parents[1]
BENCHES  = ROOT / "benches"
DECK     = BENCHES / "supply.sp"
BUILT    = ROOT / "build" / "datasheets" / "supply"
HOT      = ROOT / "build" / "datasheets" / "supply_hot"
LIMITS   = ROOT / "signoff" / "tiskew.limits.toml"
TT_LIB   = ROOT / "lib" / "tiskew_tt.lib"
KIT_LIB  = (spice.pdk_root() / spice.KIT / "libs.ref" / "sg13g2_stdcell" / "lib"
            / "sg13g2_stdcell_typ_1p20V_25C.lib")

CORNERS   = ("tt", "ss", "ff")
HOT_TEMP  = 125
LOAD_CELL = "sg13g2_inv_1"
FANOUT    = 4

REFERENCE_SLEW_NS = 0.0966
REFERENCE_LOAD_PF = 0.0234

# ---------------------------------------------------------------- bands
# Four inverter inputs take about 6% more charge than four times the kit's pin
# capacitance, because their own outputs swing against them.
CHARGE_BAND = 0.12
# The falling edge draws little, so it is held to a share of the rising charge.
FALL_CHARGE_SHARE = 0.03
# The cell's own drain and wiring capacitance, a stack's inner node and the
# short-circuit current come on top of the load's C dV/dt.
PEAK_BAND = (1.0, 1.35)
# A half-picosecond run of the same fixture: the 1 ps step must agree.
STEP_BAND      = 0.01
STEP_DIDT_BAND = 0.05
# The same devices at the same bias, from the characteriser's operating points.
LIBERTY_LEAK_BAND = 0.005
# The cell's devices one by one at the bias of the state, against the whole cell.
DEVICE_LEAK_BAND = 0.005
# Section 9 of the architecture: tiskew_invl_1 draws 0.39 of sg13g2_inv_1's peak.
INVL_PEAK_SHARE = (0.37, 0.41)


def load_post():
    spec = importlib.util.spec_from_file_location("supply_post", BENCHES / "supply_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_post()
BENCH_CELLS = post.bench_cells()


def run_post(run_dir):
    return subprocess.run([sys.executable, str(BENCHES / "supply_post.py"), str(run_dir)],
                          capture_output=True, text=True, timeout=60)


# ============================================================================
# Post script
# ============================================================================

def hand_figures(**changes):
    """A plausible run.log of the bench: every state's leakage differs from the others."""
    figures = {}
    for number, (short, inputs) in enumerate(BENCH_CELLS.items()):
        for edge, level in (("rise", 99.999), ("fall", 0.001)):
            figures[f"{short}_{edge}_peak_ua"] = 100.0 + number if edge == "rise" else 5.0
            figures[f"{short}_{edge}_charge_fc"] = 18.0 if edge == "rise" else -0.2
            figures[f"{short}_{edge}_didt_ma_ns"] = 3.0 if edge == "rise" else 0.3
            figures[f"{short}_{edge}_end_pct"] = level
        for index, bits in enumerate(post.states(inputs)):
            figures[f"{short}_leak_{bits}_na"] = 0.03 + 0.01 * ((index * 3) % len(post.states(inputs)))
    figures.update(changes)
    return figures


def log_text(figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def write_log(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return tmp_path


def test_bench_cells_are_each_tiskew_cell_and_its_kit_cell():
    assert BENCH_CELLS == {"invh_1": 1, "inv_1": 1, "invl_1": 1, "nand2h_1": 2, "nand2_1": 2,
                           "nor2l_1": 2, "nor2_1": 2, "invh_4": 1, "inv_4": 1, "invl_4": 1,
                           "a21oil_1": 3, "a21oi_1": 3, "a21oilc_1": 3}


def test_states_in_port_order():
    assert post.states(1) == ["0", "1"]
    assert post.states(2) == ["00", "01", "10", "11"]
    assert post.states(3) == ["000", "001", "010", "011", "100", "101", "110", "111"]


def test_post_prints_the_worst_state(tmp_path):
    figures = hand_figures()
    result = run_post(write_log(tmp_path, log_text(figures)))
    assert result.returncode == 0, result.stderr
    names = [f"{short}_leak_na" for short in BENCH_CELLS]
    printed = parse_figures(result.stdout, names)
    for short, inputs in BENCH_CELLS.items():
        states = [figures[f"{short}_leak_{bits}_na"] for bits in post.states(inputs)]
        assert printed[f"{short}_leak_na"] == pytest.approx(max(states))


# Nothing drives tiskew_a21oilc_1's output in state 100, and its leakage there
# counts like that of any other state.
def test_undriven_state_can_be_the_worst(tmp_path):
    result = run_post(write_log(tmp_path, log_text(hand_figures(a21oilc_1_leak_100_na=0.5))))
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout, ["a21oilc_1_leak_na"]) == {"a21oilc_1_leak_na": 0.5}


@pytest.mark.parametrize("values, worst", [((0.04, 0.09), "10"), ((0.09, 0.04), "01")])
def test_worst_leakage_in_either_order(values, worst):
    assert post.worst_leakage({"01": values[0], "10": values[1]}) == worst


@pytest.mark.parametrize("value", [0.0, -0.05])
def test_leakage_must_be_drawn(value):
    with pytest.raises(post.SupplyError, match="where the sources must deliver"):
        post.worst_leakage({"0": 0.03, "1": value})


def test_no_leakage_state():
    with pytest.raises(post.SupplyError, match="no leakage state"):
        post.worst_leakage({})


@pytest.mark.parametrize("edge, level, settled", [
    ("rise", 100 - post.SETTLED_PCT - 0.001, False),
    ("rise", 100 - post.SETTLED_PCT + 0.001, True),
    ("rise", 100 + post.SETTLED_PCT + 0.001, False),
    ("fall", post.SETTLED_PCT + 0.001, False),
    ("fall", post.SETTLED_PCT - 0.001, True),
    ("fall", -post.SETTLED_PCT - 0.001, False),
])
def test_window_end_just_either_side_of_settled(edge, level, settled):
    figures = hand_figures(**{f"invl_1_{edge}_end_pct": level})
    if settled:
        post.check_edges("invl_1", figures)
    else:
        with pytest.raises(post.SupplyError, match=f"end of the {edge} window"):
            post.check_edges("invl_1", figures)


@pytest.mark.parametrize("name, value, words", [
    ("nor2l_1_rise_peak_ua", 0.0, "on the rise edge"),
    ("nor2l_1_fall_peak_ua", -1.0, "on the fall edge"),
    ("nor2l_1_rise_charge_fc", -18.0, "which must charge the load"),
])
def test_supply_that_does_not_deliver(name, value, words):
    with pytest.raises(post.SupplyError, match=words):
        post.check_edges("nor2l_1", hand_figures(**{name: value}))


def test_falling_edge_may_return_charge():
    post.check_edges("invh_1", hand_figures(invh_1_fall_charge_fc=-1.25))


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("nand2_1_leak_10_na", "nand2_1_leak_10"), "no line 'nand2_1_leak_10_na"),
    (lambda text: re.sub(r"(invh_1_rise_end_pct = )\S+", r"\g<1>99.9x", text), "garbled figure line"),
    (lambda text: re.sub(r"(nor2_1_leak_11_na = )\S+", r"\g<1>nan", text), "garbled figure line"),
    (lambda text: text + "inv_1_leak_1_na = 7\n", "inv_1_leak_1_na printed twice"),
    (lambda text: re.sub(r"a21oilc_1_leak_100_na = .*\n", "", text), "no line 'a21oilc_1_leak_100_na"),
    (lambda text: re.sub(r"a21oil_1_rise_peak_ua = .*\n", "", text), "no line 'a21oil_1_rise_peak_ua"),
    (lambda text: re.sub(r"a21oi_1_leak_111_na = .*\n", "", text), "no line 'a21oi_1_leak_111_na"),
])
def test_post_bad_figure_line(tmp_path, change, words):
    result = run_post(write_log(tmp_path, change(log_text(hand_figures()))))
    assert result.returncode != 0 and words in result.stderr, result.stderr
    assert result.stdout == ""


def test_post_without_a_log(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0 and "cannot read" in result.stderr, result.stderr


def test_post_on_an_unsettled_edge(tmp_path):
    result = run_post(write_log(tmp_path, log_text(hand_figures(nand2h_1_rise_end_pct=98.0))))
    assert result.returncode != 0 and "nand2h_1: output at 98% of VDD" in result.stderr, result.stderr


# ============================================================================
# Deck
# ============================================================================

@pytest.fixture(scope="module")
def deck_text():
    return DECK.read_text()


def bench_params(text):
    return dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(.+?)\s*$", text, re.M))


def instances(text):
    """Instance lines of the deck, as (name, nodes, cell)."""
    found = []
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].upper().startswith("X"):
            found.append((tokens[0].upper(), tokens[1:-1], tokens[-1]))
    return found


def full_name(short):
    return next(cell.name if cell.short == short else cell.kit for cell in CELLS
                if short in (cell.short, cell.kit.removeprefix(post.KIT_PREFIX)))


def ports(short):
    cell = next(cell for cell in CELLS if short in (cell.short, cell.kit.removeprefix(post.KIT_PREFIX)))
    return ("Y", *cell.inputs, "VDD", "VSS")


def switched_arc(text, short):
    """The input that the deck's ramp drives and the levels of the others."""
    name = f"X{short.upper()}"
    match = [nodes for instance, nodes, _ in instances(text) if instance == name]
    assert len(match) == 1, f"the deck has {len(match)} instances {name}"
    nodes = dict(zip(ports(short), match[0]))
    pins = ports(short)[1:-2]
    switched = [pin for pin in pins if nodes[pin] == f"a_{short}"]
    assert len(switched) == 1, f"{short}: ramp on {switched}"
    levels = {"hold": 1, "0": 0}
    side = tuple((pin, levels[nodes[pin]]) for pin in pins if pin != switched[0])
    return switched[0], side


def test_ramp_and_step(deck_text):
    params = bench_params(deck_text)
    assert parse_value(params["slew"]) == pytest.approx(REFERENCE_SLEW_NS * 1e-9)
    assert params["ramp"] == "{slew / 0.6}"
    steps = re.findall(r"^tran\s+(\S+)\s+\S+\s+\S+\s+(\S+)", deck_text, re.M)
    assert steps and all(parse_value(step) <= 1e-12 for _, step in steps), steps


@pytest.mark.parametrize("short", BENCH_CELLS)
def test_each_cell_on_its_own_source_with_four_loads(deck_text, short):
    found = instances(deck_text)
    dut = [nodes for name, nodes, cell in found if name == f"X{short.upper()}" and cell == full_name(short)]
    assert len(dut) == 1
    nodes = dict(zip(ports(short), dut[0]))
    assert nodes["VDD"] == f"vdd_{short}" and nodes["VSS"] == "0"
    sources = re.findall(rf"^(V\w+)\s+vdd_{short}\s+0\s", deck_text, re.M)
    assert sources == [f"V_{short.upper()}"]
    assert sum(f"vdd_{short}" in nodes for _, nodes, _ in found) == 1, "another instance shares the source"
    loads = [nodes for _, nodes, cell in found if cell == LOAD_CELL and nodes[1:2] == [f"y_{short}"]]
    assert len(loads) == FANOUT and all(nodes[2:] == ["hold", "0"] for nodes in loads), loads


@pytest.mark.parametrize("short", [cell.short for cell in CELLS if len(cell.inputs) > 1])
def test_arc_is_the_slowest_of_the_tt_liberty(deck_text, short):
    # An input whose arcs only enable and disable a three-state output has no
    # combinational table, so it is not a candidate.
    cell = cell_named(short)
    pin, side = switched_arc(deck_text, short)
    candidates = [(arc.pin, arc.side) for arc in arcs(cell)]
    assert (pin, side) in candidates
    library = read_liberty(TT_LIB, [cell.name])
    for edge in ("rise", "fall"):
        delays = {other: timing_table(library, cell.name, "Y", other, f"cell_{edge}")
                  .at(REFERENCE_SLEW_NS, REFERENCE_LOAD_PF) for other in dict(candidates)}
        assert slowest(delays) == pin, f"{short} {edge}: {delays}"


# A kit cell stands beside a Tiskew cell with a three-state output and one
# without (sg13g2_a21oi_1), and keeps the arc of the one without.
@pytest.mark.parametrize("cell", [cell for cell in CELLS if cell.name not in THREE_STATE],
                         ids=lambda cell: cell.short)
def test_kit_cell_takes_the_same_arc(deck_text, cell):
    kit = cell.kit.removeprefix(post.KIT_PREFIX)
    assert switched_arc(deck_text, kit) == switched_arc(deck_text, cell.short)


def test_every_three_state_cell_has_a_kit_twin_without():
    for cell in CELLS:
        if cell.name in THREE_STATE:
            assert any(other.kit == cell.kit and other.name not in THREE_STATE for other in CELLS), cell.name


def test_deck_prints_what_the_post_script_reads(deck_text):
    listed = re.findall(r"^foreach cell (.+)$", deck_text, re.M)
    assert len(listed) == 1 and set(listed[0].split()) == set(BENCH_CELLS)
    for kind in ("peak_ua", "charge_fc", "didt_ma_ns", "end_pct"):
        for edge in post.EDGES:
            assert re.search(rf"^\s*print \{{\$cell\}}_{edge}_{kind}$", deck_text, re.M), f"{edge}_{kind}"
    leakage = set(re.findall(r"^print (\w+_leak_\w+_na)$", deck_text, re.M))
    assert leakage == {name for short, inputs in BENCH_CELLS.items()
                       for name in post.leakage_names(short, inputs)}


# ============================================================================
# Built figures
# ============================================================================
# `make datasheets` runs the bench with signoff sim into build/datasheets/supply
# (every corner) and build/datasheets/supply_hot (ff at 125 C).

def built(out, corner, names, temp=None):
    try:
        return sim_figures(out, "supply", corner, names, temp)
    except FigureError as error:
        raise AssertionError(f"{error}: run make datasheets") from None


def all_names():
    return post.figure_names() + [f"{short}_leak_na" for short in BENCH_CELLS]


@pytest.fixture(scope="module")
def figures():
    return {corner: built(BUILT, corner, all_names()) for corner in CORNERS}


@pytest.fixture(scope="module")
def hot():
    return built(HOT, "ff", all_names(), temp=HOT_TEMP)


def netlist(out, cell):
    path = out / "netlists" / f"{cell}.spice"
    assert path.is_file(), f"no netlist {path}: run make datasheets"
    return path


def test_missing_run_names_make_datasheets(tmp_path):
    with pytest.raises(AssertionError, match="run make datasheets"):
        built(tmp_path, "tt", ["invh_1_leak_na"])


def check_worst_leakage(run):
    for short, inputs in BENCH_CELLS.items():
        states = [run[f"{short}_leak_{bits}_na"] for bits in post.states(inputs)]
        assert run[f"{short}_leak_na"] == pytest.approx(max(states), rel=1e-5), short


@pytest.mark.parametrize("corner", CORNERS)
def test_worst_leakage_is_the_greatest_state(figures, corner):
    check_worst_leakage(figures[corner])


def test_worst_hot_leakage_is_the_greatest_state(hot):
    check_worst_leakage(hot)


def test_hot_run_is_hotter_than_every_corner(figures, hot):
    for short in BENCH_CELLS:
        worst = max(figures[corner][f"{short}_leak_na"] for corner in CORNERS)
        assert hot[f"{short}_leak_na"] > worst, short


def test_invl_1_peak_against_the_kit_inverter(figures):
    share = figures["tt"]["invl_1_rise_peak_ua"] / figures["tt"]["inv_1_rise_peak_ua"]
    low, high = INVL_PEAK_SHARE
    assert low <= share <= high, f"tiskew_invl_1 draws {share:.3f} of sg13g2_inv_1's peak"


# ---------------------------------------------------------------- charge, from the Liberty
# rise_power leaves out the load's C V^2 and fall_power holds all that VDD
# delivers, so (rise_power + C V^2) / V and fall_power / V are the charges,
# with C four times the kit's pin capacitance of sg13g2_inv_1.
def load_pf():
    library = read_liberty(KIT_LIB, [LOAD_CELL])
    return FANOUT * attribute(group(group(library, "cell", LOAD_CELL), "pin", "A"), "capacitance")


def interpolate(points, values, x):
    for index in range(1, len(points)):
        if points[index - 1] <= x <= points[index]:
            share = (x - points[index - 1]) / (points[index] - points[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise AssertionError(f"{x} lies outside {points}")


def liberty_energy_pj(library, cell, pin, edge, load):
    table = power_table(library, cell, "Y", pin, f"{edge}_power")
    row = table.values[table.index_1.index(REFERENCE_SLEW_NS)]
    return interpolate(table.index_2, row, load)


@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.short)
def test_charge_against_the_liberty_energy(figures, deck_text, cell):
    vdd = read_corners(LIMITS)["tt"].vdd
    pin, _ = switched_arc(deck_text, cell.short)
    library = read_liberty(TT_LIB, [cell.name])
    load = load_pf()
    rise = (liberty_energy_pj(library, cell.name, pin, "rise", load) + load * vdd ** 2) / vdd * 1e3
    fall = liberty_energy_pj(library, cell.name, pin, "fall", load) / vdd * 1e3
    bench_rise = figures["tt"][f"{cell.short}_rise_charge_fc"]
    bench_fall = figures["tt"][f"{cell.short}_fall_charge_fc"]
    assert abs(bench_rise / rise - 1) <= CHARGE_BAND, f"rising: bench {bench_rise:.3f} fC, Liberty {rise:.3f} fC"
    assert abs(bench_fall - fall) <= FALL_CHARGE_SHARE * rise, \
        f"falling: bench {bench_fall:.3f} fC, Liberty {fall:.3f} fC"


# ---------------------------------------------------------------- peak, from the load's C dV/dt
LOAD_DECK = """\
Tiskew {short} rising output on an ideal load
V_VDD vdd 0 {{vdd}}
V_A   a   0 PWL(0 {{vdd}} {start} {{vdd}} {end} 0)
X_DUT y {inputs} vdd 0 {cell}
C_LD  y 0 {load}
.option method=gear
.control
set num_threads=1
tran 0.5p {stop} 0 0.5p
set wr_singlescale
wrdata {data} v(y)
.endc
.end
"""


def waveform(path):
    rows = [[float(value) for value in line.split()] for line in path.read_text().splitlines() if line.strip()]
    assert rows, f"no points in {path}"
    return [row[0] for row in rows], [row[1] for row in rows]


def edge_inputs(short, pin, side):
    levels = dict(side)
    return " ".join("a" if other == pin else ("vdd" if levels[other] else "0") for other in ports(short)[1:-2])


# The drain and wiring capacitance and the short-circuit current of the four
# fingers of sg13g2_inv_4 add 0.48 of the load's C dV/dt at tt, more than the
# band allows for.
PEAK_MISS = pytest.mark.xfail(strict=True, reason=(
    "listed miss plan:miss:supply_peak_hand_inv_4 in signoff/pending: sg13g2_inv_4's rising-edge "
    "peak is 410.9 uA against 277.0 uA of the load's C dV/dt at tt, 1.48 times, above the band's 1.35"))


# On the A2 arc of tiskew_a21oil_1 and sg13g2_a21oi_1 the rising output also
# charges the node between the two parallel A PMOS and the B1 PMOS.
AOI_PEAK_MISS = pytest.mark.xfail(strict=True, reason=(
    "listed miss plan:miss:supply_peak_hand_a21oi in signoff/pending: the rising-edge peak is 40.0 uA "
    "against 29.0 uA of the load's C dV/dt for tiskew_a21oil_1 and 109.6 uA against 79.7 uA for "
    "sg13g2_a21oi_1 at tt, 1.38 times both, above the band's 1.35"))
PEAK_MISSES = {"inv_4": PEAK_MISS, "a21oil_1": AOI_PEAK_MISS, "a21oi_1": AOI_PEAK_MISS}


@pytest.mark.parametrize("short", [pytest.param(short, marks=PEAK_MISSES[short]) if short in PEAK_MISSES
                                   else short for short in BENCH_CELLS])
def test_peak_against_the_load_slope(tmp_path, figures, deck_text, short):
    params = bench_params(deck_text)
    start = parse_value(params["up"])
    ramp = parse_value(params["slew"]) / 0.6
    pin, side = switched_arc(deck_text, short)
    load = load_pf() * 1e-12
    data = tmp_path / "wave.txt"
    deck = LOAD_DECK.format(short=short, start=start, end=start + ramp, inputs=edge_inputs(short, pin, side),
                            cell=full_name(short), load=load, stop=start + 1.5e-9, data=data)
    spice.run(spice.bench_deck(deck, [netlist(BUILT, full_name(short))]), tmp_path)
    times, levels = waveform(data)
    steepest = max((levels[i] - levels[i - 1]) / (times[i] - times[i - 1])
                   for i in range(1, len(times)) if times[i] > times[i - 1])
    hand = load * steepest * 1e6
    bench = figures["tt"][f"{short}_rise_peak_ua"]
    low, high = PEAK_BAND
    assert low <= bench / hand <= high, f"bench {bench:.1f} uA, C dV/dt {hand:.1f} uA"


# ---------------------------------------------------------------- all three, on a finer step
STEP_DECK = """\
Tiskew {short} supply current on a half-picosecond step
V_DUT  vdd_dut 0 {{vdd}}
V_HOLD hold    0 {{vdd}}
V_A    a       0 PWL(0 0 {up} 0 {up_end} {{vdd}} {down} {{vdd}} {down_end} 0)
X_DUT  y {inputs} vdd_dut 0 {cell}
{loads}
.option method=gear
.control
set num_threads=1
tran 0.5p {stop} 0 0.5p
set wr_singlescale
let drawn = -i(v_dut)
wrdata {data} drawn
.endc
.end
"""

# The HI-skew inverters, whose fast pull-up sets the VDD peak and slope
STEP_CELLS = ("invh_1", "invh_4")


def trapezoid(times, values, start, end):
    total = 0.0
    for i in range(1, len(times)):
        low, high = max(times[i - 1], start), min(times[i], end)
        if high <= low:
            continue
        def at(t):
            share = (t - times[i - 1]) / (times[i] - times[i - 1])
            return values[i - 1] + share * (values[i] - values[i - 1])
        total += 0.5 * (at(low) + at(high)) * (high - low)
    return total


def resample(times, values, step):
    grid, out, index = [], [], 1
    t = times[0]
    while t <= times[-1]:
        while times[index] < t and index < len(times) - 1:
            index += 1
        share = (t - times[index - 1]) / (times[index] - times[index - 1])
        grid.append(t)
        out.append(values[index - 1] + share * (values[index] - values[index - 1]))
        t += step
    return grid, out


def step_run(tmp_path_factory, deck_text, short):
    params = bench_params(deck_text)
    up, window, skip = (parse_value(params[name]) for name in ("up", "window", "skip"))
    ramp = parse_value(params["slew"]) / 0.6
    pin, side = switched_arc(deck_text, short)
    loads = "\n".join(f"X_LD{n}  ld{n} y hold 0 {LOAD_CELL}" for n in range(1, FANOUT + 1))
    work = tmp_path_factory.mktemp(f"step_{short}")
    data = work / "drawn.txt"
    deck = STEP_DECK.format(short=short, up=up, up_end=up + ramp, down=up + window,
                            down_end=up + window + ramp, inputs=edge_inputs(short, pin, side),
                            cell=full_name(short), loads=loads, stop=up + 2 * window, data=data)
    spice.run(spice.bench_deck(deck, [netlist(BUILT, full_name(short)), netlist(BUILT, LOAD_CELL)]), work)
    times, drawn = waveform(data)

    # As in the bench, the peak leaves out the 2 ps after each corner of the
    # input ramp and the slope 2 ps either side of it.
    found = {}
    grid, values = resample(times, drawn, 0.5e-12)
    for edge, start in (("fall", up), ("rise", up + window)):
        corners = (start, start + ramp, start + window)

        def inside(first, last):
            return start <= first and last <= start + window

        def clear(first, last, before):
            return all(last < corner - before or first > corner + skip or (before == 0 and last <= corner)
                       for corner in corners)

        found[f"{edge}_peak_ua"] = max(value for t, value in zip(times, drawn)
                                       if inside(t, t) and clear(t, t, 0)) * 1e6
        found[f"{edge}_charge_fc"] = trapezoid(times, drawn, start, start + window) * 1e15
        found[f"{edge}_didt_ma_ns"] = max(abs(values[i] - values[i - 1]) / (grid[i] - grid[i - 1]) * 1e-6
                                          for i in range(1, len(grid))
                                          if inside(grid[i - 1], grid[i]) and clear(grid[i - 1], grid[i], skip))
    return found


@pytest.fixture(scope="module")
def step_runs(tmp_path_factory, deck_text):
    return {short: step_run(tmp_path_factory, deck_text, short) for short in STEP_CELLS}


# The falling edge's steepest slope sits right after the start of the input
# ramp, at the edge of the 2 ps left out, so it follows the step there.
FALL_SLOPE_MISS = pytest.mark.xfail(strict=True, reason=(
    "listed miss plan:miss:supply_fall_didt_step in signoff/pending: "
    "invh_4's falling-edge slope peaks at the edge of the 2 ps left out after the input ramp's "
    "first corner, where a 1 ps step reads 1.922 mA/ns against 1.789 mA/ns on a 0.5 ps step (7.4%)"))


@pytest.mark.parametrize("short, edge, kind, band", [
    (short, edge, kind, band) for short in STEP_CELLS
    for edge, kind, band in (("rise", "peak_ua", STEP_BAND), ("rise", "charge_fc", STEP_BAND),
                             ("rise", "didt_ma_ns", STEP_DIDT_BAND), ("fall", "peak_ua", STEP_BAND),
                             ("fall", "charge_fc", STEP_BAND))
] + [
    ("invh_1", "fall", "didt_ma_ns", STEP_DIDT_BAND),
    pytest.param("invh_4", "fall", "didt_ma_ns", STEP_DIDT_BAND, marks=FALL_SLOPE_MISS),
])
def test_figures_against_a_finer_step(figures, step_runs, short, edge, kind, band):
    bench = figures["tt"][f"{short}_{edge}_{kind}"]
    finer = step_runs[short][f"{edge}_{kind}"]
    assert abs(bench / finer - 1) <= band, f"{short} {edge} {kind}: bench {bench:.4g}, 0.5 ps run {finer:.4g}"


# ---------------------------------------------------------------- leakage at tt, from the Liberty
def liberty_states(library, cell, inputs):
    """Leakage power (pW) of each state, keyed by the input levels in port order."""
    found = {}
    for item in groups(group(library, "cell", cell), "leakage_power"):
        levels = {term.lstrip("!"): int(not term.startswith("!"))
                  for term in attribute(item, "when").split("&")}
        found["".join(str(levels[pin]) for pin in inputs)] = attribute(item, "value")
    return found


@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.short)
def test_leakage_against_the_tt_liberty(figures, cell):
    vdd = read_corners(LIMITS)["tt"].vdd
    library = read_liberty(TT_LIB, [cell.name])
    states = liberty_states(library, cell.name, cell.inputs)
    assert sorted(states) == post.states(len(cell.inputs))
    for bits, power in states.items():
        expected = power / vdd * 1e-3
        bench = figures["tt"][f"{cell.short}_leak_{bits}_na"]
        assert abs(bench / expected - 1) <= LIBERTY_LEAK_BAND, \
            f"{cell.short} state {bits}: bench {bench:.4g} nA, Liberty {expected:.4g} nA"


# ---------------------------------------------------------------- leakage when hot, device by device
def extracted_devices(path, cell):
    """Transistor lines of an extracted cell, read with the project's netlist reader."""
    devices, inside = [], False
    for number, line in logical_lines(path.read_text()):
        card = line.split()[0].lower() if line else ""
        inside = (inside or card == ".subckt") and card != ".ends"
        if inside and card.startswith("x"):
            devices.append(parse_device(f"{path}:{number}", line))
    assert devices, f"{path} holds no transistor of {cell}"
    return devices


# A stack node that no conducting device ties to a rail (tiskew_invh_1's with
# A low) is left free between its devices, so that the stack leaks as one branch.
def device_deck(devices, level_of):
    lines = ["Tiskew cell devices one by one at the bias of one state"]
    for index, device in enumerate(devices):
        terminals = [device.drain, device.gate, device.source, device.bulk]
        levels = {node: level_of(node) for node in terminals}
        assert levels[device.gate] is not None, f"{device.name}: gate {device.gate} has no level"
        mapped = [f"free_{node}" if levels[node] is None else f"high{index}" if levels[node] else "0"
                  for node in terminals]
        params = " ".join(f"{key}={value:g}" for key, value in device.params.items())
        lines += [f"V_DEV{index} high{index} 0 {{vdd}}",
                  f"X_DEV{index} {' '.join(mapped)} {device.model} {params}"]
    lines += [".control", "set num_threads=1", "op"]
    for index in range(len(devices)):
        lines += [f"let dev{index}_na = -1e9 * i(v_dev{index})", f"print dev{index}_na"]
    return "\n".join(lines + [".endc", ".end", ""])


@pytest.mark.parametrize("short", ["invh_1", "invl_1", "invh_4", "invl_4"])
@pytest.mark.parametrize("bits", ["0", "1"])
def test_hot_leakage_device_by_device(tmp_path, hot, short, bits):
    cell = cell_named(short)
    corner = dataclasses.replace(read_corners(LIMITS)["ff"], temp=HOT_TEMP)
    devices = extracted_devices(netlist(HOT, cell.name), cell.name)
    level = int(bits)
    driven = switch_level(SimpleNamespace(name=cell.name, devices=devices), {"A": level})
    assert driven("Y") == cell.output((level,))
    output = spice.run(spice.bench_deck(device_deck(devices, lambda node: level if node == "A" else driven(node)),
                                        [], corner), tmp_path)
    currents = parse_figures(output, [f"dev{index}_na" for index in range(len(devices))])
    hand = sum(currents.values())
    bench = hot[f"{short}_leak_{bits}_na"]
    assert abs(bench / hand - 1) <= DEVICE_LEAK_BAND, f"{short} state {bits}: bench {bench:.4g} nA, devices {hand:.4g} nA"
