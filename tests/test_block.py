# ============================================================================
# test_block.py   pipeline netlist, flow logs and the block's period
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from block import checks, flowlog, pipeline, study
from char.cells import CELLS as LOGIC_CELLS
from char.liberty import read_liberty, timing_table
from char.netlist import read_netlist

ROOT    = Path(__file__).resolve().parents[1]
BLOCK   = ROOT / "build" / "block"
PERIOD  = ROOT / "block" / "period.tcl"
KIT_LIB = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / \
          "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*)\);\s*$")
PIN      = re.compile(r"\.(\w+)\(([^)]*)\)")

HAND_PERIOD_BAND = 0.01
HAND_DELAY_BAND  = 0.15


# ---------------------------------------------------------------- pipeline netlist
def instances(text):
    found = {}
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match and match.group(1) not in ("module", "input", "output", "wire"):
            master, name, pins = match.groups()
            found[name] = (master, dict(PIN.findall(pins)))
    return found


def test_committed_netlist_is_generated():
    assert (ROOT / "block" / "pipeline.v").read_text() == pipeline.netlist()


def stage_of(block, lane, net):
    if net == f"Y[{lane}]" and block == pipeline.BLOCKS[-1]["name"]:
        return pipeline.CHAIN_END
    match = re.fullmatch(rf"{block}_l{lane}_n(\d+)", net)
    return int(match.group(1)) if match else None


def test_chain_alternates_skew():
    # Stage 1 (the opening NAND) falls on evaluation, so every even stage
    # rises and must be HI-skew, and every odd stage falls and must be LO-skew.
    cells = instances(pipeline.netlist())
    for block in ("b1", "b2"):
        for lane in range(pipeline.LANES):
            assert cells[f"{block}_l{lane}_open"][0] == "sg13g2_nand2_1"
            stages = {}
            for name, (master, pins) in cells.items():
                if name.startswith(f"{block}_l{lane}_") and master.startswith("tiskew_"):
                    stages[stage_of(block, lane, pins["Y"])] = master
            assert sorted(stages) == list(range(2, pipeline.CHAIN_END + 1)), stages
            for stage, master in stages.items():
                skew = read_netlist(ROOT / "cells" / f"{master}.spice", cell=master).skew
                assert (skew < 1) == (stage % 2 == 0), f"{block} lane {lane} stage {stage} is {master}"


def test_and_nor_lane():
    cells = instances(pipeline.netlist())
    assert cells["b1_l0_aoi"] == ("tiskew_a21oil_1", {"A1": "b1_l0_n2", "A2": "b1_l1_n2", "B1": "b1_l2_n2",
                                                      "Y": "b1_l0_n3"})
    assert cells["b2_l0_aoi"][0] == "tiskew_a21oilc_1"
    assert cells["b2_l1_nor"][0] == "tiskew_nor2l_1"


def test_every_row_cell_is_used():
    masters = {master for master, pins in instances(pipeline.netlist()).values()}
    for cell in LOGIC_CELLS:
        assert cell.name in masters, cell.name


def test_drive_4_inverters_drive_the_outputs():
    cells = instances(pipeline.netlist())
    for lane in range(pipeline.LANES):
        master, pins = cells[f"b2_l{lane}_inv_b"]
        assert (master, pins["Y"]) == ("tiskew_invh_4", f"Y[{lane}]")
        master, pins = cells[f"b2_l{lane}_inv_a"]
        assert master == "tiskew_invl_4" and cells[f"b2_l{lane}_inv_b"][1]["A"] == pins["Y"]
        assert cells[f"b1_l{lane}_inv_b"][0] == "tiskew_invh_1"


