# ============================================================================
# test_netlists.py   cell netlists, size limits and drive currents
# ============================================================================

import importlib.util
import re
import tomllib
from pathlib import Path

import pytest

from char import spice
from char.cells import CELLS as BENCH_CELLS, Cell, cell_named, vectors
from char.logic import HEADERS as LOGIC_HEADERS, THREE_STATE, LogicError, cell_logic, check_netlist
from char.figures import parse_figures
from char.netlist import (NetlistError, parse_netlist, parse_ports, parse_value, read_netlist,
                          read_ports)
from layout import header, template
from layout.template import size_problems

ROOT    = Path(__file__).resolve().parents[1]
CELLS   = sorted((ROOT / "cells").glob("*.spice"))
HEADERS = [path for path in CELLS if path.stem in LOGIC_HEADERS]
LOGIC   = [path for path in CELLS if path not in HEADERS]
CASES = ROOT / "tests" / "cases" / "netlists"

# case file: None for a clean netlist, else (stage, words of the expected error)
EXPECTED = {
    "nmos_0p295.spice":            ("size",  "narrower than 0.30 um"),
    "nmos_0p300.spice":            None,
    "nmos_0p302.spice":            ("size",  "off the 5 nm grid"),
    "nmos_finger_0p960.spice":     None,
    "nmos_finger_0p965.spice":     ("size",  "wider than the 0.96 um band"),
    "nmos_finger_1p085.spice":     ("size",  "wider than the 0.96 um band"),
    "pmos_finger_1p240.spice":     None,
    "pmos_finger_1p245.spice":     ("size",  "wider than the 1.24 um band"),
    "pmos_finger_1p365.spice":     ("size",  "wider than the 1.24 um band"),
    "skew_missing.spice":          ("parse", "no '* skew' line"),
    "skew_garbled.spice":          ("parse", "garbled skew value 'four'"),
    "skew_not_under_subckt.spice": ("parse", "not directly under .subckt"),
    "skew_twice.spice":            ("parse", "more than one skew line"),
    "nor2l_stack_unequal.spice":   None,
}

INVERTER = """\
.subckt case_inv Y A VDD VSS
* skew 4
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=0.34u l=0.13u ng=1 m=1
.ends
"""

LIBRARY = """\
* two cells in the style of the kit's CDL
.SUBCKT lib_inv Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
.SUBCKT lib_hdr VSS VDD
+ TVDD EN ENO
.ENDS
"""


# ---------------------------------------------------------------- committed cells
def test_cells_present():
    assert CELLS, "no netlists in cells/"


@pytest.mark.parametrize("path", LOGIC, ids=lambda path: path.stem)
def test_cell_netlist(path):
    netlist = read_netlist(path)
    assert netlist.name == path.stem
    assert size_problems(netlist) == []


# Headers declare no skew and have their own template, which the generator holds them to.
@pytest.mark.parametrize("path", HEADERS, ids=lambda path: path.stem)
def test_header_netlist(path):
    netlist = read_netlist(path, require_skew=False)
    assert netlist.name == path.stem and netlist.skew is None
    roles = header.find_roles(netlist)
    assert min(d.finger_width for d in netlist.devices) >= template.MIN_WIDTH
    assert roles.switch_count * roles.switch_width >= 8000


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.stem)
def test_cell_ports_match_signoff(path):
    config = tomllib.loads((ROOT / "signoff" / "tiskew.toml").read_text())
    ports = {cell["name"]: tuple(cell["ports"].split()) for cell in config.get("cell", [])}
    assert path.stem in ports, f"{path.stem} has no [[cell]] entry in signoff/tiskew.toml"
    assert read_netlist(path, require_skew=False).ports == ports[path.stem]


# ---------------------------------------------------------------- HI-skew PMOS width
# A HI-skew cell weakens its NMOS to reach its skew and keeps every input's
# PMOS network within the kit cell's, because that network sets the peak
# current drawn from VDD on the fast edge.
KIT_CDL    = spice.pdk_root() / spice.KIT / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
HI_SKEW    = [path for path in LOGIC if read_netlist(path).skew < 1]
PMOS_CASES = CASES / "hi_pmos"

# HI-skew cells whose PMOS is still wider than the kit's
PMOS_PENDING = {
    "tiskew_nand2h_1": "plan:review:hi_skew_pmos_width, 1.16 um PMOS against the 1.12 um "
                       "of sg13g2_nand2_1 until the cell is redrawn",
}

