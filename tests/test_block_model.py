# ============================================================================
# test_block_model.py   zero-delay model of the pipeline netlist
# ============================================================================

import os
from pathlib import Path

import pytest

from block import model, study
from block.checks import Instance, Netlist, Port
from block.model import Model, ModelError
from char.liberty import library_of

ROOT     = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB  = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
TISKEW   = ROOT / "lib" / "tiskew_tt.lib"

KIT_MASTERS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1")


@pytest.fixture(scope="module")
def kit():
    return model.behaviours([KIT_LIB], KIT_MASTERS)


def netlist(ports, instances):
    return Netlist("test", "case",
                   {name: Port(direction, name) for name, direction in ports.items()},
                   {name: Instance(name, master, pins) for name, (master, pins) in instances.items()})


# ============================================================================
# Behaviour from the Liberty
# ============================================================================

def test_latches_from_the_kit(kit):
    low = kit["sg13g2_dllrq_1"].latch
    assert low.enable.value({"GATE_N": 0}) == 1 and low.enable.value({"GATE_N": 1}) == 0
    assert low.clear.value({"RESET_B": 0}) == 1
    high = kit["sg13g2_dlhq_1"].latch
    assert high.enable.value({"GATE": 1}) == 1 and high.clear is None
    assert kit["sg13g2_nand2_1"].latch is None


LIBRARY = """library (case) {
  cell (%s) {
    pin (A) { direction : "input"; }
    pin (Y) { direction : "output"; %s }
  }
}
"""


@pytest.mark.parametrize("body, words", [
    ('function : "!(A&";', "garbled function"),
    ('', "output Y has no function"),
])
def test_unreadable_function(tmp_path, body, words):
    path = tmp_path / "case.lib"
    path.write_text(LIBRARY % ("case_inv", body))
    with pytest.raises(ModelError, match=words):
        model.behaviours([path], ["case_inv"])


