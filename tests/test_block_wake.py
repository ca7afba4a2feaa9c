# ============================================================================
# test_block_wake.py   routed block wake, its figures and second figures
# ============================================================================

import math
import re
from pathlib import Path

import pytest

from block import wake
from char import spice
from char.characterise import read_corners
from char.figures import FigureError, parse_figures, sim_figures
from test_studies import list_tables, number

ROOT       = Path(__file__).resolve().parents[1]
RUNS       = ROOT / "build" / "block" / "wake"
DATASHEETS = ROOT / "build" / "datasheets"
CASES      = ROOT / "tests" / "cases" / "block_wake"
CORNERS    = ("tt", "ss", "ff")
HEADERS    = 12

RAIL_BAND    = (0.75, 1.33)
WAKE_BAND    = (0.75, 1.33)
PEAK_BAND    = (0.6, 1.6)
REDUCED_BAND = 0.02

FIGURES = ("peak_chain_ma", "peak_all_ma", "peak_ratio", "didt_chain_ma_ns", "didt_all_ma_ns",
           "didt_ratio", "wake_chain_ns", "wake_all_ns", "wake_ratio", "rail_pf")


# ============================================================================
# Measurement
# ============================================================================

def wake_figures(peak=5.0, didt=50.0, wake_ns=0.5, end_pct=99.0):
    return {"peak_ma": peak, "didt_ma_ns": didt, "wake_ns": wake_ns, "en_ns": 1.08,
            "rail_start_pct": 0.0, "rail_end_pct": end_pct}


@pytest.mark.parametrize("end_pct, settles", [(wake.SETTLED_PCT - 0.01, False),
                                              (wake.SETTLED_PCT + 0.01, True)])
def test_rail_just_either_side_of_95_pct(end_pct, settles):
    figures = wake_figures(end_pct=end_pct)
    if settles:
        wake.check_settled("chain", figures)
    else:
        with pytest.raises(wake.WakeError, match=r"ends at 94.99% of VDD"):
            wake.check_settled("chain", figures)


@pytest.mark.parametrize("wake_ns, settles", [(0.0, False), (0.001, True)])
def test_crossing_must_follow_the_enable(wake_ns, settles):
    figures = wake_figures(wake_ns=wake_ns)
    if settles:
        wake.check_settled("all", figures)
    else:
        with pytest.raises(wake.WakeError, match="not after it"):
            wake.check_settled("all", figures)


@pytest.mark.parametrize("chain, together", [(4.0, 6.0), (6.0, 4.0)])
def test_ratios_are_chain_over_all(chain, together):
    runs = {"chain": wake_figures(peak=chain, didt=10 * chain, wake_ns=chain / 10),
            "all": wake_figures(peak=together, didt=10 * together, wake_ns=together / 10)}
    printed = wake.figures_of(runs, {"rail_pf": 2.0, "rail_leak_ua": 0.1})
    for name in ("peak_ratio", "didt_ratio", "wake_ratio"):
        assert printed[name] == pytest.approx(chain / together)
    assert printed["peak_chain_ma"] == chain and printed["peak_all_ma"] == together


@pytest.mark.parametrize("chain, together", [(0.0, 6.0), (6.0, 0.0), (-1.0, 6.0)])
def test_ratio_of_a_dead_supply(chain, together):
    with pytest.raises(wake.WakeError, match="must be positive"):
        wake.ratio(chain, together, "peak currents")


def test_bench_params_from_the_wake_bench():
    params = wake.bench_params()
    assert params == {"r_pkg": 0.5, "l_pkg": 1e-9, "slew": 96.6e-12, "start": 1e-9, "r_drv": 500.0}


def test_bench_without_its_package():
    text = re.sub(r"^\.param l_pkg .*$", "", wake.BENCH.read_text(), flags=re.M)
    with pytest.raises(wake.WakeError, match="no .param l_pkg"):
        wake.bench_params(text)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("wake_ns =", "wake_time ="), "no line 'wake_ns = number'"),
    (lambda text: text.replace("peak_ma = 6.1", "peak_ma = 6.1.1"), "garbled figure line"),
])
def test_missing_or_garbled_figure(change, words):
    text = change("".join(f"{name} = {value}\n" for name, value in wake_figures(peak=6.1).items()))
    with pytest.raises(FigureError, match=words):
        parse_figures(text, wake.WAKE_FIGURES)


