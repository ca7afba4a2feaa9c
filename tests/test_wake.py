# ============================================================================
# test_wake.py   wake and header benches, their post script and hand figures
# ============================================================================

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from char import spice
from char.figures import parse_figures
from char.liberty import attribute, group, read_liberty, timing_table
from char.netlist import parse_value, read_netlist
from char.wake import (CASES, NODES, SETTLED_PCT, Settle, WakeError, figure_names,
                       last_settled, peak_ratio, wake)
from test_studies import list_tables, number

ROOT      = Path(__file__).resolve().parents[1]
BENCHES   = ROOT / "benches"
DOC       = ROOT / "doc"
EXTRACTED = ROOT / "build" / "extracted"
HEADER    = "tiskew_hdr_1"

SYMMETRY_BAND  = 0.01
DIDT_BAND      = 0.05
WAKE_BAND      = (0.9, 1.5)
RON_BAND       = 0.05
LEAK_BAND      = 0.25
DOC_BAND       = 0.005
RATIO_ROUNDING = 0.001
LINEAR_VDS     = 0.01


# ============================================================================
# Post script
# ============================================================================

def hand_figures(chain_ma=11.0, all_ma=12.5, chain_en=1.0, all_en=1.0,
                 chain_ns=None, all_ns=None, end_pct=97.5):
    figures = {"hdr_1_peak_chain_ma": chain_ma, "hdr_1_peak_all_ma": all_ma,
               "hdr_1_chain_en_ns": chain_en, "hdr_1_all_en_ns": all_en}
    times = {"chain": chain_ns or [2.5] * NODES, "all": all_ns or [2.2] * NODES}
    for case in CASES:
        for node in range(1, NODES + 1):
            figures[f"hdr_1_{case}_vdd{node}_ns"] = times[case][node - 1]
            figures[f"hdr_1_{case}_vdd{node}_pct"] = end_pct
    return figures


def log_text(figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def run_post(run_dir):
    return subprocess.run([sys.executable, str(BENCHES / "wake_post.py"), str(run_dir)],
                          capture_output=True, text=True, timeout=60)


def write_log(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return tmp_path


def test_post_hand_figures(tmp_path):
    chain = [2.0, 2.1, 2.2, 2.3, 2.6, 2.4, 2.5, 2.45]
    result = run_post(write_log(tmp_path, log_text(hand_figures(chain_ns=chain, chain_en=1.1))))
    assert result.returncode == 0, result.stderr
    names = ["hdr_1_peak_ratio", "hdr_1_wake_ns", "hdr_1_wake_all_ns"]
    assert parse_figures(result.stdout, names) == pytest.approx(
        {"hdr_1_peak_ratio": 0.88, "hdr_1_wake_ns": 1.5, "hdr_1_wake_all_ns": 1.2})


@pytest.mark.parametrize("chain_ma, all_ma, ratio", [(11.0, 12.5, 0.88), (12.5, 11.0, 12.5 / 11.0)])
def test_ratio_is_chain_over_all(chain_ma, all_ma, ratio):
    figures = wake("hdr_1", hand_figures(chain_ma=chain_ma, all_ma=all_ma))
    assert figures["hdr_1_peak_ratio"] == pytest.approx(ratio)


@pytest.mark.parametrize("chain_ma, all_ma", [(0.0, 12.5), (11.0, 0.0), (-11.0, 12.5)])
def test_ratio_of_dead_supply(chain_ma, all_ma):
    with pytest.raises(WakeError, match="must be positive"):
        peak_ratio(chain_ma, all_ma)


@pytest.mark.parametrize("times, node", [((2.0, 3.0), "b"), ((3.0, 2.0), "a")])
def test_last_node_is_the_latest(times, node):
    settles = [Settle("a", times[0], 97.0), Settle("b", times[1], 97.0)]
    assert last_settled(settles).node == node


@pytest.mark.parametrize("end_pct, settles", [(SETTLED_PCT - 0.01, False), (SETTLED_PCT + 0.01, True)])
def test_node_just_either_side_of_95_pct(end_pct, settles):
    found = [Settle("a", 2.0, 97.0), Settle("b", 1.0, end_pct)]
    if settles:
        assert last_settled(found).node == "a"
    else:
        with pytest.raises(WakeError, match=r"b ends at 94.99% of TVDD"):
            last_settled(found)


def test_no_switched_node():
    with pytest.raises(WakeError, match="no switched node"):
        last_settled([])


@pytest.mark.parametrize("start, passes", [(2.5, False), (2.49, True)])
def test_crossing_must_follow_the_enable(start, passes):
    figures = hand_figures(chain_en=start)
    if passes:
        assert wake("hdr_1", figures)["hdr_1_wake_ns"] == pytest.approx(0.01)
    else:
        with pytest.raises(WakeError, match="not after the first EN edge"):
            wake("hdr_1", figures)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("hdr_1_all_vdd5_pct", "hdr_1_all_vdd5_end"), "no line 'hdr_1_all_vdd5_pct"),
    (lambda text: re.sub(r"(hdr_1_peak_all_ma = )\S+", r"\g<1>12.5.1", text), "garbled figure line"),
    (lambda text: re.sub(r"(hdr_1_chain_vdd3_ns = )\S+", r"\g<1>nan", text), "garbled figure line"),
    (lambda text: text + "hdr_1_peak_chain_ma = 9.0\n", "hdr_1_peak_chain_ma printed twice"),
])
def test_post_bad_figure_line(tmp_path, change, words):
    result = run_post(write_log(tmp_path, change(log_text(hand_figures()))))
    assert result.returncode != 0 and words in result.stderr, result.stderr
    assert result.stdout == ""


