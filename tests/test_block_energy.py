# ============================================================================
# test_block_energy.py   supply charge from Liberty energies and net loads
# ============================================================================

import os
import re
from pathlib import Path

import pytest

from block.checks import Instance, Netlist, Port
from block.energy import EnergyError, estimate, read_cells
from block.model import Model

ROOT     = Path(__file__).resolve().parents[1]
CASE     = ROOT / "tests" / "cases" / "block_energy" / "case.lib"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB  = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"

VDD  = 1.2
PICO = 1e-12

# A swapped rise and fall table moves the hand calculation by 0.55%.
TOLERANCE = 1e-6

# ---------------------------------------------------------------- kit values
# sg13g2_inv_1 in the kit's typical Liberty, pin Y from A, in pJ at the
# slew and load given, and the capacitance of pin A in pF.
INV_A_PF = 0.00286745
INV_RISE = {(0.0966, 0.0234): 0.00171085, (0.0966, 0.039): 0.00178751,
            (0.174, 0.0234):  0.00165515, (0.174, 0.039):  0.00170146,
            (0.0186, 0.001):  0.00151837, (2.5074, 0.3):   0.00297948}
INV_FALL = {(0.0966, 0.0234): 0.00175268, (0.0966, 0.039): 0.00180984}

# sg13g2_dlhq_1 at 0.0966 ns and 0.0234 pF, pin Q rising from D and from
# GATE, and the rise of its pins D and GATE from the groups without a when.
LATCH_Q_FROM = {"D": 0.0148312, "GATE": 0.0126592}
LATCH_PIN    = {"D": 0.00350909, "GATE": 0.00804969}

# ---------------------------------------------------------------- case values
# case.lib, in pJ. Its output tables are flat, and pin A's tables run over
# slew alone from 0.02 ns to 0.2 ns.
NAND_A_WHEN_B = {"rise": 0.009, "fall": 0.005}
NAND_A        = {"rise": 0.006, "fall": 0.001}
NAND_B        = {"rise": 0.004, "fall": 0.007}
PIN_A_WHEN_NOT_B = {"rise": (0.0002, 0.0004), "fall": (0.0001, 0.0003)}
PIN_A            = {"rise": (0.0008, 0.0012), "fall": (0.0005, 0.0007)}


# ============================================================================
# Netlists and runs
# ============================================================================

def netlist(ports, instances):
    return Netlist("test", "case",
                   {name: Port(direction, name) for name, direction in ports.items()},
                   {name: Instance(name, master, pins) for name, (master, pins) in instances.items()})


def chain():
    """Port A, two sg13g2_inv_1 in a row, port Y."""
    return netlist({"A": "input", "Y": "output"},
                   {"u1": ("sg13g2_inv_1", {"A": "A", "Y": "n1"}),
                    "u2": ("sg13g2_inv_1", {"A": "n1", "Y": "Y"})})


def inverter():
    return netlist({"A": "input", "Y": "output"}, {"u1": ("sg13g2_inv_1", {"A": "A", "Y": "Y"})})


def nand(pins=None):
    return netlist({"A": "input", "B": "input", "Y": "output"},
                   {"u1": ("case_nand2", pins or {"A": "A", "B": "B", "Y": "Y"})})


def states(block, cells, steps):
    return Model(block, {name: cell.behaviour for name, cell in cells.items()}).run(steps)


def run(block, cells, steps, wires, slew_ns, port_loads=None):
    return estimate(block, cells, states(block, cells, steps), wires, VDD, slew_ns, port_loads)


@pytest.fixture(scope="module")
def kit():
    return read_cells([KIT_LIB], ["sg13g2_inv_1", "sg13g2_dlhq_1"])


@pytest.fixture(scope="module")
def case():
    return read_cells([CASE], ["case_nand2"])


def near(value):
    """Within the tolerance, with no absolute floor, because charges are near 1e-15 C."""
    return pytest.approx(value, rel=TOLERANCE, abs=0)


