# ============================================================================
# test_block_spice.py   routed block to an ngspice subcircuit
# ============================================================================

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from block import checks, spice
from block.spice import SpiceError

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases" / "block_spice"
SMALL_V   = CASES / "small.v"
SMALL_RC  = CASES / "small_spef.txt"

# The case SPEF is kept as .txt, because the project commits no .spef file,
# and the tests read a copy under a .spef name.
SMALL = Path(tempfile.mkdtemp(prefix="block_spice_")) / "small.spef"
SMALL.write_text(SMALL_RC.read_text())
WRITE_ODB = ROOT / "tests" / "cases" / "block" / "write_odb.py"
BUILT     = ROOT / "build" / "block" / "6_final.odb"
BUILT_RC  = ROOT / "build" / "block" / "6_final.spef"
KIT_LEF   = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/lef"
SITES_LEF = ROOT / "lef" / "tiskew_sites.lef"
CELL_LEFS = sorted(path for path in (ROOT / "lef").glob("*.lef") if path != SITES_LEF)
LEFS      = [KIT_LEF / "sg13g2_tech.lef", KIT_LEF / "sg13g2_stdcell.lef", SITES_LEF, *CELL_LEFS]

SUBCKT = ".subckt pipeline_block VDD VSS VDD_SW WAKE CLK RST_N D_0 D_1 D_2 D_3 Y_0 Y_1 Y_2 Y_3"

# small.spef by hand, in pF
NET_TOTALS = {"CLK": 0.0012, "D_0": 0.0009, "D_1": 0.0003, "D_2": 0.0001, "D_3": 0.0001,
              "RST_N": 0.0004, "WAKE": 0.0005, "Y_0": 0.0004, "Y_1": 0.0001, "Y_2": 0.0001,
              "Y_3": 0.0001, "hdr_a_eno": 0.0006, "n1": 0.0007, "q": 0.0008}


# ============================================================================
# Case databases
# ============================================================================

def database(netlist, path):
    command = ["openroad", "-python", "-no_init", "-no_splash", "-exit", str(WRITE_ODB), "--top", "pipeline",
               *[item for lef in LEFS for item in ("--lef", str(lef))],
               "--power", "VDD", "--power", "VDD_SW", "--ground", "VSS", str(netlist), str(path)]
    result = subprocess.run(command, capture_output=True, text=True, errors="replace")
    if result.returncode != 0 or not path.is_file():
        raise RuntimeError(f"{netlist} was not written as a database (exit {result.returncode}):\n"
                           + result.stdout[-2000:] + result.stderr[-2000:])
    return path


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("block_spice")
    open_supply = folder / "open_supply.v"
    open_supply.write_text(SMALL_V.read_text().replace(
        " sg13g2_decap_4 decap (.VDD(VDD_SW),\n    .VSS(VSS));", " sg13g2_decap_4 decap (.VDD(VDD_SW));"))
    return {"small": database(SMALL_V, folder / "small.odb"),
            "open_supply": database(open_supply, folder / "open_supply.odb"),
            "folder": folder}


def generate(cases, mode="chain", reduced=False, spef=SMALL, odb=None, **options):
    out = cases["folder"] / f"out_{mode}_{int(reduced)}.sp"
    spice.write(odb or cases["small"], spef, mode, reduced, out, **options)
    return out.read_text()


def edited(cases, name, *edits):
    text = SMALL.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = cases["folder"] / name
    path.write_text(text)
    return path


def body(text):
    return text.split(SUBCKT, 1)[1].split(".ends", 1)[0].strip().splitlines()


def instances(text):
    return {line.split()[0]: line.split()[1:] for line in body(text) if line.startswith("X")}


def elements(text, kind):
    found = []
    for line in body(text):
        if line.startswith(kind):
            name, first, second, value = line.split()
            found.append((first, second, float(value)))
    return found


# ============================================================================
# Mapping
# ============================================================================