def test_headers_of_the_case_netlist():
    text = (CASES / "two_headers.spice").read_text()
    assert wake.header_instances(text) == [("XH_1", "WAKE", "mid"), ("XH_2", "mid", "end")]


def test_netlist_without_headers():
    text = (CASES / "two_headers.spice").read_text().replace("tiskew_hdr_1\n", "tiskew_invh_1\n")
    with pytest.raises(wake.WakeError, match="holds no tiskew_hdr_1"):
        wake.header_instances(text)


def test_slowed_header_puts_the_resistance_on_the_gate_fall():
    slowed = wake.slowed_header((CASES / "two_headers.spice").read_text(), 2500)
    assert ".subckt tiskew_hdr_1_slow VSS VDD TVDD EN ENO" in slowed
    assert "XN_DRV gate_slow EN VSS VSS" in slowed
    assert "R_SLOW gate_slow G 2500" in slowed
    assert "XP_DRV G   EN TVDD TVDD" in slowed


def test_slowed_header_without_a_driver():
    text = (CASES / "two_headers.spice").read_text().replace("XN_DRV G   EN", "XN_DRV G   A")
    with pytest.raises(wake.WakeError, match="0 gate driver NMOS"):
        wake.slowed_header(text, 2500)


def block_with_include(tmp_path, includes):
    netlist = tmp_path / "pipeline_block.spice"
    lines = [f".include /work/build/extracted/{name}.spice" for name in includes]
    netlist.write_text("\n".join(lines + [".subckt pipeline_block VDD VSS", ".ends"]) + "\n")
    return netlist


def test_header_netlist_takes_the_place_of_the_build_copy(tmp_path):
    netlist = block_with_include(tmp_path, ["tiskew_hdr_1", "tiskew_invh_1"])
    header = CASES / "two_headers.spice"
    text = wake.use_header(netlist, header).read_text()
    assert f".include {header.resolve()}\n" in text
    assert ".include /work/build/extracted/tiskew_invh_1.spice" in text
    assert "/work/build/extracted/tiskew_hdr_1.spice" not in text


@pytest.mark.parametrize("includes", [[], ["tiskew_hdr_1", "tiskew_hdr_1"]], ids=["none", "twice"])
def test_header_netlist_needs_one_include(tmp_path, includes):
    netlist = block_with_include(tmp_path, includes)
    with pytest.raises(wake.WakeError, match=f"includes tiskew_hdr_1.spice {len(includes)} times"):
        wake.use_header(netlist, CASES / "two_headers.spice")


def test_header_netlist_missing_or_without_the_header(tmp_path):
    netlist = block_with_include(tmp_path, ["tiskew_hdr_1"])
    with pytest.raises(wake.WakeError, match="missing header netlist"):
        wake.use_header(netlist, tmp_path / "absent.spice")
    other = tmp_path / "other.spice"
    other.write_text(".subckt tiskew_invh_1 Y A VDD VSS\n.ends\n")
    with pytest.raises(wake.WakeError, match="holds no subcircuit tiskew_hdr_1"):
        wake.use_header(netlist, other)


# ============================================================================
# Figures of the build
# ============================================================================

def read_run(folder):
    path = folder / "figures.txt"
    assert path.is_file(), f"missing {path}, run `make block-wake`"
    return parse_figures(path.read_text(), FIGURES, str(path))


@pytest.fixture(scope="module", params=CORNERS)
def corner(request):
    return request.param


@pytest.fixture(scope="module")
def figures(corner):
    return read_run(RUNS / corner)


def block_netlist(corner):
    path = RUNS / corner / "all" / f"{wake.SUBCKT}.spice"
    assert path.is_file(), f"missing {path}, run `make block-wake`"
    return path.read_text()