def edited(tmp_path, old, new):
    text = CASE.read_text()
    text, count = re.subn(old, new, text, flags=re.S)
    assert count == 1, old
    path = tmp_path / "case.lib"
    path.write_text(text)
    return path


# ============================================================================
# Hand calculation on the kit inverters
# ============================================================================

# n1 carries u2's pin A and its wire, Y its wire and the port load, so both
# land on grid loads (0.0234 pF and 0.039 pF).
CHAIN_WIRES = {"n1": (0.0234 - INV_A_PF) * PICO, "Y": 0.019 * PICO}
CHAIN_PORTS = {"Y": 0.020 * PICO}


def test_hand_calculation(kit):
    charge = run(chain(), kit, [{"A": 0}, {"A": 1}], CHAIN_WIRES, 0.0966, CHAIN_PORTS)

    # n1 falls and Y rises
    internal = (INV_FALL[0.0966, 0.0234] + INV_RISE[0.0966, 0.039]) * PICO / VDD
    assert (charge.rising, charge.toggles) == (1, 2)
    assert charge.load == near(0.039 * PICO * VDD)
    assert charge.internal == near(internal)
    assert charge.total == near(0.039 * PICO * VDD + internal)

    # the same check on a doubled, a halved and a swapped table
    swapped = (INV_RISE[0.0966, 0.0234] + INV_FALL[0.0966, 0.039]) * PICO / VDD
    for wrong in (2 * internal, internal / 2, swapped):
        assert charge.internal != near(wrong)


def test_full_cycle(kit):
    charge = run(chain(), kit, [{"A": 0}, {"A": 1}, {"A": 0}], CHAIN_WIRES, 0.0966, CHAIN_PORTS)
    energy = (INV_FALL[0.0966, 0.0234] + INV_RISE[0.0966, 0.039]
              + INV_RISE[0.0966, 0.0234] + INV_FALL[0.0966, 0.039])
    assert (charge.rising, charge.toggles) == (2, 4)
    assert charge.load == near((0.0234 + 0.039) * PICO * VDD)
    assert charge.internal == near(energy * PICO / VDD)


# ============================================================================
# Table lookup
# ============================================================================

@pytest.mark.parametrize("slew_ns, load_pf, corner", [
    (0.0100, 0.0005, (0.0186, 0.001)),
    (2.6000, 0.3100, (2.5074, 0.3)),
])
def test_clamped_past_the_grid(kit, slew_ns, load_pf, corner):
    charge = run(inverter(), kit, [{"A": 1}, {"A": 0}], {"Y": load_pf * PICO}, slew_ns)
    assert charge.internal == near(INV_RISE[corner] * PICO / VDD)
    assert charge.load == near(load_pf * PICO * VDD)


def test_interpolated_in_slew_and_load(kit):
    # a quarter of the way from 0.0966 ns to 0.174 ns, three quarters from 0.0234 pF to 0.039 pF
    energy = (0.75 * (0.25 * INV_RISE[0.0966, 0.0234] + 0.75 * INV_RISE[0.0966, 0.039])
              + 0.25 * (0.25 * INV_RISE[0.174, 0.0234] + 0.75 * INV_RISE[0.174, 0.039]))
    assert energy == pytest.approx(0.001748729375, rel=1e-9)
    charge = run(inverter(), kit, [{"A": 1}, {"A": 0}], {"Y": 0.0351 * PICO}, 0.11595)
    assert charge.internal == near(energy * PICO / VDD)


def test_interpolated_in_slew_alone(case):
    # pin A alone toggles, a quarter of the way from 0.02 ns to 0.2 ns
    low, high = PIN_A_WHEN_NOT_B["rise"]
    charge = run(nand(), case, [{"A": 0, "B": 0}, {"A": 1, "B": 0}], {"Y": 0.001 * PICO}, 0.065)
    assert charge.toggles == 0
    assert charge.internal == near((low + 0.25 * (high - low)) * PICO / VDD)


# ============================================================================
# Arc and group choice
# ============================================================================