def test_subcircuit_and_instances(cases):
    text = generate(cases)
    assert SUBCKT in text
    assert instances(text) == {
        "Xdecap": ["VDD_SW", "VSS", "sg13g2_decap_4"],
        "Xfill":  ["VDD_SW", "VSS", "sg13g2_fill_1"],
        "Xhdr_a": ["VSS", "VDD_SW", "VDD", "hdr_a:EN", "hdr_a:ENO", "tiskew_hdr_1"],
        "Xhdr_b": ["VSS", "VDD_SW", "VDD", "hdr_b:EN", "hdr_b:ENO", "tiskew_hdr_1"],
        "Xinv":   ["inv:Y", "inv:A", "VDD_SW", "VSS", "sg13g2_inv_1"],
        "Xlatch": ["latch:Q", "latch:D", "latch:GATE_N", "latch:RESET_B", "VDD_SW", "VSS", "sg13g2_dllrq_1"],
        "Xnand":  ["nand:Y", "nand:A", "nand:B", "VDD_SW", "VSS", "tiskew_nand2h_1"],
    }


def test_reduced_instances_on_nets(cases):
    found = instances(generate(cases, reduced=True))
    assert found["Xlatch"] == ["q", "D_0", "CLK", "RST_N", "VDD_SW", "VSS", "sg13g2_dllrq_1"]
    assert found["Xhdr_a"] == ["VSS", "VDD_SW", "VDD", "WAKE", "hdr_a_eno", "tiskew_hdr_1"]
    assert found["Xinv"] == ["Y_0", "n1", "VDD_SW", "VSS", "sg13g2_inv_1"]


def test_listing_comments(cases):
    text = generate(cases)
    assert "* instances   7: sg13g2_decap_4 1, sg13g2_dllrq_1 1, sg13g2_fill_1 1, sg13g2_inv_1 1, " \
           "tiskew_hdr_1 2, tiskew_nand2h_1 1" in text
    assert "* headers     2" in text
    assert "* power nets  VDD, VDD_SW, VSS are not in the SPEF" in text
    assert "* open pins   hdr_b.ENO" in text


def test_includes(cases):
    lines = generate(cases).splitlines()
    assert ".include sg13g2_stdcell.spice" in lines
    assert f".include {ROOT / 'build' / 'extracted' / 'tiskew_hdr_1.spice'}" in lines
    assert f".include {ROOT / 'build' / 'extracted' / 'tiskew_nand2h_1.spice'}" in lines


# ============================================================================
# SPEF elements
# ============================================================================

def test_spef_elements(cases):
    text = generate(cases)
    resistors = elements(text, "R")
    capacitors = elements(text, "C")
    assert len(resistors) == 14
    assert len(capacitors) == 30
    assert ("CLK", "CLK:5", 10.0) in resistors
    assert ("hdr_a_eno:4", "hdr_b:EN", 35.0) in resistors
    assert ("inv:Y", "Y_0", 7.0) in resistors
    assert ("CLK:5", "VSS", pytest.approx(0.4e-15)) in capacitors


def test_coupling_written_once(cases):
    capacitors = elements(generate(cases), "C")
    couplings = [(first, second, value) for first, second, value in capacitors if second != "VSS"]
    assert couplings == [("CLK:5", "D_0:3", pytest.approx(0.3e-15)),
                         ("nand:Y", "q:3", pytest.approx(0.3e-15))]


def test_units_from_header(cases):
    text = SMALL.read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF").replace("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM")
    lines, section = [], None
    for line in text.splitlines():
        tokens = line.split()
        if line.startswith("*D_NET"):
            tokens[2] = f"{float(tokens[2]) * 1e3:.6g}"
        elif line in ("*CONN", "*CAP", "*RES"):
            section = line
        elif tokens and tokens[0].isdigit() and section in ("*CAP", "*RES"):
            tokens[-1] = f"{float(tokens[-1]) * (1e3 if section == '*CAP' else 1e-3):.6g}"
        lines.append(" ".join(tokens))
    scaled = cases["folder"] / "scaled.spef"
    scaled.write_text("\n".join(lines) + "\n")
    for reduced in (False, True):
        first = body(generate(cases, reduced=reduced))
        second = body(generate(cases, reduced=reduced, spef=scaled))
        assert [line.split()[:-1] for line in first] == [line.split()[:-1] for line in second]
        assert [float(line.split()[-1]) for line in first if line.startswith(("R", "C"))] == \
            pytest.approx([float(line.split()[-1]) for line in second if line.startswith(("R", "C"))], rel=1e-9)


