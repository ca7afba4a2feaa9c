# ============================================================================
# test_block_checks.py   enable-chain and master checks of the block
# ============================================================================

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from block import checks
from block.checks import Instance, Netlist, Port, enable_chain, longest, masters
from tests.cases.block import make_cases

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases" / "block"
FINAL     = CASES / "final.v"
REFERENCE = ROOT / "block" / "pipeline.v"
WRITE_ODB = CASES / "write_odb.py"
BUILT     = ROOT / "build" / "block" / "6_final.odb"
KIT_LEF   = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/lef"
SITES_LEF = ROOT / "lef" / "tiskew_sites.lef"
CELL_LEFS = sorted(path for path in (ROOT / "lef").glob("*.lef") if path != SITES_LEF)
LEFS      = [KIT_LEF / "sg13g2_tech.lef", KIT_LEF / "sg13g2_stdcell.lef", SITES_LEF, *CELL_LEFS]
JOBS      = len(os.sched_getaffinity(0))

PASS, FAIL, ERROR = 0, 1, 2


def lef_options(lefs=LEFS):
    return [item for lef in lefs for item in ("--lef", str(lef))]


def chain_command(database):
    return ["enable-chain", database]


def masters_command(database, reference=REFERENCE, top="pipeline", lefs=LEFS):
    return ["masters", *lef_options(lefs), "--reference", reference, "--top", top, database]


def top_of(name):
    if name.startswith("chain_"):
        return "top"
    return "pipeline_x" if name == "case_module_renamed.v" else "pipeline"


def problems(result):
    marker = ": FAIL "
    return [line.split(marker, 1)[1] for line in result.stdout.splitlines() if marker in line]


# ============================================================================
# Expected results
# ============================================================================

# case netlist: words of the one expected problem, or of the first when more follow
CHAIN_FAILS = {
    "case_chain_buffer.v":   "chain_buf.A (sg13g2_buf_1) is on chain net PSW_ROW_12_0_ENO",
    "case_wake_buffer.v":    "input1.A (sg13g2_buf_1) is on chain net WAKE",
    "case_en_undriven.v":    "EN of PSW_ROW_14_0 is on net PSW_ROW_14_0_EN, which nothing drives",
    "case_en_open.v":        "EN of PSW_ROW_14_0 is not connected",
    "case_two_drivers.v":    "chain net PSW_ROW_16_1_ENO has 2 drivers: header PSW_ROW_16_1, header PSW_ROW_17_0",
    "case_header_loop.v":    "not reached from WAKE: PSW_ROW_17_0, PSW_ROW_17_1",
    "case_no_headers.v":     "no header (tiskew_hdr_1) in the netlist",
    "case_wake_not_port.v":  "no scalar port WAKE",
    "case_wake_output.v":    "WAKE is an output port, not an input",
    "case_assign.v":         "chain net WAKE has 2 drivers: port WAKE, header PSW_ROW_12_0",
    "chain_self_loop.v":     "not reached from WAKE: a2",
    "chain_wake_driven.v":   "chain net WAKE has 2 drivers: port WAKE, header a1",
    "chain_port_on_eno.v":   "port Y is on chain net Y",
}

CHAIN_SINGLE = ("case_two_drivers.v", "case_header_loop.v", "case_no_headers.v", "chain_port_on_eno.v")

CHAIN_LONGEST = ("chain_long_first.v", "chain_long_last.v")

CHAIN_PASSES = ("case_extra_load.v", "case_master_swap.v", "case_pins_swapped.v", "case_extra_fill.v",
                "case_extra_decap.v", "case_escaped.v", "case_escaped_bit.v", *CHAIN_LONGEST)

MASTER_FAILS = {
    "case_master_swap.v":            ["b1_l0_nand_a is sg13g2_nand2_1, reference tiskew_nand2h_1"],
    "case_missing_instance.v":       ["instance b2_l1_nor (tiskew_nor2l_1) is missing"],
    "case_pins_swapped.v":           ["b1_l2_nand_b.A is on b1_l3_n3, reference b1_l2_n3",
                                      "b1_l2_nand_b.B is on b1_l2_n3, reference b1_l3_n3"],
    "case_extra_load.v":             ["extra instance hold_buf (sg13g2_buf_1) has A on b1_l0_n3, X on hold_x"],
    "case_extra_supply_on_chain.v":  ["extra instance DECAP_0 (sg13g2_decap_4) has VDD on b1_l0_n3"],
    "case_header_supply_on_chain.v": ["extra header PSW_ROW_17_1 has TVDD on b1_l0_n3 beside EN and ENO"],
    "case_chain_buffer.v":           ["extra instance chain_buf (sg13g2_buf_1) has A on PSW_ROW_12_0_ENO, X on chain_buf_x"],
    "case_port_missing.v":           ["port RST_N is missing"],
    "case_port_direction.v":         ["port RST_N is an inout, reference input"],
    "case_module_renamed.v":         ["module is pipeline_x, reference pipeline"],
    "case_escaped_bit.v":            ["b1_l0_latch.D is on D\\[0\\], reference D[0]"],
}

