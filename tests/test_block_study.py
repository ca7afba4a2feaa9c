# ============================================================================
# test_block_study.py   pipeline study schedule, deck and estimates
# ============================================================================

import math
from pathlib import Path

import pytest

from block import study
from block.checks import Instance, Netlist, Port
from block.model import Behaviour
from block.study import Bench, Schedule, StudyError
from char import spice
from char.logic import parse_function

ROOT   = Path(__file__).resolve().parents[1]
PERIOD = 1.6e-9
VDD    = 1.2


def bench(**changes):
    values = dict(seed=20261220, cycles=2, warmup=1, ramp=96.6e-12 / 0.6, delay=0.3e-9, c_out=5e-15)
    values.update(changes)
    return Bench(**values)


# ============================================================================
# Bench and sequence
# ============================================================================

def test_committed_bench():
    read = Bench.read()
    assert (read.seed, read.cycles, read.warmup) == (20261220, 16, 1)
    assert read.ramp == pytest.approx(161e-12) and read.delay == pytest.approx(0.3e-9)
    assert read.c_out == pytest.approx(5e-15)


@pytest.mark.parametrize("change, words", [
    (".param seed   = 20261220\n", "no .param seed"),
    (".param cycles = 16", ".param cycles = 1.5"),
    (".param cycles = 16", ".param cycles = 0"),
    (".param delay  = 300p", ".param delay  = soon"),
])
def test_bench_refused(change, words):
    text = study.BENCH.read_text()
    assert change in text
    replaced = text.replace(change, "" if words.startswith("no ") else words)
    with pytest.raises(StudyError, match="no .param seed|not a whole count|not a number"):
        Bench.read(replaced)


def test_sequence_is_fixed_by_its_seed():
    first = study.sequence(20261220, 3)
    assert first == [[1, 0, 0, 1], [1, 0, 0, 0], [0, 0, 0, 1]]
    assert study.sequence(20261220, 3) == first
    assert study.sequence(20261221, 3) != first


# ============================================================================
# Schedule and stimulus
# ============================================================================

def test_schedule_edges():
    schedule = Schedule.build(PERIOD, bench())
    rises, falls = schedule.rises(), schedule.falls()
    assert len(rises) == schedule.bench.warmup + schedule.bench.cycles + 1
    assert [later - earlier for earlier, later in zip(rises, rises[1:])] == pytest.approx([PERIOD] * (len(rises) - 1))
    assert [fall - rise for rise, fall in zip(rises, falls)] == pytest.approx([PERIOD / 2] * len(falls))
    inputs = [event for event in schedule.events[1:] if "D[0]" in event.ports]
    assert [event.time - rise for event, rise in zip(inputs, rises[1:])] == pytest.approx([0.3e-9] * len(inputs))
    assert schedule.start == pytest.approx(rises[1]) and schedule.end == pytest.approx(rises[-1])


@pytest.mark.parametrize("delay, fits", [(0.8e-9 - 161e-12 - 1e-13, True), (0.8e-9 - 161e-12 + 1e-13, False)])
def test_inputs_must_settle_within_the_high_phase(delay, fits):
    if fits:
        Schedule.build(PERIOD, bench(delay=delay))
    else:
        with pytest.raises(StudyError, match="does not settle before the falling edge"):
            Schedule.build(PERIOD, bench(delay=delay))


def test_samples():
    schedule = Schedule.build(PERIOD, bench())
    samples = schedule.samples()
    assert len(samples) == schedule.bench.cycles * study.LANES * 3
    rises, falls = schedule.rises(), schedule.falls()
    for name, time, net, index in samples:
        cycle = int(name.rsplit("_c", 1)[1]) + schedule.bench.warmup
        assert schedule.events[index].time == time
        if name.startswith("qa_"):
            assert time == falls[cycle] and net.startswith("b1_")
        else:
            assert time == rises[cycle + 1]


def test_overlapping_edges_refused():
    schedule = Schedule.build(PERIOD, bench())
    schedule.events.insert(2, study.Event(schedule.events[1].time + 1e-12, {"CLK": 0}))
    with pytest.raises(StudyError, match="overlaps"):
        study.waveform(schedule, "CLK")


# ============================================================================
# Comparison with the model
# ============================================================================

@pytest.mark.parametrize("fraction, level", [(0.199, 0), (0.201, None), (0.799, None), (0.801, 1)])
def test_levels(fraction, level):
    assert study.level(fraction * VDD, VDD) == level