# ---------------------------------------------------------------- flow logs
# Log folders in the flow's form, written per test because the project never
# commits .log files.
FLOORPLAN = """read_liberty lib/tiskew_tt.lib
read_db 1_synth.odb
Design area 579 um^2 28% utilization.
Elapsed time: 0:00.76[h:]min:sec. CPU time: user 0.60 sys 0.16 (99%). Peak memory: 94208KB.
"""
ROUTE = """[INFO DRT-0199]   Number of violations = 0.
Elapsed time: 1:02:03.50[h:]min:sec. CPU time: user 31.60 sys 0.50 (240%). Peak memory: 190456KB.
"""
FORBIDDEN_ROUTE = """[WARNING ORD-2011] LEF master tiskew_invh_1 has no liberty cell.
Elapsed time: 0:13.04[h:]min:sec. CPU time: user 31.60 sys 0.50 (240%). Peak memory: 190456KB.
"""
LOG_FOLDERS = {
    "clean":      {"2_1_floorplan.log": FLOORPLAN, "5_2_route.log": ROUTE},
    "forbidden":  {"2_1_floorplan.log": FLOORPLAN, "5_2_route.log": FORBIDDEN_ROUTE},
    "no_elapsed": {"2_1_floorplan.log": FLOORPLAN,
                   "5_2_route.log": "[INFO DRT-0199]   Number of violations = 0.\n"},
    "empty":      {"README.txt": "not a log\n"},
}


@pytest.fixture
def logs(tmp_path):
    for folder, files in LOG_FOLDERS.items():
        (tmp_path / folder).mkdir()
        for name, text in files.items():
            (tmp_path / folder / name).write_text(text)
    return tmp_path