def test_reader_units_and_totals():
    read = spice.read_spef(SMALL)
    assert read.units == {"C": 1e-12, "R": 1.0}
    assert read.design == "pipeline"
    assert read.nets["CLK"].total == pytest.approx(1.2e-15)
    assert read.node_net["q:3"] == "q"
    assert read.node_net["hdr_b:EN"] == "hdr_a_eno"


# ============================================================================
# Reduced form
# ============================================================================

def test_reduced_totals(cases):
    reduced = elements(generate(cases, reduced=True), "C")
    assert not elements(generate(cases, reduced=True), "R")
    assert {first: value for first, second, value in reduced} == \
        {net: pytest.approx(value * 1e-12) for net, value in NET_TOTALS.items()}
    assert all(second == "VSS" for _, second, _ in reduced)


def test_reduced_sum_equals_full_sum(cases):
    full = elements(generate(cases), "C")
    reduced = elements(generate(cases, reduced=True), "C")

    # a coupling capacitor counts once on each of its two nets
    full_sum = sum(value * (1 if second == "VSS" else 2) for _, second, value in full)
    assert sum(value for _, _, value in reduced) == pytest.approx(full_sum, rel=1e-9)


# ============================================================================
# Modes
# ============================================================================

def test_mode_all_against_chain(cases):
    chain = body(generate(cases, "chain"))
    every = body(generate(cases, "all"))
    changed = [(first, second) for first, second in zip(chain, every) if first != second]
    assert len(chain) == len(every)
    assert changed == [("Xhdr_b VSS VDD_SW VDD hdr_b:EN hdr_b:ENO tiskew_hdr_1",
                        "Xhdr_b VSS VDD_SW VDD WAKE hdr_b:ENO tiskew_hdr_1")]

    # the ENO net keeps its wire
    assert ("hdr_a_eno:4", "hdr_b:EN", 35.0) in elements("\n".join([SUBCKT, *every, ".ends"]), "R")


def test_mode_all_reduced(cases):
    chain = instances(generate(cases, "chain", reduced=True))
    every = instances(generate(cases, "all", reduced=True))
    assert chain["Xhdr_b"][3] == "hdr_a_eno"
    assert every["Xhdr_b"][3] == "WAKE"
    assert every["Xhdr_a"] == chain["Xhdr_a"]
    assert ("hdr_a_eno", "VSS", pytest.approx(0.6e-15)) in elements(generate(cases, "all", reduced=True), "C")


# ============================================================================
# Failures
# ============================================================================

def test_missing_spef_fails(cases):
    with pytest.raises(SpiceError, match="none.spef: cannot read the SPEF .no such file.*make block"):
        generate(cases, spef=cases["folder"] / "none.spef")


def test_missing_end_fails(cases):
    path = edited(cases, "no_end.spef", ("2 *12:4 *23:EN 35\n*END\n", "2 *12:4 *23:EN 35\n"))
    with pytest.raises(SpiceError, match=r"\*D_NET before the \*END of net hdr_a_eno"):
        generate(cases, spef=path)


def test_missing_last_end_fails(cases):
    path = edited(cases, "no_last_end.spef", ("2 *14:3 *26:A 13\n*END\n", "2 *14:3 *26:A 13\n"))
    with pytest.raises(SpiceError, match="file ends inside net q .* with no \\*END"):
        generate(cases, spef=path)


def test_unknown_unit_fails(cases):
    path = edited(cases, "unit.spef", ("*C_UNIT 1 PF", "*C_UNIT 1 XF"))
    with pytest.raises(SpiceError, match="unit '1 XF' is not one of FF, PF, NF, UF"):
        generate(cases, spef=path)


def test_unit_outside_header_fails(cases):
    path = edited(cases, "late_unit.spef", ("*D_NET *14 0.0008\n", "*R_UNIT 1 KOHM\n*D_NET *14 0.0008\n"))
    with pytest.raises(SpiceError, match=r"\*R_UNIT outside the header"):
        generate(cases, spef=path)