def fake_states(schedule, value):
    return [{net: value for net in study.SAMPLE_NODES} for _ in schedule.events]


@pytest.mark.parametrize("volts, wrong", [(1.2, 0), (0.0, 24), (0.6, 24)])
def test_compare(volts, wrong):
    schedule = Schedule.build(PERIOD, bench())
    readings = {name: volts for name, *_ in schedule.samples()}
    found = study.compare(schedule, fake_states(schedule, 1), readings, VDD)
    assert len(found) == wrong
    if volts == 0.6:
        assert "between the rails" in found[0]


# ============================================================================
# Periods, bands and peaks
# ============================================================================

@pytest.mark.parametrize("periods", [{"tiskew": 1.5e-9, "kit": 1.7e-9}, {"tiskew": 1.7e-9, "kit": 1.5e-9}])
def test_plan_takes_the_longer_period(periods):
    runs, common = study.plan(periods)
    assert common == 1.7e-9
    faster = min(periods, key=periods.get)
    assert runs == {"tiskew_own": ("tiskew", periods["tiskew"]), "kit_own": ("kit", periods["kit"]),
                    f"{faster}_common": (faster, 1.7e-9)}


@pytest.mark.parametrize("text, words", [(None, "cannot read"), ("slack 0\n", "no line"),
                                         ("period_ns 1.5x\n", "garbled")])
def test_period_refused(tmp_path, text, words):
    if text is not None:
        (tmp_path / "period.txt").write_text(text)
    with pytest.raises(StudyError, match=words):
        study.read_period(tmp_path)


def test_period_read(tmp_path):
    (tmp_path / "period.txt").write_text("period_ns 1.5408\nsetup_slack_ns 0.0\n")
    assert study.read_period(tmp_path) == pytest.approx(1.5408e-9)


@pytest.mark.parametrize("band", [study.CHARGE_BAND, study.PEAK_BAND])
def test_bands_catch_a_factor_of_2(band):
    low, high = band
    assert study.within(band, low * 1.001, 1.0) and study.within(band, high * 0.999, 1.0)
    assert not study.within(band, low * 0.999, 1.0) and not study.within(band, high * 1.001, 1.0)
    assert not study.within(band, 2.0, 1.0) and not study.within(band, 0.5, 1.0)


@pytest.mark.parametrize("measured, estimate", [(1.0, 0.0), (0.0, 1.0), (math.nan, 1.0)])
def test_band_without_a_ratio(measured, estimate):
    with pytest.raises(StudyError, match="no ratio"):
        study.within(study.PEAK_BAND, measured, estimate)


def test_supply_figures_of_the_bench_cells():
    assert study.has_supply_figure("tiskew_nand2h_1") and study.has_supply_figure("sg13g2_nand2_1")
    assert not study.has_supply_figure("sg13g2_buf_2") and not study.has_supply_figure("sg13g2_dlhq_1")
    assert study.bench_cell("tiskew_invh_4") == "invh_4" and study.bench_cell("sg13g2_inv_4") == "inv_4"
    assert study.stage_of("b2_l3_nand_a") == "b2_nand_a"


def test_missing_supply_run(tmp_path):
    with pytest.raises(StudyError, match="no run of bench supply"):
        study.supply_peaks(tmp_path, ["tiskew_invh_1"])


INVERTER = Behaviour("inv", ("A",), {"Y": parse_function("!A")})


def two_stages():
    instances = {f"b1_l{lane}_{stage}": Instance(f"b1_l{lane}_{stage}", master, {"A": f"a{stage}{lane}", "Y": f"y{stage}{lane}"})
                 for lane in range(2) for stage, master in (("x", "big"), ("z", "small"))}
    return Netlist("test", "case", {}, instances)


@pytest.mark.parametrize("lanes_big, lanes_small, stage", [(1, 2, "b1_z"), (2, 1, "b1_x")])
def test_peak_takes_the_greater_stage(lanes_big, lanes_small, stage):
    # one "big" cell draws 1.5 times a "small" one
    peaks = {("big", "rise"): 1.5e-4, ("big", "fall"): 1e-6, ("small", "rise"): 1e-4, ("small", "fall"): 1e-6}
    netlist = two_stages()
    before = {net: 0 for instance in netlist.instances.values() for net in instance.pins.values()}
    after = dict(before)
    for lane in range(lanes_big):
        after[f"yx{lane}"] = 1
    for lane in range(lanes_small):
        after[f"yz{lane}"] = 1
    best = study.peak_estimate(netlist, {"big": INVERTER, "small": INVERTER}, [before, after], [1e-9], peaks)
    assert best.stage == stage and best.edge == "rise"
    assert best.current == pytest.approx(max(lanes_big * 1.5e-4, lanes_small * 1e-4))