MASTER_PASSES = ("case_extra_fill.v", "case_extra_decap.v", "case_escaped.v")


# ============================================================================
# Case databases and check runs
# ============================================================================

# Every case netlist is turned into a database by OpenROAD, and every check
# runs as its own process, both spread over the machine's cores.
class Block:
    def __init__(self, folder):
        self.folder = folder
        self.results = {}
        self.final = None

    def database(self, name):
        return self.folder / Path(name).with_suffix(".odb").name


def convert(netlist, database, top):
    command = ["openroad", "-python", "-no_init", "-no_splash", "-exit", str(WRITE_ODB),
               "--top", top, *lef_options(), str(netlist), str(database)]
    result = subprocess.run(command, capture_output=True, text=True, errors="replace")
    if result.returncode != 0 or not database.is_file():
        raise RuntimeError(f"{netlist} was not written as a database (exit {result.returncode}):\n"
                           + result.stdout[-2000:] + result.stderr[-2000:])


def check(arguments, path=None):
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, "-m", "block.checks", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, env=environment)


def fake_openroad(folder, body):
    folder.mkdir()
    script = folder / "openroad"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def planned_runs(block):
    folder = block.folder
    final = block.database("final.v")
    runs = {}
    for name in (*CHAIN_FAILS, *CHAIN_PASSES):
        runs["chain", name] = (chain_command(block.database(name)),)
    for name in (*MASTER_FAILS, *MASTER_PASSES):
        runs["masters", name] = (masters_command(block.database(name)),)
    runs["chain", "final"] = (chain_command(final),)
    runs["masters", "final"] = (masters_command(final),)
    runs["masters", "itself"] = (masters_command(block.database("pipeline.v")),)
    runs["masters", "roles swapped"] = (masters_command(block.database("pipeline.v"), reference=FINAL),)

    # unreadable inputs
    missing = folder / "missing" / "6_final.odb"
    cut_off = folder / "cut_off.odb"
    runs["chain", "missing"] = (chain_command(missing),)
    runs["masters", "missing"] = (masters_command(missing),)
    runs["chain", "cut off"] = (chain_command(cut_off),)
    runs["masters", "cut off"] = (masters_command(cut_off),)
    runs["chain", "directory"] = (chain_command(folder),)
    runs["chain", "netlist as database"] = (chain_command(FINAL),)
    runs["masters", "directory"] = (masters_command(folder),)
    runs["masters", "reference missing"] = (masters_command(final, reference=folder / "pipeline.v"),)
    runs["masters", "reference cut off"] = (masters_command(final, reference=folder / "case_cut_off.v"),)
    runs["masters", "reference directory"] = (masters_command(final, reference=folder),)
    runs["masters", "lef missing"] = (masters_command(final, lefs=[*LEFS, folder / "tiskew_none.lef"]),)
    runs["masters", "lef left out"] = (masters_command(final, lefs=LEFS[:3]),)
    runs["masters", "no lef"] = (["masters", "--reference", REFERENCE, "--top", "pipeline", final],)
    runs["chain", "no database"] = (["enable-chain"],)

    # openroad itself
    absent = folder / "no_openroad"
    absent.mkdir()
    runs["chain", "openroad absent"] = (chain_command(final), str(absent))
    crashing = fake_openroad(folder / "crashing", "kill -SEGV $$")
    runs["chain", "openroad crash"] = (chain_command(final), crashing)
    runs["masters", "openroad crash"] = (masters_command(final), crashing)
    silent = fake_openroad(folder / "silent", "exit 0")
    runs["chain", "openroad silent"] = (chain_command(final), silent)
    raising = fake_openroad(folder / "raising", "echo 'RuntimeError: STA-0171' >&2\nexit 1")
    runs["chain", "openroad exit 1"] = (chain_command(final), raising)

    if BUILT.is_file():
        runs["chain", "built"] = (chain_command(BUILT),)
        runs["masters", "built"] = (masters_command(BUILT),)
    return runs


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    assert shutil.which("openroad"), "openroad is not on PATH"
    block = Block(tmp_path_factory.mktemp("block_cases"))
    sources = {"final.v": FINAL, "pipeline.v": REFERENCE}
    for name, text in make_cases.cases().items():
        (block.folder / name).write_text(text)
        if name != "case_cut_off.v":
            sources[name] = block.folder / name
    for path in CASES.glob("chain_*.v"):
        sources[path.name] = path

    with ThreadPoolExecutor(JOBS) as pool:
        jobs = [pool.submit(convert, path, block.database(name), top_of(name)) for name, path in sources.items()]
        for job in jobs:
            job.result()

    whole = block.database("final.v").read_bytes()
    (block.folder / "cut_off.odb").write_bytes(whole[:len(whole) // 2])

    runs = planned_runs(block)
    with ThreadPoolExecutor(JOBS) as pool:
        jobs = {key: pool.submit(check, *run) for key, run in runs.items()}
        final_netlist = pool.submit(checks.read_block, block.database("final.v"))
        block.results = {key: job.result() for key, job in jobs.items()}
        block.final = final_netlist.result()["database"]
    return block


def result(block, check, name):
    return block.results[check, name]


def assert_error(run, *words):
    assert run.returncode == ERROR, run.stdout + run.stderr
    assert "ERROR" in run.stderr
    for word in words:
        assert str(word) in run.stderr, run.stderr


# ============================================================================
# Real final netlist
# ============================================================================

def test_cases_are_written(block):
    names = make_cases.cases()
    assert "case_chain_buffer.v" in names and "case_master_swap.v" in names
    for name in names:
        assert (block.folder / name).is_file()
        if name != "case_cut_off.v":
            assert block.database(name).is_file()


def test_final_passes_both_checks(block):
    for check in ("chain", "masters"):
        run = result(block, check, "final")
        assert run.returncode == PASS, run.stdout + run.stderr


def test_final_daisy_tree(block):
    problems_found, tree = enable_chain(block.final)
    assert problems_found == []
    assert len(tree) == 12
    assert longest(tree) == 7
    assert tree["PSW_ROW_12_0"] == ("WAKE", 1)
    assert tree["PSW_ROW_13_0"] == ("PSW_ROW_12_0", 2)
    assert tree["PSW_ROW_17_1"] == ("PSW_ROW_16_1", 7)


def test_final_report_prints_tree(block):
    out = result(block, "chain", "final").stdout
    assert "headers         12" in out
    assert "longest chain   7 headers from WAKE" in out
    assert "PSW_ROW_17_1  PSW_ROW_16_1  7" in out


def test_built_block_passes_both_checks(block):
    assert ("chain", "built") in block.results, f"{BUILT.relative_to(ROOT)} is not built: run make block"
    for check in ("chain", "masters"):
        run = result(block, check, "built")
        assert run.returncode == PASS, run.stdout + run.stderr


# ============================================================================
# Enable chain
# ============================================================================

@pytest.mark.parametrize("name", CHAIN_FAILS)
def test_chain_fails(block, name):
    run = result(block, "chain", name)
    assert run.returncode == FAIL, run.stdout + run.stderr
    assert problems(run)[0] == CHAIN_FAILS[name]


@pytest.mark.parametrize("name", CHAIN_SINGLE)
def test_chain_single_problem(block, name):
    assert len(problems(result(block, "chain", name))) == 1


def test_buffered_enable_names_the_lost_headers(block):
    found = problems(result(block, "chain", "case_wake_buffer.v"))
    assert "EN of PSW_ROW_12_0 is on net net1, which nothing drives" in found
    assert any(problem.startswith("not reached from WAKE: PSW_ROW_12_1,") for problem in found)


@pytest.mark.parametrize("name", CHAIN_LONGEST)
def test_longest_chain_either_order(block, name):
    run = result(block, "chain", name)
    assert run.returncode == PASS, run.stdout + run.stderr
    assert "longest chain   3 headers from WAKE" in run.stdout


@pytest.mark.parametrize("name", CHAIN_PASSES)
def test_chain_ignores_logic_edits(block, name):
    run = result(block, "chain", name)
    assert run.returncode == PASS, run.stdout + run.stderr


# ---------------------------------------------------------------- in memory
def header(name, enable, acknowledge=None):
    pins = {"EN": enable, **({"ENO": acknowledge} if acknowledge else {})}
    return Instance(name, "tiskew_hdr_1", pins, frozenset({"VDD", "VSS", "TVDD"}))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_longest_picks_either_branch(order):
    # branch a is three headers long, branch b one
    branches = {
        "a": [header("a1", "WAKE", "a1_eno"), header("a2", "a1_eno", "a2_eno"), header("a3", "a2_eno")],
        "b": [header("b1", "WAKE")],
    }
    instances = {item.name: item for branch in order for item in branches[branch]}
    netlist = Netlist("memory", "top", {"WAKE": Port("input", "WAKE")}, instances)
    found, tree = enable_chain(netlist)
    assert found == []
    assert longest(tree) == 3
    assert tree["a3"] == ("a2", 3) and tree["b1"] == ("WAKE", 1)


# ============================================================================
# Masters
# ============================================================================

@pytest.mark.parametrize("name", MASTER_FAILS)
def test_masters_fail(block, name):
    run = result(block, "masters", name)
    assert run.returncode == FAIL, run.stdout + run.stderr
    assert problems(run) == MASTER_FAILS[name]


@pytest.mark.parametrize("name", MASTER_PASSES)
def test_masters_pass(block, name):
    run = result(block, "masters", name)
    assert run.returncode == PASS, run.stdout + run.stderr
    assert problems(run) == []


def test_reference_against_itself(block):
    run = result(block, "masters", "itself")
    assert run.returncode == PASS, run.stdout + run.stderr


def test_reference_instances_each_named(block):
    found = problems(result(block, "masters", "roles swapped"))
    assert found and all(problem.startswith("instance PSW_ROW_") for problem in found)
    assert len(found) == 12


# ---------------------------------------------------------------- supplies in memory
def inverter(pins):
    return Instance("u1", "sg13g2_inv_1", pins, frozenset({"VDD", "VSS"}))


REFERENCE_NETLIST = Netlist("memory", "top", {"A": Port("input", "A"), "Y": Port("output", "Y")},
                            {"u1": inverter({"A": "A", "Y": "Y"})})


def test_supplies_on_supply_nets_left_out():
    # VDD is a POWER net with its port, VSS a signal net that holds supply pins only
    ports = {**REFERENCE_NETLIST.ports, "VDD": Port("inout", "VDD", supply=True)}
    final = Netlist("memory", "top", ports, {"u1": inverter({"A": "A", "Y": "Y", "VDD": "VDD", "VSS": "VSS"})},
                    frozenset({"VDD"}))
    assert masters(REFERENCE_NETLIST, final)[0] == []


def test_supplies_on_signal_nets_count():
    ports = {**REFERENCE_NETLIST.ports, "VDD": Port("inout", "A", supply=True)}
    final = Netlist("memory", "top", ports, {"u1": inverter({"A": "A", "Y": "Y", "VSS": "Y"})})
    assert masters(REFERENCE_NETLIST, final)[0] == ["port VDD is not in the reference",
                                                    "u1.VSS is on Y, reference no net"]


def test_port_on_another_net():
    ports = {"A": Port("input", "A_net"), "Y": Port("output", "Y")}
    final = Netlist("memory", "top", ports, {"u1": inverter({"A": "A", "Y": "Y"})})
    assert masters(REFERENCE_NETLIST, final)[0] == ["port A is on A_net, reference A"]


# ============================================================================
# Inputs that cannot be read
# ============================================================================

@pytest.mark.parametrize("check", ["chain", "masters"])
def test_missing_database_fails(block, check):
    assert_error(result(block, check, "missing"), "cannot read the database", "6_final.odb")


@pytest.mark.parametrize("check", ["chain", "masters"])
def test_cut_off_database_fails(block, check):
    assert_error(result(block, check, "cut off"), "cut_off.odb", "cannot be read by openroad")


@pytest.mark.parametrize("check", ["chain", "masters"])
def test_directory_fails(block, check):
    assert_error(result(block, check, "directory"), "cannot read the database", block.folder)


def test_netlist_as_database_fails(block):
    assert_error(result(block, "chain", "netlist as database"), FINAL.name, "not an OpenDB Database")


def test_missing_reference_fails(block):
    assert_error(result(block, "masters", "reference missing"), "cannot read the reference", "pipeline.v")


def test_cut_off_reference_fails(block):
    assert_error(result(block, "masters", "reference cut off"), "case_cut_off.v", "syntax error")


def test_directory_reference_fails(block):
    assert_error(result(block, "masters", "reference directory"), "cannot read the reference")


def test_missing_lef_fails(block):
    assert_error(result(block, "masters", "lef missing"), "cannot read the LEF", "tiskew_none.lef")


def test_lef_left_out_fails(block):
    assert_error(result(block, "masters", "lef left out"), "pipeline.v", "LEF master tiskew_")


def test_no_argument_fails(block):
    assert result(block, "masters", "no lef").returncode != PASS
    assert result(block, "chain", "no database").returncode != PASS


# ---------------------------------------------------------------- openroad
def test_openroad_absent_fails(block):
    assert_error(result(block, "chain", "openroad absent"), "openroad is not on PATH")


@pytest.mark.parametrize("check", ["chain", "masters"])
def test_openroad_crash_fails(block, check):
    assert_error(result(block, check, "openroad crash"), "killed by signal 11")


def test_openroad_without_netlist_fails(block):
    assert_error(result(block, "chain", "openroad silent"), "exited 0 but left no netlist")


def test_openroad_exception_fails(block):
    # a Python exception inside openroad exits 1, which must not read as FAIL
    assert_error(result(block, "chain", "openroad exit 1"), "exit 1", "RuntimeError: STA-0171")