def test_missing_unit_fails(cases):
    path = edited(cases, "no_unit.spef", ("*R_UNIT 1 OHM\n", ""))
    with pytest.raises(SpiceError, match=r"no \*R_UNIT in the header"):
        generate(cases, spef=path)


def test_node_on_no_net_fails(cases):
    path = edited(cases, "no_net.spef", ("1 *25:Q 0.0001\n", "1 *25:RESET 0.0001\n"))
    with pytest.raises(SpiceError, match="node latch:RESET of net q is on no net"):
        generate(cases, spef=path)


def test_node_of_another_net_fails(cases):
    path = edited(cases, "other_net.spef", ("1 *25:Q *14:3 11\n", "1 *25:Q *13:3 11\n"))
    with pytest.raises(SpiceError, match="node n1:3 in the .CAP or .RES of net q is on net n1"):
        generate(cases, spef=path)


def test_unmapped_name_fails(cases):
    path = edited(cases, "unmapped.spef", ("3 *14:3 0.0003\n", "3 *99:3 0.0003\n"))
    with pytest.raises(SpiceError, match=r"\*99 is not in the name map"):
        generate(cases, spef=path)


def test_garbled_value_fails(cases):
    path = edited(cases, "garbled.spef", ("1 RST_N *25:RESET_B 12\n", "1 RST_N *25:RESET_B 1x2\n"))
    with pytest.raises(SpiceError, match="'1x2' is not a number"):
        generate(cases, spef=path)


def test_wrong_total_fails(cases):
    path = edited(cases, "total.spef", ("*D_NET *14 0.0008\n", "*D_NET *14 0.0009\n"))
    with pytest.raises(SpiceError, match="net q totals 9e-16 F but its .CAP entries sum to 8e-16 F"):
        generate(cases, spef=path)


def test_net_not_in_database_fails(cases):
    extra = "\n*D_NET extra_net 0.0001\n*CONN\n*P extra_net I\n*CAP\n1 extra_net 0.0001\n*END\n"
    path = edited(cases, "extra_net.spef", ("4 *14:3 *26:Y 0.0003\n*RES\n1 *25:Q *14:3 11\n2 *14:3 *26:A 13\n*END\n",
                                            "4 *14:3 *26:Y 0.0003\n*RES\n1 *25:Q *14:3 11\n2 *14:3 *26:A 13\n*END\n"
                                            + extra))
    with pytest.raises(SpiceError, match="net extra_net is not in the database"):
        generate(cases, spef=path)


def test_net_missing_from_spef_fails(cases):
    path = edited(cases, "no_d3.spef", ("*D_NET *5 0.0001\n*CONN\n*P D[3] I\n*CAP\n1 D[3] 0.0001\n*END\n", ""))
    with pytest.raises(SpiceError, match=r"signal nets D\[3\] of the database have no \*D_NET"):
        generate(cases, spef=path)


def test_pin_on_another_net_fails(cases):
    path = edited(cases, "moved_pin.spef", ("*I *26:B I *D tiskew_nand2h_1\n*CAP\n1 D[1] 0.0001\n2 *26:B 0.0002\n"
                                            "*RES\n1 D[1] *26:B 8\n",
                                            "*I *26:A I *D tiskew_nand2h_1\n*CAP\n1 D[1] 0.0001\n2 *26:A 0.0002\n"
                                            "*RES\n1 D[1] *26:A 8\n"))
    with pytest.raises(SpiceError, match="is connected on nets D.1. and q"):
        generate(cases, spef=path)


def test_unknown_master_fails(cases):
    empty = cases["folder"] / "no_cells"
    empty.mkdir(exist_ok=True)
    with pytest.raises(SpiceError, match="master tiskew_hdr_1 of instance hdr_a is in neither"):
        generate(cases, extracted=empty)


def test_unknown_kit_master_fails(cases):
    kit = cases["folder"] / "kit.spice"
    kit.write_text(".subckt sg13g2_fill_1 VDD VSS\n.ends\n")
    with pytest.raises(SpiceError, match="master sg13g2_decap_4 of instance decap is in neither"):
        generate(cases, kit=kit)