def test_master_in_no_library(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(LIBRARY % ("case_inv", 'function : "!A";'))
    with pytest.raises(ModelError, match="no Liberty cell for case_buf"):
        model.behaviours([path], ["case_inv", "case_buf"])


def test_first_library_wins(tmp_path):
    first, second = tmp_path / "first.lib", tmp_path / "second.lib"
    first.write_text(LIBRARY % ("case_gate", 'function : "!A";'))
    second.write_text(LIBRARY % ("case_gate", 'function : "A";'))
    for order, level in (([first, second], 0), ([second, first], 1)):
        cells = model.behaviours(order, ["case_gate"])
        assert cells["case_gate"].outputs["Y"].value({"A": 1}) == level


def test_garbled_liberty(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text("library (case) { cell (x) { pin (A) { direction : ")
    with pytest.raises(ModelError):
        model.behaviours([path], ["x"])


# ============================================================================
# Settling
# ============================================================================

def test_inverter_pair(kit):
    pair = netlist({"A": "input", "Y": "output"},
                   {"u1": ("sg13g2_inv_1", {"A": "A", "Y": "n"}),
                    "u2": ("sg13g2_inv_1", {"A": "n", "Y": "Y"})})
    states = Model(pair, kit).run([{"A": 0}, {"A": 1}])
    assert [(state["n"], state["Y"]) for state in states] == [(1, 0), (0, 1)]
    assert model.toggles(*states) == {"A": 1, "n": 0, "Y": 1}


def test_latch_follows_and_holds(kit):
    latch = netlist({"D": "input", "G": "input", "Q": "output"},
                    {"u1": ("sg13g2_dlhq_1", {"D": "D", "GATE": "G", "Q": "Q"})})
    steps = [{"D": 1, "G": 1}, {"G": 0}, {"D": 0}, {"G": 1}, {"D": 1}]
    assert [state["Q"] for state in Model(latch, kit).run(steps)] == [1, 1, 1, 0, 1]


def test_latch_clear_wins(kit):
    latch = netlist({"D": "input", "G": "input", "R": "input", "Q": "output"},
                    {"u1": ("sg13g2_dllrq_1", {"D": "D", "GATE_N": "G", "RESET_B": "R", "Q": "Q"})})
    steps = [{"D": 1, "G": 0, "R": 1}, {"R": 0}, {"R": 1, "G": 1}, {"G": 0}]
    assert [state["Q"] for state in Model(latch, kit).run(steps)] == [1, 0, 0, 1]


def test_ring_does_not_settle(kit):
    ring = netlist({"A": "input"},
                   {"u1": ("sg13g2_nand2_1", {"A": "A", "B": "n3", "Y": "n1"}),
                    "u2": ("sg13g2_inv_1", {"A": "n1", "Y": "n2"}),
                    "u3": ("sg13g2_inv_1", {"A": "n2", "Y": "n3"})})
    ring_model = Model(ring, kit)
    ring_model.settle({"A": 0})
    with pytest.raises(ModelError, match="does not settle"):
        ring_model.settle({"A": 1})


@pytest.mark.parametrize("ports, words", [
    ({"B": 1}, "B are not input ports"),
    ({"A": 2}, "not 0 or 1"),
])
def test_bad_port_levels(kit, ports, words):
    single = netlist({"A": "input"}, {"u1": ("sg13g2_inv_1", {"A": "A", "Y": "n"})})
    with pytest.raises(ModelError, match=words):
        Model(single, kit).settle(ports)


@pytest.mark.parametrize("instances, words", [
    ({"u1": ("sg13g2_nand2_1", {"A": "A", "Y": "n"})}, "input B is on no net"),
    ({"u1": ("sg13g2_xor2_1", {"A": "A", "B": "A", "X": "n"})}, "no behaviour for sg13g2_xor2_1"),
    ({"u1": ("sg13g2_inv_1", {"A": "A", "Y": "n"}), "u2": ("sg13g2_inv_1", {"A": "A", "Y": "n"})},
     "net n has more than one driver"),
])
def test_netlists_refused(kit, instances, words):
    with pytest.raises(ModelError, match=words):
        Model(netlist({"A": "input"}, instances), kit)


# ============================================================================
# Pipeline
# ============================================================================

# In evaluation each opening NAND gives !q, so stage 2 gives q(l) | q(l+1).
# Stage 3 is the NOR of two stage 2 nets, or in lane 0 the AND-NOR
# !((n2(0) & n2(1)) | n2(2)). Stage 4 is the NAND of two stage 3 nets, and
# the two inverters pass it on. Block 2 does the same to latch B's outputs.
def logic_block(q):
    lanes = len(q)
    n2 = [q[lane] | q[(lane + 1) % lanes] for lane in range(lanes)]
    n3 = [1 - ((n2[0] & n2[1]) | n2[2]) if lane == 0 else 1 - (n2[lane] | n2[(lane + 1) % lanes])
          for lane in range(lanes)]
    return [1 - (n3[lane] & n3[(lane + 1) % lanes]) for lane in range(lanes)]


@pytest.fixture(scope="module", params=["tiskew", "kit"])
def pipeline_run(request):
    netlist, cells = study.reference(study.BLOCKS[request.param]["netlist"])
    schedule = study.Schedule.build(1.6e-9, study.Bench.read())
    return schedule, study.expected(netlist, cells, schedule)


def test_pipeline_by_hand(pipeline_run):
    schedule, states = pipeline_run
    warm = schedule.bench.warmup
    for name, _, net, index in schedule.samples():
        cycle = int(name.rsplit("_c", 1)[1]) + warm
        vector = schedule.vectors[cycle - 1]
        lane = int(name.split("_")[1])
        if name.startswith("qa_"):
            want = vector[lane]
        elif name.startswith("qb_"):
            want = logic_block(vector)[lane]
        else:
            want = logic_block(logic_block(vector))[lane]
        assert states[index - 1][net] == want, name


def test_pipeline_precharges_while_its_clock_is_low(pipeline_run):
    schedule, states = pipeline_run
    falls = [number for number, event in enumerate(schedule.events) if event.ports.get("CLK") == 0][1:]
    for index in falls:
        for lane in range(study.LANES):
            assert states[index][f"b1_l{lane}_n1"] == 1
            assert states[index][f"b1_l{lane}_n6"] == 0


THREE_STATE = """library (case) {
  cell (case_aoi) {
    pin (A1) { direction : "input"; }
    pin (A2) { direction : "input"; }
    pin (B1) { direction : "input"; }
    pin (Y) { direction : "output"; function : "!((A1&A2)|B1)"; three_state : "A1&!A2&!B1"; }
  }
}
"""


def test_undriven_output_keeps_its_level(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(THREE_STATE)
    cells = model.behaviours([path], ["case_aoi"])
    gate = netlist({"A1": "input", "A2": "input", "B1": "input"},
                   {"u1": ("case_aoi", {"A1": "A1", "A2": "A2", "B1": "B1", "Y": "Y"})})
    steps = [{"A1": 0, "A2": 0, "B1": 0}, {"A1": 1}, {"B1": 1}, {"B1": 0}, {"A1": 0}]
    # high, held high, driven low, held low, driven high
    assert [state["Y"] for state in Model(gate, cells).run(steps)] == [1, 1, 0, 0, 1]