def test_peak_without_switching():
    netlist = two_stages()
    state = {net: 0 for instance in netlist.instances.values() for net in instance.pins.values()}
    peaks = {("big", "rise"): 1e-4, ("big", "fall"): 1e-6, ("small", "rise"): 1e-4, ("small", "fall"): 1e-6}
    with pytest.raises(StudyError, match="no cell"):
        study.peak_estimate(netlist, {"big": INVERTER, "small": INVERTER}, [state, state], [1e-9], peaks)


# ============================================================================
# Deck against a hand calculation
# ============================================================================

# A stand-in block draws 1 mA through a resistor and, in every cycle, a
# 2 mA trapezoid with 0.2 ns edges and 0.3 ns top. Behind the package the
# supply then delivers 1 mA plus 2 mA x 0.5 ns of charge each cycle, peaks at
# 3 mA and changes at 10 mA/ns. The dip of L dI/dt (10 mV) moves the
# resistor's current by less than 1%.
STAND_IN = """* stand-in for the routed block
.subckt pipeline_block VDD VSS VDD_SW WAKE CLK RST_N D_0 D_1 D_2 D_3 Y_0 Y_1 Y_2 Y_3
+ QA_0 QA_1 QA_2 QA_3 QB_0 QB_1 QB_2 QB_3
R_DC    VDD VSS 1.2k
I_PULSE VDD VSS PULSE(0 2m {start} 0.2n 0.2n 0.3n {period})
R_SW    VDD VDD_SW 1
{probes}
.ends
"""

# Every lane's probes and output read its D input, through 1 kohm each.
PROBES = "\n".join(f"R_{kind}_{lane} D_{lane} {kind}_{lane} 1k" for lane in range(4) for kind in ("QA", "QB", "Y"))


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    work = tmp_path_factory.mktemp("pipeline_deck")
    schedule = Schedule.build(PERIOD, bench())
    (work / "block.spice").write_text(STAND_IN.format(start=f"{schedule.start + 0.1e-9:g}", period=f"{PERIOD:g}",
                                                      probes=PROBES))
    (work / "stimulus.spice").write_text(study.stimulus(schedule))
    output = spice.run(study.deck(spice.TT, study.BENCH.read_text()), work, "pipeline")
    return schedule, output


def test_deck_by_hand(stand_in):
    _, output = stand_in
    figures = study.parse_figures(output, list(study.SUPPLY_FIGURES))
    dc = VDD / 1.2e3
    assert figures["peak_ma"] == pytest.approx(1e3 * dc + 2.0, rel=0.01)
    assert figures["charge_pc"] == pytest.approx(1e12 * (dc * PERIOD + 2e-3 * 0.5e-9), rel=0.01)
    assert figures["mean_ma"] == pytest.approx(figures["charge_pc"] / (PERIOD * 1e9), rel=0.01)
    assert figures["didt_ma_ns"] == pytest.approx(10.0, rel=0.05)


def test_deck_reads_every_sample(stand_in):
    schedule, output = stand_in
    names = [name for name, *_ in schedule.samples()]
    readings = study.parse_figures(output, names)
    for name, time, net, index in schedule.samples():
        lane = int(name.split("_")[1])
        inputs = [event.ports[f"D[{lane}]"] for event in schedule.events[:index] if f"D[{lane}]" in event.ports]
        assert readings[name] == pytest.approx(inputs[-1] * VDD, abs=0.01), name


def test_missing_sample_fails(stand_in, tmp_path):
    schedule, output = stand_in
    netlist = Netlist("test", "pipeline", {}, {})
    run = study.Run("case", "tiskew", PERIOD, tmp_path, schedule, netlist, {}, [])
    cut = "\n".join(line for line in output.splitlines() if not line.startswith("y_3_c1"))
    with pytest.raises(StudyError, match="y_3_c1"):
        study.judge(run, cut, spice.TT, {})