# case file: kit cell, and None for a network within the kit's, else words of the problem
PMOS_EXPECTED = {
    "invh_wide.spice":        ("sg13g2_inv_1",   "input A is 2.22 um, wider than the 1.12 um"),
    "invh_at_kit.spice":      ("sg13g2_inv_1",   None),
    "invh_past_kit.spice":    ("sg13g2_inv_1",   "input A is 1.125 um, wider than the 1.12 um"),
    "invh_multiplier.spice":  ("sg13g2_inv_1",   "input A is 1.2 um, wider than the 1.12 um"),
    "invh_fingers.spice":     ("sg13g2_inv_1",   None),
    "invh4_at_kit.spice":     ("sg13g2_inv_4",   None),
    "invh4_past_kit.spice":   ("sg13g2_inv_4",   "input A is 4.485 um, wider than the 4.48 um"),
    "nand2h_at_kit.spice":    ("sg13g2_nand2_1", None),
    "nand2h_wide_a.spice":    ("sg13g2_nand2_1", "input A is 1.16 um, wider than the 1.12 um"),
    "nand2h_wide_b.spice":    ("sg13g2_nand2_1", "input B is 1.16 um, wider than the 1.12 um"),
    "nand2h_missing_b.spice": ("sg13g2_nand2_1", "no PMOS on input B"),
}


def pmos_networks(netlist):
    """PMOS width of each input in nm, every device's w times its m."""
    widths = {}
    for device in netlist.devices:
        if device.kind == "pmos":
            widths[device.gate] = widths.get(device.gate, 0) + round(device.w * 1e9) * device.m
    return widths


def pmos_width_problems(netlist, kit, cdl=KIT_CDL):
    """Inputs whose PMOS network is wider than the kit cell's, or has no counterpart."""
    reference = pmos_networks(read_netlist(cdl, cell=kit, require_skew=False, cdl=True))
    own = pmos_networks(netlist)
    if not own:
        return [f"{netlist.name}: no PMOS"]
    problems = []
    for net in sorted(set(own) | set(reference)):
        if net not in own:
            problems.append(f"{netlist.name}: no PMOS on input {net}, which {kit} has")
        elif net not in reference:
            problems.append(f"{netlist.name}: input {net} has no PMOS in {kit}")
        elif own[net] > reference[net]:
            problems.append(f"{netlist.name}: PMOS on input {net} is {own[net] / 1000:g} um, "
                            f"wider than the {reference[net] / 1000:g} um of {kit}")
    return problems


def hi_skew_param(path):
    reason = PMOS_PENDING.get(path.stem)
    marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
    return pytest.param(path, id=path.stem, marks=marks)


def test_hi_skew_cells_present():
    assert {"tiskew_invh_1", "tiskew_invh_4", "tiskew_nand2h_1"} <= {path.stem for path in HI_SKEW}


@pytest.mark.parametrize("path", [hi_skew_param(path) for path in HI_SKEW])
def test_hi_skew_pmos_within_kit(path):
    assert pmos_width_problems(read_netlist(path), cell_named(path.stem).kit) == []


def test_every_pmos_case_listed():
    assert sorted(path.name for path in PMOS_CASES.glob("*.spice")) == sorted(PMOS_EXPECTED)


@pytest.mark.parametrize("name", sorted(PMOS_EXPECTED))
def test_pmos_case(name):
    kit, words = PMOS_EXPECTED[name]
    problems = pmos_width_problems(read_netlist(PMOS_CASES / name), kit)
    if words is None:
        assert problems == []
    else:
        assert len(problems) == 1 and words in problems[0], problems


def test_kit_pmos_networks():
    widths = {kit: pmos_networks(read_netlist(KIT_CDL, cell=kit, require_skew=False, cdl=True))
              for kit in ("sg13g2_inv_1", "sg13g2_inv_4", "sg13g2_nand2_1")}
    assert widths == {"sg13g2_inv_1": {"A": 1120}, "sg13g2_inv_4": {"A": 4480},
                      "sg13g2_nand2_1": {"A": 1120, "B": 1120}}


def test_pmos_input_missing_from_kit():
    problems = pmos_width_problems(read_netlist(PMOS_CASES / "nand2h_at_kit.spice"), "sg13g2_inv_1")
    assert problems == ["case_nand2h: input B has no PMOS in sg13g2_inv_1"]


def test_pmos_without_pmos():
    netlist = parse_netlist(INVERTER.replace("XP0 Y A VDD VDD sg13_lv_pmos w=0.34u l=0.13u ng=1 m=1\n", ""))
    assert pmos_width_problems(netlist, "sg13g2_inv_1") == ["case_inv: no PMOS"]