def masters(text):
    """Instances of every master in the block's subcircuit."""
    counts = {}
    for line in wake.joined_lines(wake.subckt_body(text, wake.SUBCKT)):
        fields = line.split()
        if fields[0][0] in "xX":
            counts[fields[-1]] = counts.get(fields[-1], 0) + 1
    return counts


# ---------------------------------------------------------------- rail capacitance
# Second figure: each master on VDD_SW charged alone from its own rail source,
# with its inputs low and its outputs open, times its count in the netlist.
# The headers are off, as in the block's run. Signal wires are left out.
INPUT_PINS  = {"A", "B", "A1", "A2", "B1", "D", "GATE", "GATE_N", "RESET_B", "EN"}
OUTPUT_PINS = {"X", "Y", "Q", "ENO"}


def cell_lines(master, ports):
    nodes = []
    for port in ports:
        if port == "VDD":
            nodes.append(f"rail_{master}")
        elif port == "VSS" or port in INPUT_PINS:
            nodes.append("0")
        elif port == "TVDD":
            nodes.append("tvdd")
        elif port in OUTPUT_PINS:
            nodes.append(f"{port.lower()}_{master}")
        else:
            raise AssertionError(f"{master}: pin {port} is neither a known input nor output")
    start, ramp = wake.RAIL_START_NS, wake.RAIL_RAMP_NS
    return [f"V_{master} rail_{master} 0 PWL(0 0 {start:g}n 0 {start + ramp:g}n {{vdd}})",
            f"X_{master} {' '.join(nodes)} {master}"]


def cell_rail_pf(corner, counts, work):
    text = block_netlist(corner)
    includes = [line for line in text.splitlines() if line.startswith(".include")]
    kit = spice.pdk_root() / spice.KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / wake.KIT_TEXT
    ports = {}
    for master in counts:
        own = ROOT / "build" / "extracted" / f"{master}.spice"
        ports[master] = wake.subckt_ports((own if master.startswith("tiskew_") else kit).read_text(), master)

    active = [master for master in counts if not master.startswith("sg13g2_fill")]
    stop, leak, spent = wake.RAIL_STOP_NS, wake.RAIL_STOP_NS - wake.RAIL_LEAK_NS, \
        wake.RAIL_STOP_NS - wake.RAIL_START_NS
    lines = [f"Tiskew switched-rail cells, one at a time, corner {corner}",
             *includes, "V_TVDD tvdd 0 {vdd}"]
    for master in active:
        lines += cell_lines(master, ports[master])
    lines += [".control", "set num_threads=1", f"tran 1p {stop:g}n 0 1p"]
    for master in active:
        lines += [f"let rail_a_{master} = -i(v_{master})",
                  f"meas tran q_{master} integ rail_a_{master} from=0 to={stop:g}n",
                  f"meas tran i_{master} avg rail_a_{master} from={leak:g}n to={stop:g}n",
                  f"let {master}_pf = (q_{master} - i_{master} * {spent:g}e-9) / v(tvdd)[0] * 1e12",
                  f"print {master}_pf"]
    lines += [".endc", ".end"]

    deck_corner = read_corners(wake.LIMITS)[corner]
    body = "\n".join(lines[1:]) + "\n"
    deck = f"{lines[0]}\n{spice.header(deck_corner, [])}{body}"
    output = spice.run(deck, work)
    each = parse_figures(output, [f"{master}_pf" for master in active])
    return sum(counts[master] * each[f"{master}_pf"] for master in active), each


def test_rail_capacitance_against_the_cells(corner, figures, tmp_path):
    counts = masters(block_netlist(corner))
    assert counts.get("sg13g2_decap_8") and counts.get("sg13g2_decap_4"), f"no decap cells in {counts}"
    summed, each = cell_rail_pf(corner, counts, tmp_path)
    low, high = RAIL_BAND
    assert low <= figures["rail_pf"] / summed <= high, \
        f"rail {figures['rail_pf']:.4g} pF, cells one at a time {summed:.4g} pF ({each})"