# Both inputs fall: the output rises on A's default group, larger than B's.
# Both rise: B's fall is larger than that of A's group under when "B".
@pytest.mark.parametrize("start, end, arc, smaller, pin_a", [
    (1, 0, NAND_A["rise"],        NAND_B["rise"],        PIN_A_WHEN_NOT_B["fall"][0]),
    (0, 1, NAND_B["fall"],        NAND_A_WHEN_B["fall"], PIN_A["rise"][0]),
])
def test_larger_of_two_inputs(case, start, end, arc, smaller, pin_a):
    steps = [{"A": start, "B": start}, {"A": end, "B": end}]
    charge = run(nand(), case, steps, {"Y": 0.001 * PICO}, 0.02)
    assert charge.toggles == 1
    assert charge.internal == near((arc + pin_a) * PICO / VDD)
    assert charge.internal != near((smaller + pin_a) * PICO / VDD)


@pytest.mark.parametrize("side, energy", [
    (1, NAND_A_WHEN_B["fall"] + PIN_A["rise"][0]),
    (0, PIN_A_WHEN_NOT_B["rise"][0]),
])
def test_when_condition(case, side, energy):
    steps = [{"A": 0, "B": side}, {"A": 1, "B": side}]
    charge = run(nand(), case, steps, {"Y": 0.001 * PICO}, 0.02)
    assert charge.internal == near(energy * PICO / VDD)


# Opening with new data takes the GATE arc, though the D arc is the larger.
@pytest.mark.parametrize("start, arc, pins", [
    ({"D": 0, "G": 0}, "GATE", ("D", "GATE")),
    ({"D": 0, "G": 1}, "D",    ("D",)),
])
def test_latch_arc(kit, start, arc, pins):
    block = netlist({"D": "input", "G": "input", "Q": "output"},
                    {"u1": ("sg13g2_dlhq_1", {"D": "D", "GATE": "G", "Q": "Q"})})
    charge = run(block, kit, [start, {"D": 1, "G": 1}], {"Q": 0.0234 * PICO}, 0.0966)
    energy = LATCH_Q_FROM[arc] + sum(LATCH_PIN[pin] for pin in pins)
    assert (charge.rising, charge.toggles) == (1, 1)
    assert charge.internal == near(energy * PICO / VDD)


def test_no_group_applies(tmp_path):
    default = r"      internal_power \(\) \{\n        rise_power \(energy_2\) \{\n[^}]*0\.0008.*?\n      \}\n"
    cells = read_cells([edited(tmp_path, default, "")], ["case_nand2"])
    with pytest.raises(EnergyError, match=r"case\.lib: case_nand2 pin A: no when condition holds at A=1 B=1"):
        run(nand(), cells, [{"A": 0, "B": 1}, {"A": 1, "B": 1}], {"Y": 0.001 * PICO}, 0.02)


# ============================================================================
# Pieces that cannot be read
# ============================================================================

def test_missing_cell(case):
    with pytest.raises(EnergyError, match=r"no Liberty cell case_nand3 in .*case\.lib"):
        read_cells([CASE], ["case_nand2", "case_nand3"])
    other = netlist({"A": "input", "Y": "output"}, {"u1": ("case_inv", {"A": "A", "Y": "Y"})})
    with pytest.raises(EnergyError, match="instance u1: no Liberty cell case_inv"):
        estimate(other, case, [{"A": 0, "Y": 1}, {"A": 1, "Y": 0}], {"Y": 1e-15}, VDD, 0.02)


def test_missing_pin(case):
    block = nand({"A": "A", "B": "B", "C": "B", "Y": "Y"})
    with pytest.raises(EnergyError, match=r"case\.lib: case_nand2 has no pin C \(instance u1, net B\)"):
        run(block, case, [{"A": 0, "B": 0}, {"A": 1, "B": 1}], {"Y": 1e-15}, 0.02)