def run_flowlog(*args):
    return subprocess.run([sys.executable, "-m", "block.flowlog", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_clean_logs_pass_and_add_up(logs):
    found, times = flowlog.check(logs / "clean", expected=["2_1_floorplan", "5_2_route"])
    assert found == []
    assert times["2_1_floorplan"] == pytest.approx(0.76)
    assert times["5_2_route"] == pytest.approx(3723.5)
    assert run_flowlog(logs / "clean").returncode == 0


def test_forbidden_message_fails(logs):
    found, times = flowlog.check(logs / "forbidden")
    assert [(stage, number) for stage, number, line in found] == [("5_2_route", 1)]
    result = run_flowlog(logs / "forbidden")
    assert result.returncode == 1
    assert "ORD-2011" in result.stdout


def test_missing_stage_fails(logs):
    with pytest.raises(flowlog.FlowLogError, match="6_report"):
        flowlog.check(logs / "clean", expected=["2_1_floorplan", "6_report"])
    assert run_flowlog(logs / "clean", "--expect", "6_report").returncode == 2


@pytest.mark.parametrize("folder", ["no_elapsed", "empty", "missing"])
def test_unreadable_logs_fail(logs, folder):
    with pytest.raises(flowlog.FlowLogError):
        flowlog.check(logs / folder)
    assert run_flowlog(logs / folder).returncode == 2


# ---------------------------------------------------------------- period
def run_period(**variables):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("PERIOD_")}
    environment.update(variables)
    return subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(PERIOD)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def period_inputs(netlist=BLOCK / "6_final.v"):
    return {"PERIOD_LIBS": f"{KIT_LIB} {ROOT / 'lib' / 'tiskew_tt.lib'}",
            "PERIOD_NETLIST": str(netlist), "PERIOD_SPEF": str(BLOCK / "6_final.spef"),
            "PERIOD_SDC": str(BLOCK / "6_final.sdc")}


def figures(text):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(\w+_ns) (\S+)$", text, re.MULTILINE)}


@pytest.fixture(scope="module")
def period_report():
    text = (BLOCK / "period.txt").read_text()
    assert "period_ns" in text
    return text


def test_period_needs_its_inputs():
    inputs = period_inputs()
    del inputs["PERIOD_SPEF"]
    result = run_period(**inputs)
    assert result.returncode != 0
    assert "period_ns" not in result.stdout


def test_period_fails_on_missing_netlist(tmp_path):
    result = run_period(**period_inputs(tmp_path / "none.v"))
    assert "period_ns" not in result.stdout


def test_period_brackets_the_edge(period_report):
    values = figures(period_report)
    assert values["setup_slack_ns"] >= 0
    assert values["failing_slack_ns"] < 0
    assert 0 < values["period_ns"] - values["failing_period_ns"] < 0.002


def report_rows(text):
    return [line.split() for line in text.splitlines()]


def test_period_by_hand_from_the_limiting_path(period_report):
    # The limiting path launches on the falling edge and ends at an output, so
    # half the period must hold its arrival, the output delay and the uncertainty.
    values = figures(period_report)
    path = period_report.split("failing_slack_ns", 1)[1].split("Path Type: max", 1)[1]
    assert "clock clk (fall edge)" in path.split("data arrival time")[0]
    rows = report_rows(path)
    launch = float(next(row for row in rows if row[-3:] == ["clk", "(fall", "edge)"])[1])
    arrival = float(next(row for row in rows if row[-3:] == ["data", "arrival", "time"])[0])
    output = -float(next(row for row in rows if row[-3:] == ["output", "external", "delay"])[0])
    uncertainty = -float(next(row for row in rows if row[-2:] == ["clock", "uncertainty"])[0])
    hand = 2 * (arrival - launch + output + uncertainty)
    assert launch == pytest.approx(values["failing_period_ns"] / 2, abs=0.002)
    assert hand == pytest.approx(values["period_ns"], rel=HAND_PERIOD_BAND)


def bilinear(table, slew, load):
    # Outside the index the end interval is extended, as OpenSTA does.
    def bracket(index, value):
        for position in range(len(index) - 1):
            if value <= index[position + 1]:
                return position
        return len(index) - 2

    i = bracket(table.index_1, slew)
    j = bracket(table.index_2, load)
    s0, s1 = table.index_1[i], table.index_1[i + 1]
    c0, c1 = table.index_2[j], table.index_2[j + 1]
    u = (slew - s0) / (s1 - s0)
    v = (load - c0) / (c1 - c0)
    values = table.values
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def test_last_stage_delay_by_hand_from_the_liberty(period_report):
    path = period_report.split("failing_slack_ns", 1)[1].split("data arrival time", 1)[0]
    rows = [row for row in report_rows(path) if row and row[-1].startswith("(tiskew_")]
    cap, slew_out, delay, time, edge, pin, master = rows[-1]
    previous = rows[-2]
    cell = master.strip("()")
    kind = "cell_rise" if edge == "^" else "cell_fall"
    library = read_liberty(ROOT / "lib" / "tiskew_tt.lib")
    table = timing_table(library, cell, "Y", "A", kind)
    hand = bilinear(table, float(previous[1]), float(cap))
    assert float(delay) == pytest.approx(hand, rel=HAND_DELAY_BAND)


# ---------------------------------------------------------------- kit twin
def test_committed_twin_is_generated():
    assert (ROOT / "block" / "pipeline_kit.v").read_text() == pipeline.netlist(twin=True)


def test_twin_swaps_only_the_tiskew_logic_cells():
    lefs = study.lefs()
    tiskew = checks.read_reference(ROOT / "block" / "pipeline.v", "pipeline", lefs)
    twin = checks.read_reference(ROOT / "block" / "pipeline_kit.v", "pipeline", lefs)
    assert set(twin.instances) == set(tiskew.instances)
    assert twin.ports == tiskew.ports
    for name, instance in tiskew.instances.items():
        other = twin.instances[name]
        assert other.pins == instance.pins, name
        assert other.master == pipeline.KIT_TWIN.get(instance.master, instance.master), name
        assert not other.master.startswith("tiskew_"), name
    swapped = {instance.master for instance in tiskew.instances.values() if instance.master.startswith("tiskew_")}
    assert swapped == set(pipeline.KIT_TWIN)