# ---------------------------------------------------------------- wake time
# Second figure for every EN together: three time constants of the rail
# capacitance behind the twelve headers' on-resistance in parallel and the
# package resistance, after the switches have turned on. They turn on one
# header stage (EN to ENO, which follows the switch gate, from the wake bench)
# after EN has finished its ramp, which ends half a ramp after its 50% point.
def header_on_ohm(corner):
    return sim_figures(DATASHEETS / "header", "header", corner, ["hdr_1_on_ohm"])["hdr_1_on_ohm"]


def wake_bench(corner, names):
    return sim_figures(DATASHEETS / "wake", "wake", corner, names)


def hand_wake_ns(corner, rail_pf):
    params = wake.bench_params()
    bench = wake_bench(corner, ["hdr_1_chain_en_ns", "hdr_1_chain_last_en_ns"])
    stage = (bench["hdr_1_chain_last_en_ns"] - bench["hdr_1_chain_en_ns"]) / 7
    ramp = params["slew"] / 0.6 / 2 * 1e9
    ohms = header_on_ohm(corner) / HEADERS + params["r_pkg"]
    tau = rail_pf * 1e-12 * ohms * 1e9
    return ramp + stage + tau * math.log(1 / (1 - wake.SETTLED_PCT / 100))


def test_wake_time_against_rc(corner, figures):
    hand = hand_wake_ns(corner, figures["rail_pf"])
    low, high = WAKE_BAND
    assert low <= figures["wake_all_ns"] / hand <= high, \
        f"wake, all together {figures['wake_all_ns']:.4g} ns, hand {hand:.4g} ns"


# ---------------------------------------------------------------- peak
# Second figure: the wake bench's all-together peak is eight headers behind
# the package path, each charging its own 1 pF, so one header draws an eighth
# of it, and twelve draw twelve eighths.
def test_all_together_peak_against_the_wake_bench(corner, figures):
    bench = wake_bench(corner, ["hdr_1_peak_all_ma"])["hdr_1_peak_all_ma"]
    hand = bench / 8 * HEADERS
    low, high = PEAK_BAND
    assert low <= figures["peak_all_ma"] / hand <= high, \
        f"all-together peak {figures['peak_all_ma']:.4g} mA, wake bench scaled {hand:.4g} mA"


# ---------------------------------------------------------------- reduced parasitics
@pytest.mark.parametrize("name", ["peak_chain_ma", "peak_all_ma", "didt_chain_ma_ns", "didt_all_ma_ns",
                                  "wake_chain_ns", "wake_all_ns", "rail_pf"])
def test_reduced_parasitics_at_tt(name):
    full = read_run(RUNS / "tt")
    reduced = read_run(RUNS / "reduced" / "tt")
    assert abs(reduced[name] / full[name] - 1) < REDUCED_BAND, \
        f"{name}: full {full[name]:.5g}, reduced {reduced[name]:.5g}"


# ============================================================================
# Study document
# ============================================================================

DOC_BAND = 0.005


def doc_table(caption):
    text = (ROOT / "doc" / "wake.rst").read_text()
    blocks = re.split(r"^\.\. list-table::", text, flags=re.M)
    index = next((number for number, block in enumerate(blocks) if block.startswith(f" {caption}")), None)
    assert index, f"doc/wake.rst has no table {caption!r}"
    return list_tables(text)[index - 1]


@pytest.mark.parametrize("name", [name for name in FIGURES if name != "rail_pf"])
def test_document_figures_match_the_build(corner, figures, name):
    row = next((row for row in doc_table("Table 4. Block wake figures") if row["Figure"] == name), None)
    assert row, f"doc/wake.rst, table 4, has no row {name}"
    reported = number(row[corner])
    assert abs(reported / figures[name] - 1) <= DOC_BAND, \
        f"{name} at {corner}: doc {reported}, build {figures[name]:.5g}"


def test_document_rail_matches_the_build(corner, figures):
    row = next(row for row in doc_table("Table 2. Switched rail capacitance") if row["Figure"] == "rail_pf")
    assert abs(number(row[corner]) / figures["rail_pf"] - 1) <= DOC_BAND