def test_where_in_the_cycle():
    schedule = Schedule.build(PERIOD, bench())
    rise = schedule.rises()[1]
    assert schedule.after_edge(rise + 40e-12) == "40 ps after a rising clock edge"
    assert schedule.after_edge(rise + PERIOD / 2 + 75e-12) == "75 ps after a falling clock edge"
    with pytest.raises(StudyError, match="before the first clock edge"):
        schedule.after_edge(0.1e-9)


def test_deck_places_the_peak(stand_in):
    schedule, output = stand_in
    figures = study.parse_figures(output, list(study.WHERE_FIGURES))
    # the trapezoid's top starts 0.3 ns after the window opens, its first edge 0.1 ns
    assert figures["peak_at_ns"] == pytest.approx((schedule.start + 0.3e-9) * 1e9, abs=0.01)
    assert schedule.start * 1e9 + 0.1 <= figures["didt_at_ns"] <= schedule.start * 1e9 + 0.3


def test_summary_of_a_block():
    instances = {"u1": Instance("u1", "sg13g2_inv_1", {}), "u2": Instance("u2", "sg13g2_inv_1", {}),
                 "f1": Instance("f1", "sg13g2_decap_4", {}), "h1": Instance("h1", "tiskew_hdr_1", {})}
    sizes = {"sg13g2_inv_1": (0.96, 3.78), "sg13g2_decap_4": (1.92, 3.78), "tiskew_hdr_1": (4.0, 7.56)}
    counts, area = study.summary(Netlist("case", "pipeline", {}, instances, frozenset(), sizes))
    assert counts == {"sg13g2_decap_4": 1, "sg13g2_inv_1": 2, "tiskew_hdr_1": 1}
    assert area == pytest.approx(2 * 0.96 * 3.78)
    del sizes["sg13g2_inv_1"]
    with pytest.raises(StudyError, match="no size of master sg13g2_inv_1"):
        study.summary(Netlist("case", "pipeline", {}, instances, frozenset(), sizes))


# ============================================================================
# Study document against its report
# ============================================================================

DOC_REPORT = ROOT / "doc" / "pipeline_study.txt"

# Table 5 columns of doc/pipeline.rst and the report's run headings
RUNS = {"Tiskew at 1.6371 ns": "tiskew_own", "Tiskew at 1.7594 ns": "tiskew_common",
        "Twin at 1.7594 ns": "kit_own"}


def report_runs(text):
    runs, current = {}, None
    for line in text.splitlines():
        if line.startswith("---- ") and " at " in line:
            current = line[5:].split(":", 1)[0]
            runs[current] = {}
        elif current and "=" in line:
            name, value = (item.strip() for item in line.split("=", 1))
            runs[current][name] = float(value)
    return runs


def test_doc_tables_match_the_report():
    from test_studies import list_tables
    tables = list_tables((ROOT / "doc" / "pipeline.rst").read_text())
    runs = report_runs(DOC_REPORT.read_text())
    supply = next(table for table in tables if table and "Ratio at 1.7594 ns" in table[0])
    for row in supply:
        for column, run in RUNS.items():
            printed = runs[run][row["Figure"]]
            assert float(row[column]) == pytest.approx(printed, rel=6e-4), (row["Figure"], column)
        assert float(row["Ratio at 1.7594 ns"]) == pytest.approx(
            runs["tiskew_common"][row["Figure"]] / runs["kit_own"][row["Figure"]], abs=6e-4)
        assert float(row["Ratio, each at its own period"]) == pytest.approx(
            runs["tiskew_own"][row["Figure"]] / runs["kit_own"][row["Figure"]], abs=6e-4)
    estimates = next(table for table in tables if table and "Charge ratio" in table[0])
    for row in estimates:
        run = runs[RUNS[row["Run"]]]
        assert float(row["Charge estimate (pC)"]) == pytest.approx(run["charge_estimate_pc"], rel=6e-4)
        assert float(row["Charge ratio"]) == pytest.approx(run["charge_ratio"], abs=6e-4)
        assert float(row["Peak estimate (mA)"]) == pytest.approx(run["peak_estimate_ma"], rel=6e-4)
        assert float(row["Peak ratio"]) == pytest.approx(run["peak_ratio"], abs=6e-4)


def test_report_states_every_run_correct():
    text = DOC_REPORT.read_text()
    assert text.count("outputs as the model") == 3 and "WRONG" not in text
    assert text.count(": yes") == 6 and ": NO" not in text