def test_post_without_a_log(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0 and "cannot read" in result.stderr, result.stderr


def test_post_on_unsettled_rail(tmp_path):
    result = run_post(write_log(tmp_path, log_text(hand_figures(end_pct=94.9))))
    assert result.returncode != 0 and "below 95%" in result.stderr, result.stderr


def test_figure_names_cover_every_node():
    names = figure_names("hdr_1")
    assert len(names) == len(set(names)) == 2 + len(CASES) * (1 + 2 * NODES)


# ============================================================================
# Bench runs at tt
# ============================================================================

def netlist():
    path = EXTRACTED / f"{HEADER}.spice"
    assert path.is_file(), f"missing {path}, run 'make extract' first"
    return path


def bench_params(text):
    """The text of every .param of a bench, by name."""
    return {name: value for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.M)}


def value(params, name):
    assert name in params, f"no .param {name} in the bench"
    return parse_value(params[name])


@pytest.fixture(scope="module")
def wake_text():
    return (BENCHES / "wake.sp").read_text()


@pytest.fixture(scope="module")
def wake_bench(wake_text, tmp_path_factory):
    work = tmp_path_factory.mktemp("wake")
    output = spice.run(spice.bench_deck(wake_text, [netlist()]), work)
    result = run_post(work)
    assert result.returncode == 0, result.stderr
    names = figure_names("hdr_1") + ["hdr_1_didt_all_ma_ns", "hdr_1_tvdd_all_pf", "hdr_1_chain_last_en_ns"]
    figures = parse_figures(output, names)
    figures.update(parse_figures(result.stdout, ["hdr_1_peak_ratio", "hdr_1_wake_ns", "hdr_1_wake_all_ns"]))
    return figures


@pytest.fixture(scope="module")
def header_bench(tmp_path_factory):
    text = (BENCHES / "header.sp").read_text()
    output = spice.run(spice.bench_deck(text, [netlist()]), tmp_path_factory.mktemp("header"))
    return parse_figures(output, ["hdr_1_on_ohm", "hdr_1_off_leak_na"])


# ---------------------------------------------------------------- peak, by symmetry
# With every EN driven together the eight nodes stay equal and no current
# crosses the rail, so the case is eight copies of one header on one node with
# eight times the package impedance and the wake driver's resistance.
SINGLE_DECK = """\
Tiskew one header on an eighth of the wake bench
{params}
V_WAKE wake    0        PWL(0 0 {{start}} 0 {{start + ramp}} {{vdd}})
V_ONE  one_src 0        {{vdd}} AC 1
R_ONE  one_src one_pkg  {{{count} * r_pkg}}
L_ONE  one_pkg one_tvdd {{{count} * l_pkg}}
R_DRV  wake    one_en   {{{count} * r_drv}}
XONE   0 one_vdd one_tvdd one_en one_eno {header}
C_ONE  one_vdd 0 {{c_node}}
R_ONE_LEAK one_vdd 0 {{r_leak}}
.csparam l_one = {{{count} * l_pkg}}

.control
set num_threads=1
ac lin 1 100meg 100meg
let tvdd_pf = imag(-i(v_one)) / (2 * pi * real(frequency)) * 1e12
print tvdd_pf
tran 1p $&stop 0 1p
let one_ma    = -1e3 * i(v_one)
let inductor  = abs(v(one_pkg) - v(one_tvdd)) / l_one * 1e-6
let slope     = abs(deriv(-i(v_one))) * 1e-6
meas tran top max one_ma
meas tran steep max inductor
meas tran steep_deriv max slope
let half   = v(one_src)[0] / 2
let margin = v(one_vdd) - 0.95 * v(one_tvdd)
meas tran en_t when v(one_en)=$&half rise=1
meas tran done_t when margin=0 rise=last
let one_peak_ma        = top
let one_didt_ma_ns     = steep
let one_deriv_ma_ns    = steep_deriv
let one_wake_ns        = 1e9 * (done_t - en_t)
print one_peak_ma
print one_didt_ma_ns
print one_deriv_ma_ns
print one_wake_ns
.endc
.end
"""