@pytest.mark.parametrize("old, new, words", [
    (r"0\.007, 0\.007\"\);",                      '0.007, 0.0x7");',
     r"garbled numbers in .*case\.lib: case_nand2 pin Y from B fall_power values"),
    (r"\"0\.0008, 0\.0012\"",                     '"0.0008"',
     r"case\.lib: case_nand2 pin A rise_power: values do not match an index of 2"),
    (r"fall_power (\(energy_2x2\) \{[^}]*0\.007)", r"fall_energy \1",
     r"case\.lib: case_nand2 pin Y from B: no fall_power"),
    (r"0\.001, 0\.01(\"\);\s*values \(\"0\.004)", r"0.01, 0.001\1",
     r"case\.lib: case_nand2 pin Y from B rise_power index_2 does not rise"),
    (r"when : \"B\";",                            'when : "B &";',
     r"case\.lib: case_nand2 pin Y from A: when 'B &'"),
], ids=["number", "row", "fall_power", "index", "when"])
def test_garbled_table(tmp_path, old, new, words):
    with pytest.raises(EnergyError, match=words):
        read_cells([edited(tmp_path, old, new)], ["case_nand2"])


def test_missing_arc(tmp_path):
    cells = read_cells([edited(tmp_path, r"related_pin : \"B\";", 'related_pin : "C";')], ["case_nand2"])
    with pytest.raises(EnergyError, match=r"case\.lib: case_nand2 pin Y from B: no internal_power"):
        run(nand(), cells, [{"A": 1, "B": 0}, {"A": 1, "B": 1}], {"Y": 1e-15}, 0.02)


def test_unknown_net(case):
    block = nand()
    found = states(block, case, [{"A": 0, "B": 0}, {"A": 1, "B": 1}])
    found[1]["ghost"] = 1
    with pytest.raises(EnergyError, match="state 1: net ghost driven by no cell or input port of case"):
        estimate(block, case, found, {"Y": 1e-15}, VDD, 0.02)


def test_net_without_capacitance(kit):
    with pytest.raises(EnergyError, match=r"net n1 \(driven by u1 pin Y\) has no wire capacitance"):
        run(chain(), kit, [{"A": 0}, {"A": 1}], {"Y": 1e-15}, 0.0966)


# ============================================================================
# Three-state outputs
# ============================================================================
# three_state.lib gives internal energies for A1 and B1 only. With A1 high
# and A2 and B1 low Y floats at its last level (high), and A2 rising then
# drives it low through an arc with no energy.
THREE_STATE_LIB = ROOT / "tests" / "cases" / "block_energy" / "three_state.lib"


def aoi():
    return netlist({"A1": "input", "A2": "input", "B1": "input", "Y": "output"},
                   {"u1": ("case_aoi", {"A1": "A1", "A2": "A2", "B1": "B1", "Y": "Y"})})


def test_enable_without_energy_is_counted_unpriced():
    cells = read_cells([THREE_STATE_LIB], ["case_aoi"])
    steps = [{"A1": 0, "A2": 0, "B1": 0}, {"A1": 1}, {"A2": 1}]
    charge = run(aoi(), cells, steps, {"Y": 1e-15}, 0.02)
    assert (charge.toggles, charge.unpriced, charge.rising) == (1, 1, 0)
    assert charge.internal == 0.0


def test_priced_arc_is_taken_beside_an_unpriced_one():
    cells = read_cells([THREE_STATE_LIB], ["case_aoi"])
    steps = [{"A1": 0, "A2": 0, "B1": 0}, {"A1": 1, "A2": 1}]
    charge = run(aoi(), cells, steps, {"Y": 1e-15}, 0.02)
    assert (charge.toggles, charge.unpriced) == (1, 0)
    assert charge.internal == near(0.002 * PICO / VDD)


def test_missing_energy_of_a_driven_output_fails(tmp_path):
    path = tmp_path / "driven.lib"
    path.write_text(THREE_STATE_LIB.read_text().replace('      three_state : "A1&!A2&!B1";\n', ""))
    cells = read_cells([path], ["case_aoi"])
    steps = [{"A1": 1, "A2": 0, "B1": 0}, {"A2": 1}]
    with pytest.raises(EnergyError, match="from A2: no internal_power"):
        run(aoi(), cells, steps, {"Y": 1e-15}, 0.02)