def test_pmos_unknown_kit_cell():
    with pytest.raises(NetlistError, match="no .subckt nokit_inv_1"):
        pmos_width_problems(read_netlist(PMOS_CASES / "invh_at_kit.spice"), "nokit_inv_1")


def test_pmos_missing_kit_netlist(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        pmos_width_problems(read_netlist(PMOS_CASES / "invh_at_kit.spice"), "sg13g2_inv_1",
                            tmp_path / "sg13g2_stdcell.cdl")


def test_pmos_garbled_kit_netlist(tmp_path):
    cdl = tmp_path / "sg13g2_stdcell.cdl"
    cdl.write_text(LIBRARY.replace("lib_inv", "sg13g2_inv_1").replace("w=1.12u", "w=1.12q"))
    with pytest.raises(NetlistError, match="not a SPICE number"):
        pmos_width_problems(read_netlist(PMOS_CASES / "invh_at_kit.spice"), "sg13g2_inv_1", cdl)


# ---------------------------------------------------------------- limit cases
def test_every_case_listed():
    assert sorted(path.name for path in CASES.glob("*.spice")) == sorted(EXPECTED)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_case(name):
    expected = EXPECTED[name]
    if expected is None:
        assert size_problems(read_netlist(CASES / name)) == []
        return
    stage, words = expected
    if stage == "parse":
        with pytest.raises(NetlistError, match=re.escape(words)):
            read_netlist(CASES / name)
    else:
        problems = size_problems(read_netlist(CASES / name))
        assert len(problems) == 1 and words in problems[0], problems


# ---------------------------------------------------------------- reader
def test_reader_fields():
    netlist = parse_netlist(INVERTER)
    assert (netlist.name, netlist.ports, netlist.skew) == ("case_inv", ("Y", "A", "VDD", "VSS"), 4.0)
    nmos, pmos = netlist.devices
    assert (nmos.kind, nmos.gate, nmos.source, nmos.w) == ("nmos", "A", "VSS", pytest.approx(0.74e-6))
    assert (pmos.kind, pmos.drain, pmos.bulk, pmos.l) == ("pmos", "Y", "VDD", pytest.approx(0.13e-6))


def test_reader_sizes_in_um():
    text = INVERTER.replace("w=0.74u l=0.13u", "w=740.00n l=130.00n").replace("w=0.34u", "w=2.22u")
    netlist = parse_netlist(text.replace("ng=1 m=1\n.ends", "ng=2 m=1\n.ends"))
    assert [(d.kind, d.width_um, d.length_um, d.ng, d.finger_width_um) for d in netlist.devices] == [
        ("nmos", 0.74, 0.13, 1, 0.74), ("pmos", 2.22, 0.13, 2, 1.11)]


def test_reader_picks_the_named_cell():
    assert parse_netlist(INVERTER, cell="case_inv").name == "case_inv"
    with pytest.raises(NetlistError, match="no .subckt inv_other"):
        parse_netlist(INVERTER, cell="inv_other")


@pytest.mark.parametrize("name", sorted(name for name in EXPECTED if name.startswith("skew_")))
def test_layout_reading_ignores_the_skew_line(name):
    netlist = read_netlist(CASES / name, require_skew=False)
    assert netlist.skew is None and len(netlist.devices) == 2


def test_reader_continuation_line():
    text = INVERTER.replace(" ng=1 m=1\nXP0", "\n+ ng=2 m=1\nXP0", 1)
    assert parse_netlist(text).devices[0].ng == 2


@pytest.mark.parametrize("text, value", [("740.00n", 0.74e-6), ("1.1u", 1.1e-6),
                                         ("2.516e-13", 2.516e-13), ("1meg", 1e6), ("3", 3.0)])
def test_spice_numbers(text, value):
    assert parse_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1.1x", "0.3 u", "1e"])
def test_garbled_spice_numbers(text):
    with pytest.raises(NetlistError):
        parse_value(text)


@pytest.mark.parametrize("old, new, words", [
    ("w=0.74u", "w=0.74q",          "not a SPICE number"),
    (" w=0.74u", "",                "has no w"),
    ("sg13_lv_nmos", "nokit_nmos",  "unknown device model"),
    ("ng=1 m=1\nXP0", "ng=0 m=1\nXP0", "ng=0"),
    ("XP0 Y A VDD VDD", "XP0 Y A VDD", "four nodes and a model"),
    ("w=0.34u", "w",                "parameter without a value"),
    ("w=0.74u", "w=0",              "has w=0"),
    ("w=0.74u", "w=-0.74u",         "has w=-7.4e-07"),
    ("l=0.13u", "l=0",              "has l=0"),
    ("case_inv Y A VDD VSS", "case_inv", ".subckt case_inv has no ports"),
    ("Y A VDD VSS", "Y A A VDD VSS", "repeats port A"),
    (".subckt", "+ Y\n.subckt",    "continuation without a card"),
    (".ends", "",                   "has no .ends"),
    (".ends", ".ends\n.subckt x Y\n.ends", "more than one .subckt"),
    ("XP0", "MP0",                  "unexpected line"),
    ("* skew 4", "* skew -4",       "garbled skew value"),
    ("* skew 4", "* skew 0",        "garbled skew value"),
    ("* skew 4", "* skew",          "garbled skew value"),
])
def test_garbled_netlists(old, new, words):
    assert old in INVERTER
    with pytest.raises(NetlistError, match=re.escape(words)):
        parse_netlist(INVERTER.replace(old, new, 1))


def test_missing_netlist(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        read_netlist(tmp_path / "tiskew_none.spice")


def test_every_problem_listed():
    text = INVERTER.replace("w=0.74u", "w=1.2u").replace("w=0.34u", "w=0.2u")
    problems = size_problems(parse_netlist(text))
    assert len(problems) == 2
    assert "XN0" in problems[0] and "0.96 um band" in problems[0]
    assert "XP0" in problems[1] and "0.30 um" in problems[1]


@pytest.mark.parametrize("nmos, pmos", [(0.50, 0.70), (0.70, 0.50)])
def test_finger_limits_follow_the_template(monkeypatch, nmos, pmos):
    bands = {"nmos": template.DeviceBand(0.0, nmos), "pmos": template.DeviceBand(2.0, 2.0 + pmos)}
    monkeypatch.setattr(template, "device_bands", lambda table=None: bands)
    text = INVERTER.replace("w=0.74u", "w=0.60u").replace("w=0.34u", "w=0.60u")
    problems = size_problems(parse_netlist(text))
    kind, limit = ("XN0", nmos) if nmos < pmos else ("XP0", pmos)
    assert len(problems) == 1 and kind in problems[0] and f"{limit:.2f} um band" in problems[0]


# ---------------------------------------------------------------- ports only
def test_ports_of_each_cell_in_a_library():
    assert parse_ports(LIBRARY, "lib_inv") == ("Y", "A", "VDD", "VSS")
    assert parse_ports(LIBRARY, "lib_hdr") == ("VSS", "VDD", "TVDD", "EN", "ENO")


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.stem)
def test_ports_agree_with_the_reader(path):
    assert read_ports(path, path.stem) == read_netlist(path, require_skew=False).ports


def test_ports_stop_at_parameters():
    assert parse_ports(".subckt cell A Y PARAMS: w=1u\n.ends\n", "cell") == ("A", "Y")
    assert parse_ports(".subckt cell A Y w=1u\n.ends\n", "cell") == ("A", "Y")


@pytest.mark.parametrize("text, words", [
    (LIBRARY,                                  "no .subckt lib_nand2"),
    ("garbage ( ]\n",                          "no .subckt lib_nand2"),
    (".subckt lib_nand2\n.ends\n",              ".subckt lib_nand2 has no ports"),
    (".subckt lib_nand2 Y A A VDD VSS\n.ends\n", "repeats port A"),
    (".subckt lib_nand2 Y A B\n+ VDD B VSS\n.ends\n", "repeats port B"),
])
def test_garbled_ports(text, words):
    with pytest.raises(NetlistError, match=re.escape(words)):
        parse_ports(text, "lib_nand2")


def test_ports_of_missing_netlist(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        read_ports(tmp_path / "tiskew_none.spice", "tiskew_none")


# ---------------------------------------------------------------- sizing script
def load_sizing():
    spec = importlib.util.spec_from_file_location("sizing", ROOT / "cells" / "sizing" / "sizing.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_sizing_reads_figures():
    sizing = load_sizing()
    text = "Doing analysis at TEMP = 25.000000\ninvh_1_pd_ua = 117.1\nnmos_0.30 = 117.116\n"
    assert sizing.read_figures(text, ["invh_1_pd_ua", "nmos_0.30"]) == {"invh_1_pd_ua": 117.1,
                                                                         "nmos_0.30": 117.116}


def test_sizing_missing_figure():
    sizing = load_sizing()
    with pytest.raises(sizing.SizingError, match="no value for nmos_0.74"):
        sizing.read_figures("nmos_0.30 = 117.1\n", ["nmos_0.30", "nmos_0.74"])


def test_sizing_garbled_figure():
    sizing = load_sizing()
    with pytest.raises(sizing.SizingError, match="garbled"):
        sizing.read_figures("nmos_0.30 = nan(ind)x\n", ["nmos_0.30"])


# ---------------------------------------------------------------- drive currents, second method
# The pull-down current is read at the cell's own VSS source and the pull-up current
# at its own VDD source, at the ends of a DC sweep of the output. The sizing deck
# reads both at the source that holds the output instead.
DRIVE_CELLS = [cell.name for cell in BENCH_CELLS]

# A wide LV PMOS at 1.2 V carries about 210 uA per um (237 uA for the 1.12 um of sg13g2_inv_1).
PMOS_UA_PER_UM = 210.0
PMOS_BAND      = 0.25

DRIVE_DECK = """\
Tiskew drive currents, second method
.lib cornerMOSlv.lib mos_tt
.temp 25
{includes}
VOUT y 0 0
VHIGH high 0 1.2
{fixtures}
.control
set num_threads=1
dc vout 0 1.2 0.6
{prints}
.endc
.end
"""


def drive_name(cell, network, bits):
    return f"{cell.short}_{network}_{''.join(map(str, bits))}_ua"


def stack_widths(path, kind, gates=None):
    """Widths (um) of the two devices of a stack, in netlist order, of the given gates where named."""
    widths = tuple(round(device.w * 1e6, 3) for device in read_netlist(path).devices
                   if device.kind == kind and (gates is None or device.gate in gates))
    if len(widths) != 2:
        raise ValueError(f"{path.name}: {len(widths)} {kind} devices, a two-high stack has 2")
    return widths


def stack_width(path, kind, gates=None):
    """Width (um) of the equal pair that carries the stack's current.

    Series devices of one length add as 1/W, so the pair stands for two
    devices of the harmonic mean width.
    """
    widths = stack_widths(path, kind, gates)
    return round(len(widths) / sum(1 / width for width in widths), 3)


def single_name(kind, width):
    return f"one_{kind}_{width:.2f}".replace(".", "p")


def drive_deck(cells, singles=(), folder=ROOT / "cells"):
    includes, fixtures, prints = [], [], []

    # one device on, drain held at the opposite rail
    for kind, width in singles:
        name = single_name(kind, width)
        if kind == "nmos":
            fixtures += [f"X{name} d_{name} high 0 0 sg13_lv_nmos w={width}u l=0.13u ng=1 m=1",
                         f"VD_{name} d_{name} 0 1.2"]
            prints += [f"let {name}_ua = -i(vd_{name})[0] * 1e6", f"print {name}_ua"]
        else:
            fixtures += [f"X{name} d_{name} 0 high high sg13_lv_pmos w={width}u l=0.13u ng=1 m=1",
                         f"VD_{name} d_{name} 0 0"]
            prints += [f"let {name}_ua = i(vd_{name})[0] * 1e6", f"print {name}_ua"]

    for cell in cells:
        includes.append(f".include {folder / cell.name}.spice")
        for network in ("pd", "pu"):
            for bits in vectors(cell, network):
                name = drive_name(cell, network, bits).removesuffix("_ua")
                nodes = " ".join("high" if bit else "0" for bit in bits)
                fixtures += [f"X{name} y {nodes} vdd_{name} vss_{name} {cell.name}",
                             f"VDD_{name} vdd_{name} 0 1.2",
                             f"VSS_{name} vss_{name} 0 0"]
                # pull-down at Y = VDD (last point), pull-up at Y = VSS (first point)
                current = f"i(vss_{name})[2]" if network == "pd" else f"-i(vdd_{name})[0]"
                prints += [f"let {name}_ua = {current} * 1e6", f"print {name}_ua"]
    return DRIVE_DECK.format(includes="\n".join(includes), fixtures="\n".join(fixtures),
                             prints="\n".join(prints))


def drive_figures(cells, singles, work, folder=ROOT / "cells"):
    """Worst-case current of each network (uA), keyed by short name and network."""
    output = spice.run(drive_deck(cells, singles, folder), work, "drive")
    names = {cell: {network: [drive_name(cell, network, bits) for bits in vectors(cell, network)]
                    for network in ("pd", "pu")} for cell in cells}
    single_names = [f"{single_name(kind, width)}_ua" for kind, width in singles]
    figures = parse_figures(output, [name for cell in names.values() for found in cell.values()
                                     for name in found] + single_names)
    worst = {f"{cell.short}_{network}_ua": min(figures[name] for name in found)
             for cell, networks in names.items() for network, found in networks.items()}
    worst.update({name: figures[name] for name in single_names})
    return worst


@pytest.fixture(scope="module")
def drive(tmp_path_factory):
    # stacks of one width share their single device
    singles = sorted({(kind, stack_width(ROOT / "cells" / f"{cell}.spice", kind, gates))
                      for cell, kind, gates in STACKS})
    return drive_figures(BENCH_CELLS, singles, tmp_path_factory.mktemp("drive"))


def test_every_header_netlist_is_a_known_header():
    assert sorted(path.stem for path in HEADERS) == sorted(LOGIC_HEADERS)
    assert not [path.stem for path in LOGIC if "_hdr_" in path.stem]


def test_every_netlist_has_a_bench_row():
    assert sorted(DRIVE_CELLS) == sorted(path.stem for path in LOGIC)


@pytest.mark.parametrize("cell", DRIVE_CELLS)
def test_drive_skew(drive, cell):
    short = cell.removeprefix("tiskew_")
    declared = read_netlist(ROOT / "cells" / f"{cell}.spice").skew
    skew = drive[f"{short}_pd_ua"] / drive[f"{short}_pu_ua"]
    assert abs(skew / declared - 1) <= 0.05, f"{cell}: skew {skew:.4f}, declared {declared:g}"


# The worst pull-up of these cells is one PMOS, or parallel fingers of one input.
SINGLE_PMOS = {"tiskew_invh_1": 1, "tiskew_invl_1": 1, "tiskew_nand2h_1": 1,
               "tiskew_invh_4": 4, "tiskew_invl_4": 2}


@pytest.mark.parametrize("cell", sorted(SINGLE_PMOS))
def test_drive_pmos_hand_figure(drive, cell):
    short = cell.removeprefix("tiskew_")
    netlist = read_netlist(ROOT / "cells" / f"{cell}.spice")
    widths = [device.w * device.m for device in netlist.devices if device.kind == "pmos"]
    width_um = max(widths) * SINGLE_PMOS[cell] * 1e6
    expected = PMOS_UA_PER_UM * width_um
    current = drive[f"{short}_pu_ua"]
    assert abs(current / expected - 1) <= PMOS_BAND, \
        f"{cell}: pull-up {current:.1f} uA, hand figure {expected:.1f} uA for {width_um:.2f} um of PMOS"


# Two equal devices in series carry about half of one, a little more because
# the lower device's drain voltage stays small. Each row is a cell's worst
# network, with the gates of its stack where the cell has more devices of
# that kind. The AND-NOR cells' worst pull-up is B1 behind one A PMOS.
STACKS = [("tiskew_invh_1",    "nmos", None),
          ("tiskew_nand2h_1",  "nmos", None),
          ("tiskew_nor2l_1",   "pmos", None),
          ("tiskew_a21oil_1",  "nmos", ("A1", "A2")),
          ("tiskew_a21oil_1",  "pmos", ("A1", "B1")),
          ("tiskew_a21oilc_1", "nmos", ("A1", "A2")),
          ("tiskew_a21oilc_1", "pmos", ("A1", "B1"))]
STACK_SHARE = (0.45, 0.62)


@pytest.mark.parametrize("cell, kind, gates", STACKS, ids=lambda value: value if isinstance(value, str) else None)
def test_drive_stack_hand_figure(drive, cell, kind, gates):
    network = "pd" if kind == "nmos" else "pu"
    one = drive[f"{single_name(kind, stack_width(ROOT / 'cells' / f'{cell}.spice', kind, gates))}_ua"]
    share = drive[f"{cell.removeprefix('tiskew_')}_{network}_ua"] / one
    assert STACK_SHARE[0] <= share <= STACK_SHARE[1], f"{cell}: {kind} stack carries {share:.2f} of one device"


def test_every_two_high_network_has_a_stack_row():
    rows = {(cell, kind) for cell, kind, _ in STACKS}
    assert {("tiskew_a21oil_1", "nmos"), ("tiskew_a21oil_1", "pmos"),
            ("tiskew_a21oilc_1", "nmos"), ("tiskew_a21oilc_1", "pmos")} <= rows


# ---------------------------------------------------------------- stated drive currents
# The figures that the AND-NOR netlists state for their worst networks at tt,
# from the sizing deck, against this file's own drive fixture.
STATED_DRIVE = {"tiskew_a21oil_1": (153.6, 38.0), "tiskew_a21oilc_1": (153.6, 38.0)}
STATED_BAND  = 0.02
STATED_LINE  = re.compile(r"([\d.]+) uA through the NMOS stack and\s*\*?\s*([\d.]+) uA through", re.S)


@pytest.mark.parametrize("cell", sorted(STATED_DRIVE))
def test_stated_drive_currents(drive, cell):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    match = STATED_LINE.search(re.sub(r"\n\*\s*", " ", text))
    assert match, f"{cell}: the netlist states no drive currents"
    assert tuple(map(float, match.groups())) == STATED_DRIVE[cell]
    short = cell.removeprefix("tiskew_")
    for network, stated in zip(("pd", "pu"), STATED_DRIVE[cell]):
        found = drive[f"{short}_{network}_ua"]
        assert abs(found / stated - 1) <= STATED_BAND, f"{cell} {network}: {found:.1f} uA, stated {stated} uA"


# The LO-skew AND-NOR cells keep the NMOS of sg13g2_a21oi_1 and reach skew 4
# with narrower PMOS.
@pytest.mark.parametrize("cell", sorted(STATED_DRIVE))
def test_and_nor_keeps_the_kit_nmos(cell):
    def networks(netlist, kind):
        widths = {}
        for device in netlist.devices:
            if device.kind == kind:
                widths.setdefault(device.gate, []).append(round(device.w * 1e9) * device.m)
        return {gate: sorted(found) for gate, found in widths.items()}

    own = read_netlist(ROOT / "cells" / f"{cell}.spice")
    kit = read_netlist(KIT_CDL, cell=cell_named(cell).kit, require_skew=False, cdl=True)
    assert networks(own, "nmos") == networks(kit, "nmos") == {"A1": [740], "A2": [740], "B1": [740]}
    kit_pmos = {gate: max(widths) for gate, widths in networks(kit, "pmos").items()}
    for gate, widths in networks(own, "pmos").items():
        assert max(widths) < kit_pmos[gate], f"{cell}: PMOS on {gate}"


# ---------------------------------------------------------------- unequal stack
# tiskew_nor2l_1 with its stacked PMOS at 0.73 um and 0.51 um, a legal sizing
# that once crashed the stack helper.
UNEQUAL = Cell("nor2l_stack_unequal", ("A", "B"), lambda a, b: not (a or b), kit="sg13g2_nor2_1")
UNEQUAL_PATH = CASES / f"{UNEQUAL.name}.spice"


@pytest.fixture(scope="module")
def unequal_drive(tmp_path_factory):
    singles = [("pmos", stack_width(UNEQUAL_PATH, "pmos"))]
    return drive_figures([UNEQUAL], singles, tmp_path_factory.mktemp("unequal"), CASES)


def test_stack_widths_unequal():
    assert stack_widths(UNEQUAL_PATH, "pmos") == (0.73, 0.51)
    assert stack_width(UNEQUAL_PATH, "pmos") == pytest.approx(2 / (1 / 0.73 + 1 / 0.51), abs=1e-3)
    assert stack_width(ROOT / "cells" / "tiskew_nor2l_1.spice", "pmos") == 0.73


def test_stack_widths_refuse_a_single_device():
    with pytest.raises(ValueError, match="1 pmos devices"):
        stack_widths(ROOT / "cells" / "tiskew_invl_1.spice", "pmos")


def test_stack_widths_of_named_gates():
    path = ROOT / "cells" / "tiskew_a21oil_1.spice"
    assert stack_widths(path, "nmos", ("A1", "A2")) == (0.74, 0.74)
    assert stack_widths(path, "pmos", ("A1", "B1")) == (0.38, 0.38)
    with pytest.raises(ValueError, match="3 nmos devices"):
        stack_widths(path, "nmos")


def test_unequal_stack_hand_figure(unequal_drive):
    one = unequal_drive[f"{single_name('pmos', stack_width(UNEQUAL_PATH, 'pmos'))}_ua"]
    share = unequal_drive[f"{UNEQUAL.short}_pu_ua"] / one
    assert STACK_SHARE[0] <= share <= STACK_SHARE[1], f"stack carries {share:.2f} of one device"


def test_unequal_stack_misses_the_declared_skew(unequal_drive):
    declared = read_netlist(UNEQUAL_PATH).skew
    skew = unequal_drive[f"{UNEQUAL.short}_pd_ua"] / unequal_drive[f"{UNEQUAL.short}_pu_ua"]
    assert abs(skew / declared - 1) > 0.05, f"skew {skew:.3f} against {declared:g}"


def test_netlist_reader_imports_no_layout_module():
    source = (ROOT / "char" / "netlist.py").read_text()
    assert "layout" not in {line.split()[1].split(".")[0] for line in source.splitlines()
                            if line.startswith(("import ", "from "))}
    assert "import layout" not in source and "from layout" not in source


# ---------------------------------------------------------------- three-state outputs
# tiskew_a21oilc_1 leaves Y undriven exactly where its three_state condition
# holds. The cases put a driver back into that state, or leave Y undriven
# where the function drives it.
THREE_STATE_CASES = CASES / "three_state"
COLLAPSED = "tiskew_a21oilc_1"

# case file: words of the expected error
THREE_STATE_EXPECTED = {
    "a21oilc_driver_on.spice":  "Y is driven to 1 at A1=1 A2=0 B1=0, where its three_state A1&!A2&!B1 holds",
    "a21oilc_wide_float.spice": "Y is undriven at A1=0 A2=0 B1=1, the function !((A1&A2)|B1) gives 0",
}


@pytest.mark.parametrize("cell", ["tiskew_a21oil_1", COLLAPSED])
def test_and_nor_cells_switch_as_their_function(cell):
    netlist = read_netlist(ROOT / "cells" / f"{cell}.spice")
    check_netlist(cell_logic(cell, netlist.ports), netlist)


def test_collapsed_cell_floats_only_in_its_three_state():
    netlist = read_netlist(ROOT / "cells" / f"{COLLAPSED}.spice")
    logic = cell_logic(COLLAPSED, netlist.ports)
    floating = [levels for levels in logic.vectors() if logic.outputs_at(levels)["Y"] is None]
    assert floating == [{"A1": 1, "A2": 0, "B1": 0}]
    assert logic.conditions == THREE_STATE[COLLAPSED] == {"Y": "A1&!A2&!B1"}


def test_every_three_state_case_listed():
    assert sorted(path.name for path in THREE_STATE_CASES.glob("*.spice")) == sorted(THREE_STATE_EXPECTED)


@pytest.mark.parametrize("name", sorted(THREE_STATE_EXPECTED))
def test_three_state_case(name):
    netlist = read_netlist(THREE_STATE_CASES / name)
    assert size_problems(netlist) == []
    with pytest.raises(LogicError, match=re.escape(THREE_STATE_EXPECTED[name])):
        check_netlist(cell_logic(COLLAPSED, netlist.ports), netlist)


def test_collapsed_cell_against_the_inverted_condition():
    netlist = read_netlist(ROOT / "cells" / f"{COLLAPSED}.spice")
    logic = cell_logic(COLLAPSED, netlist.ports, three_state={COLLAPSED: {"Y": "!(A1&!A2&!B1)"}})
    with pytest.raises(LogicError, match="Y is driven to 1 at A1=0 A2=0 B1=0, where its three_state "
                                         r"!\(A1&!A2&!B1\) holds"):
        check_netlist(logic, netlist)


def test_collapsed_netlist_fails_the_driven_cell():
    netlist = read_netlist(ROOT / "cells" / f"{COLLAPSED}.spice")
    assert "tiskew_a21oil_1" not in THREE_STATE
    logic = cell_logic("tiskew_a21oil_1", netlist.ports)
    with pytest.raises(LogicError, match=re.escape("tiskew_a21oil_1: Y is undriven at A1=1 A2=0 B1=0")):
        check_netlist(logic, netlist)


def test_driven_netlist_fails_the_collapsed_cell():
    netlist = read_netlist(ROOT / "cells" / "tiskew_a21oil_1.spice")
    with pytest.raises(LogicError, match="where its three_state A1&!A2&!B1 holds"):
        check_netlist(cell_logic(COLLAPSED, netlist.ports), netlist)


@pytest.mark.parametrize("condition, words", [
    ("A1&!A2&", "pin Y: three_state: garbled function"),
    ("A1&C",    "pin C is not a port"),
])
def test_garbled_three_state_condition(condition, words):
    ports = read_netlist(ROOT / "cells" / f"{COLLAPSED}.spice").ports
    with pytest.raises(LogicError, match=re.escape(words)):
        cell_logic(COLLAPSED, ports, three_state={COLLAPSED: {"Y": condition}})


def test_three_state_of_a_pin_without_a_function():
    ports = read_netlist(ROOT / "cells" / f"{COLLAPSED}.spice").ports
    with pytest.raises(LogicError, match="three_state of pin X, which has no function"):
        cell_logic(COLLAPSED, ports, three_state={COLLAPSED: {"X": "A1"}})