def test_supply_pin_on_no_net_fails(cases):
    with pytest.raises(SpiceError, match=r"supply pin decap.VSS \(sg13g2_decap_4\) is on no net"):
        generate(cases, odb=cases["open_supply"])


def test_missing_database_fails(cases):
    result = subprocess.run([sys.executable, "-m", "block.spice", "--odb", str(cases["folder"] / "6_final.odb"),
                             "--spef", str(SMALL), "--mode", "chain", "--out", str(cases["folder"] / "x.sp")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "6_final.odb: cannot read the database (no such file); `make block` builds" in result.stderr


def test_garbled_database_fails(cases):
    with pytest.raises(SpiceError, match="cannot be read by openroad"):
        generate(cases, odb=SMALL)


# ============================================================================
# Probes and extracted kit cells
# ============================================================================

def test_probes_follow_the_ports(cases):
    text = generate(cases, probes=("latch:Q", "inv:A"))
    assert f"{SUBCKT} latch:Q inv:A\n" in text
    assert "* probes      latch:Q, inv:A, after the ports, in this order" in text
    reduced = generate(cases, reduced=True, probes=("latch:Q",))
    assert f"{SUBCKT} q\n" in reduced


@pytest.mark.parametrize("probe, words", [
    ("nolatch:Q", "no instance nolatch"),
    ("latch", "no instance latch"),
    ("latch:QN", r"latch \(sg13g2_dllrq_1\) has no connected pin QN"),
    ("inv:Y", "is on port Y_0 already"),
])
def test_probe_refused(cases, probe, words):
    with pytest.raises(SpiceError, match=words):
        generate(cases, reduced=True, probes=(probe,))


def test_probe_given_twice(cases):
    with pytest.raises(SpiceError, match="given twice"):
        generate(cases, probes=("latch:Q", "latch:Q"))


def test_extracted_kit_cell(cases):
    folder = cases["folder"] / "extracted_kit"
    folder.mkdir(exist_ok=True)
    for path in (ROOT / "build" / "extracted").glob("tiskew_*.spice"):
        (folder / path.name).write_text(path.read_text())
    (folder / "sg13g2_inv_1.spice").write_text(
        "* case\n.subckt sg13g2_inv_1 A Y VSS VDD\nC1 A VSS 1f\n.ends sg13g2_inv_1\n")
    text = generate(cases, extracted=folder, extracted_kit=("sg13g2_inv_1",))
    assert instances(text)["Xinv"] == ["inv:A", "inv:Y", "VSS", "VDD_SW", "sg13g2_inv_1_extracted"]
    assert ".subckt sg13g2_inv_1_extracted A Y VSS VDD\nC1 A VSS 1f\n.ends sg13g2_inv_1_extracted" in text
    assert instances(text)["Xlatch"][-1] == "sg13g2_dllrq_1"
    assert ".include sg13g2_stdcell.spice" in text.splitlines()


def test_extracted_kit_cell_missing(cases):
    with pytest.raises(SpiceError, match="master sg13g2_decap_4 of instance decap is in neither"):
        generate(cases, extracted_kit=("sg13g2_decap_4",))


# ============================================================================
# Routed block
# ============================================================================

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if not BUILT.is_file() or not BUILT_RC.is_file():
        raise FileNotFoundError(f"{BUILT} and {BUILT_RC} are missing; `make block` builds them")
    out = tmp_path_factory.mktemp("built") / "block.sp"
    result = subprocess.run([sys.executable, "-m", "block.spice", "--odb", str(BUILT), "--spef", str(BUILT_RC),
                             "--mode", "chain", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return out.read_text(), checks.read_block(BUILT)["database"]


def test_built_block_every_instance(built):
    text, netlist = built
    assert set(instances(text)) == {f"X{name}" for name in netlist.instances}


def test_built_block_headers_on_supplies(built):
    text, netlist = built
    headers = {name: pins for name, pins in instances(text).items() if pins[-1] == "tiskew_hdr_1"}
    assert len(headers) == 12
    assert "* headers     12" in text

    # tiskew_hdr_1 ports: VSS VDD TVDD EN ENO
    for pins in headers.values():
        assert pins[:3] == ["VSS", "VDD_SW", "VDD"]