@pytest.fixture(scope="module")
def single_header(wake_text, tmp_path_factory):
    count = len(re.findall(r"^XALL_\d+ ", wake_text, re.M))
    assert count == NODES, f"the all-together case holds {count} headers, not {NODES}"
    params = "\n".join(re.findall(r"^\.param .*$", wake_text, re.M)
                       + re.findall(r"^\.csparam stop .*$", wake_text, re.M))
    deck = SINGLE_DECK.format(params=params, count=count, header=HEADER)
    output = spice.run(spice.bench_deck(deck, [netlist()]), tmp_path_factory.mktemp("single"))
    figures = parse_figures(output, ["tvdd_pf", "one_peak_ma", "one_didt_ma_ns", "one_deriv_ma_ns",
                                     "one_wake_ns"])
    return {name: figure * (count if name != "one_wake_ns" else 1) for name, figure in figures.items()}


@pytest.mark.parametrize("single, bench", [
    ("one_peak_ma",    "hdr_1_peak_all_ma"),
    ("one_didt_ma_ns", "hdr_1_didt_all_ma_ns"),
    ("tvdd_pf",        "hdr_1_tvdd_all_pf"),
    ("one_wake_ns",    "hdr_1_wake_all_ns"),
], ids=["peak", "didt", "tvdd", "wake"])
def test_all_together_is_eight_single_headers(wake_bench, single_header, single, bench):
    eight = single_header[single]
    assert abs(wake_bench[bench] / eight - 1) <= SYMMETRY_BAND, \
        f"{bench}: bench {wake_bench[bench]:.4g}, single header scaled {eight:.4g}"


def test_didt_from_the_current_slope(single_header):
    inductor, slope = single_header["one_didt_ma_ns"], single_header["one_deriv_ma_ns"]
    assert abs(inductor / slope - 1) <= DIDT_BAND, \
        f"dI/dt: {inductor:.1f} mA/ns across the inductor, {slope:.1f} mA/ns from the current"


# ---------------------------------------------------------------- single devices
DEVICE_DECK = """\
Tiskew header switch finger and driver, one at a time
V_PSAT  psat  0 {{vdd}}
X_PSAT  0     0     psat  psat  {pmos} w={finger} l={pl} ng=1 m=1
V_PLIN  plin  0 {{vdd}}
V_PLD   pld   0 {{vdd - {linear}}}
X_PLIN  pld   0     plin  plin  {pmos} w={finger} l={pl} ng=1 m=1
V_POFF  poff  0 {{vdd}}
X_POFF  0     poff  poff  poff  {pmos} w={finger} l={pl} ng=1 m=1
V_NOFF  noff  0 {{vdd}}
X_NOFF  noff  0     0     0     {nmos} w={nwidth} l={nl} ng=1 m=1
.control
set num_threads=1
op
let p_sat = -i(v_psat)
let p_lin = -i(v_plin)
let p_off = -i(v_poff)
let n_off = -i(v_noff)
print p_sat
print p_lin
print p_off
print n_off
.endc
.end
"""


@pytest.fixture(scope="module")
def cell_devices():
    devices = {device.name: device
               for device in read_netlist(ROOT / "cells" / f"{HEADER}.spice", require_skew=False).devices}
    switches = [device for name, device in devices.items() if name.startswith("XP_SW")]
    for name in ("XP_ENO", "XN_DRV"):
        assert name in devices, f"{HEADER} has no {name}"
    assert switches, f"{HEADER} has no switch finger XP_SW*"
    assert len({(device.w, device.l, device.ng) for device in switches}) == 1, "unequal switch fingers"
    return {"switches": switches, "eno": devices["XP_ENO"], "driver": devices["XN_DRV"]}


@pytest.fixture(scope="module")
def devices(cell_devices, tmp_path_factory):
    finger, driver = cell_devices["switches"][0], cell_devices["driver"]
    deck = DEVICE_DECK.format(pmos=finger.model, finger=finger.finger_width, pl=finger.l,
                              nmos=driver.model, nwidth=driver.w, nl=driver.l, linear=LINEAR_VDS)
    output = spice.run(spice.bench_deck(deck, []), tmp_path_factory.mktemp("devices"))
    return parse_figures(output, ["p_sat", "p_lin", "p_off", "n_off"])


def switch_fingers(cell_devices):
    return sum(device.ng * device.m for device in cell_devices["switches"])


# ---------------------------------------------------------------- header bench
# Hand figure: the fingers in parallel at the same 10 mV. The cell's wiring
# adds a few ohms.
def test_on_resistance_hand_figure(header_bench, cell_devices, devices):
    hand = LINEAR_VDS / (devices["p_lin"] * switch_fingers(cell_devices))
    measured = header_bench["hdr_1_on_ohm"]
    assert abs(measured / hand - 1) <= RON_BAND, f"on-resistance {measured:.1f} ohm, hand {hand:.1f} ohm"


def test_header_bench_states_its_drop():
    text = (BENCHES / "header.sp").read_text()
    assert parse_value(bench_params(text)["vds_on"]) == LINEAR_VDS


# Hand figure: the off current per um over the off PMOS (switch and ENO
# pull-up), plus the off driver NMOS, each with the whole supply across it.
def test_off_leakage_hand_figure(header_bench, cell_devices, devices):
    finger = cell_devices["switches"][0]
    per_meter = devices["p_off"] / finger.finger_width
    widths = sum(device.w * device.m for device in cell_devices["switches"])
    widths += cell_devices["eno"].w * cell_devices["eno"].m
    hand = (per_meter * widths + devices["n_off"]) * 1e9
    measured = header_bench["hdr_1_off_leak_na"]
    assert abs(measured / hand - 1) <= LEAK_BAND, f"off leakage {measured:.4g} nA, hand {hand:.4g} nA"


# ---------------------------------------------------------------- wake time
# Hand figure for every EN together: each switch first delivers its saturation
# current into the rail's RC load, until the drop across it falls to Isat *
# Ron, and then charges the rail as Ron / 8 to 95% of TVDD. It leaves out the
# switch's turn-on after the EN edge and the dip of TVDD behind the package,
# which both make the bench slower.
def hand_wake_ns(wake_text, count, r_on, i_sat):
    params = bench_params(wake_text)
    vdd = spice.TT.vdd
    capacitance = count * value(params, "c_node")
    load = value(params, "r_leak") / count
    switch = r_on / count

    knee = vdd - i_sat * r_on
    ceiling = count * i_sat * load
    saturated = -load * capacitance * math.log(1 - knee / ceiling)

    final = vdd * load / (load + switch)
    tau = capacitance * switch * load / (switch + load)
    linear = tau * math.log((final - knee) / (final - 0.95 * vdd))
    return (saturated + linear) * 1e9


def test_wake_time_hand_figure(wake_text, wake_bench, header_bench, cell_devices, devices):
    i_sat = devices["p_sat"] * switch_fingers(cell_devices)
    hand = hand_wake_ns(wake_text, NODES, header_bench["hdr_1_on_ohm"], i_sat)
    measured = wake_bench["hdr_1_wake_all_ns"]
    low, high = WAKE_BAND
    assert low <= measured / hand <= high, f"wake, all together: {measured:.3f} ns, hand {hand:.3f} ns"


# The chain turns its headers on later than the all-together case, and its
# last header no later than the enable's run down the chain after the first.
def test_chain_wake_between_all_and_all_plus_stagger(wake_bench):
    together = wake_bench["hdr_1_wake_all_ns"]
    stagger = wake_bench["hdr_1_chain_last_en_ns"] - wake_bench["hdr_1_chain_en_ns"]
    chain = wake_bench["hdr_1_wake_ns"]
    assert together <= chain <= together + stagger, \
        f"chain wake {chain:.3f} ns, all together {together:.3f} ns, stagger {stagger:.3f} ns"


def test_ratio_from_the_printed_peaks(wake_bench):
    assert wake_bench["hdr_1_peak_ratio"] == pytest.approx(
        wake_bench["hdr_1_peak_chain_ma"] / wake_bench["hdr_1_peak_all_ma"], rel=1e-5)


# ============================================================================
# Drawn-cell tables of the study documents
# ============================================================================

def drawn_table(name, caption):
    text = (DOC / name).read_text()
    blocks = re.split(r"^\.\. list-table::", text, flags=re.M)
    index = next((number for number, block in enumerate(blocks) if block.startswith(f" {caption}")), None)
    assert index, f"doc/{name} has no table {caption!r}"
    tables = list_tables(text)
    return tables[index - 1]


def drawn_row(table, figure, netlist=None):
    for row in table:
        if row.get("Figure") == figure and row.get("Netlist", netlist) == netlist:
            return row
    raise AssertionError(f"no row {figure} ({netlist or 'any netlist'})")


WAKE_TABLE    = ("wake_shared_rail.rst", "Table 2. tiskew_hdr_1 on the joined rail")
LEAKAGE_TABLE = ("leakage_corners.rst", "Table 2. Leakage of tiskew_hdr_1")


@pytest.mark.parametrize("figure", ["hdr_1_peak_chain_ma", "hdr_1_peak_all_ma", "hdr_1_peak_ratio",
                                    "hdr_1_wake_ns", "hdr_1_wake_all_ns", "hdr_1_tvdd_all_pf"])
def test_wake_table_matches_the_bench(wake_bench, figure):
    reported = number(drawn_row(drawn_table(*WAKE_TABLE), f"wake.{figure}")["tt, extracted"])
    assert abs(reported / wake_bench[figure] - 1) <= DOC_BAND, \
        f"{figure}: doc {reported}, bench {wake_bench[figure]:.4g}"


@pytest.mark.parametrize("document, figure, netlist, column", [
    (WAKE_TABLE,    "hdr_1_on_ohm",      None,        "tt, extracted"),
    (LEAKAGE_TABLE, "hdr_1_off_leak_na", "extracted", "tt, 1.20 V, 25 C"),
], ids=["on", "off"])
def test_header_figures_in_the_documents(header_bench, document, figure, netlist, column):
    reported = number(drawn_row(drawn_table(*document), f"header.{figure}", netlist)[column])
    assert abs(reported / header_bench[figure] - 1) <= DOC_BAND, \
        f"{figure}: doc {reported}, bench {header_bench[figure]:.4g}"


@pytest.mark.parametrize("column", ["tt, extracted", "tt, schematic", "ss, extracted", "ss, schematic",
                                    "ff, extracted", "ff, schematic"])
def test_wake_table_ratio_is_chain_over_all(column):
    table = drawn_table(*WAKE_TABLE)
    chain, together, ratio = (number(drawn_row(table, f"wake.hdr_1_{name}")[column])
                              for name in ("peak_chain_ma", "peak_all_ma", "peak_ratio"))
    assert abs(ratio - chain / together) <= RATIO_ROUNDING, \
        f"{column}: ratio {ratio}, chain over all {chain / together:.4f}"


# ---------------------------------------------------------------- enable delay, against the Liberty
# Each ENO drives only the next EN, so one stage of the chain is the tt
# Liberty's EN to ENO rise delay at the EN capacitance, at the input slew that
# the previous ENO gives into that load.
STAGE_BAND = 0.2


def bilinear(table, slew, load):
    def bracket(axis, value):
        upper = next((k for k in range(1, len(axis)) if axis[k] >= value), len(axis) - 1)
        return upper - 1, (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])

    i, u = bracket(table.index_1, slew)
    j, v = bracket(table.index_2, load)
    rows = table.values
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def liberty_stage_ns():
    library = read_liberty(ROOT / "lib" / "tiskew_tt.lib")
    load = attribute(group(group(library, "cell", HEADER), "pin", "EN"), "capacitance")
    delay = timing_table(library, HEADER, "ENO", "EN", "cell_rise")
    transition = timing_table(library, HEADER, "ENO", "EN", "rise_transition")
    slew = transition.index_1[0]
    for _ in range(4):
        slew = bilinear(transition, slew, load)
    return bilinear(delay, slew, load)


def test_bilinear_at_grid_points_and_between():
    table = timing_table(read_liberty(ROOT / "lib" / "tiskew_tt.lib"), HEADER, "ENO", "EN", "cell_rise")
    assert bilinear(table, table.index_1[1], table.index_2[2]) == pytest.approx(table.values[1][2])
    middle = bilinear(table, (table.index_1[0] + table.index_1[1]) / 2, table.index_2[0])
    assert middle == pytest.approx((table.values[0][0] + table.values[1][0]) / 2)


def test_chain_stage_delay_against_liberty(wake_bench):
    measured = (wake_bench["hdr_1_chain_last_en_ns"] - wake_bench["hdr_1_chain_en_ns"]) / (NODES - 1)
    expected = liberty_stage_ns()
    assert abs(measured / expected - 1) <= STAGE_BAND, \
        f"chain stage {measured:.4f} ns, Liberty {expected:.4f} ns"
