# ============================================================================
# test_three_state.py   enable arc of tiskew_a21oilc_1 against ngspice
# ============================================================================
# signoff's arcs check starts an enable from its own hold of the undriven
# output, so the A1-A2 stack node starts lower there than in the settled
# state that the characteriser takes. This test holds the A2 enable table at
# the point that signoff samples to a plain ngspice run from the settled
# state, and shows that a short hold makes the edge faster.

from pathlib import Path

import pytest

from char import spice
from char.figures import parse_figures
from char.liberty import read_liberty, timing_table

ROOT      = Path(__file__).resolve().parents[1]
CELL      = "tiskew_a21oilc_1"
NETLIST   = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY   = ROOT / "lib" / "tiskew_ss.lib"
SS        = spice.Corner("ss", "ss", 1.08, 125)

SLEW_NS   = 1.263
LOAD_PF   = 0.001
START_NS  = 20.0
SHORT_NS  = 1.0

# The arcs check's bound: 5% or 2 ps, whichever is larger
AGREE_SHARE = 0.05
AGREE_NS    = 0.002

DECK = """\
Tiskew A2 enable of {cell}
{header}
.option method=gear
vdd vdd 0 {vdd}
va1 a1 0 {vdd}
vb1 b1 0 0
va2 a2 0 pwl(0 0 {start:.6g} 0 {edge_end:.6g} {vdd})
* Y held at VDD through 10 mS until the input starts to move
bhold y 0 i=v(gate_on) * 0.01 * (v(y) - {vdd})
vgate gate_on 0 pwl({gate})
xdut y a1 a2 b1 vdd 0 {cell}
cload y 0 {load:.6g}
.control
set num_threads=1
tran 5p {stop:.6g}
let half = {vdd} / 2
meas tran input_half when v(a2)=$&half rise=1
meas tran output_half when v(y)=$&half fall=1
let delay_ps = (output_half - input_half) * 1e12
print delay_ps
.endc
.end
"""


def deck(hold_ns):
    """The enable from the settled hold (hold_ns None), or from the undriven state held for hold_ns."""
    ramp = SLEW_NS * 1e-9 / 0.6
    start = START_NS * 1e-9
    cut = start - 1e-12
    if hold_ns is None:
        gate = f"0 1 {cut:.6g} 1 {start:.6g} 0"
    else:
        held = start - hold_ns * 1e-9
        gate = f"0 0 {held:.6g} 0 {held + 1e-12:.6g} 1 {cut:.6g} 1 {start:.6g} 0"
    header = spice.header(SS, [NETLIST])
    return DECK.format(cell=CELL, header=header.rstrip("\n"), vdd=SS.vdd, start=start,
                       edge_end=start + ramp, gate=gate, load=LOAD_PF * 1e-12, stop=start + 3 * ramp)


@pytest.fixture(scope="module")
def delays(tmp_path_factory):
    assert NETLIST.is_file(), f"no {NETLIST}: `make extract` writes it"
    work = tmp_path_factory.mktemp("three_state")
    found = {}
    for name, hold in (("settled", None), ("short", SHORT_NS)):
        output = spice.run(deck(hold), work / name, "enable")
        found[name] = parse_figures(output, ["delay_ps"])["delay_ps"] * 1e-3
    return found


def test_enable_table_from_the_settled_state(delays):
    table = timing_table(read_liberty(LIBERTY, cells=[CELL]), CELL, "Y", "A2", "cell_fall",
                         timing="three_state_enable").at(SLEW_NS, LOAD_PF)
    allowed = max(AGREE_SHARE * delays["settled"], AGREE_NS)
    assert abs(table - delays["settled"]) <= allowed, \
        f"table {table * 1e3:.1f} ps, ngspice {delays['settled'] * 1e3:.1f} ps"


def test_short_hold_is_faster(delays):
    assert delays["short"] < delays["settled"]


# ---------------------------------------------------------------- disable
# signoff's arcs check leaves three_state_disable out, so the A2 disable at
# the reference point is held to a run of its own. Y is held 10% of VDD above
# VSS through 10 mS while the stack drives it low, and the delay runs from
# A2's 50% point until the driver's current (the hold's and the load's) is
# down to 10% of its value before the edge.
TT         = spice.TT
REF_SLEW   = 0.0966
REF_LOAD   = 0.0234
TT_LIBERTY = ROOT / "lib" / "tiskew_tt.lib"

DISABLE = """\
Tiskew A2 disable of {cell}
{header}
.option method=gear
vdd vdd 0 {vdd}
va1 a1 0 {vdd}
vb1 b1 0 0
va2 a2 0 pwl(0 {vdd} {start:.6g} {vdd} {edge_end:.6g} 0)
vheld held 0 {held:.6g}
rhold y held 100
vld y ld 0
cload ld 0 {load:.6g}
xdut y a1 a2 b1 vdd 0 {cell}
.control
set num_threads=1
tran 0.1p {stop:.6g}
let drive = abs(i(vheld) + i(vld))
meas tran on find drive at={before:.6g}
let off = 0.1 * on
let half = {vdd} / 2
meas tran input_half when v(a2)=$&half fall=1
meas tran released when drive=$&off fall=1
let delay_ps = (released - input_half) * 1e12
print delay_ps
.endc
.end
"""


def test_disable_table_against_ngspice(tmp_path):
    assert NETLIST.is_file(), f"no {NETLIST}: `make extract` writes it"
    ramp = REF_SLEW * 1e-9 / 0.6
    start = 1e-9
    text = DISABLE.format(cell=CELL, header=spice.header(TT, [NETLIST]).rstrip("\n"), vdd=TT.vdd,
                          start=start, edge_end=start + ramp, held=0.1 * TT.vdd, load=REF_LOAD * 1e-12,
                          stop=start + ramp + 0.5e-9, before=start - 10e-12)
    measured = parse_figures(spice.run(text, tmp_path, "disable"), ["delay_ps"])["delay_ps"] * 1e-3
    table = timing_table(read_liberty(TT_LIBERTY, cells=[CELL]), CELL, "Y", "A2", "cell_rise",
                         timing="three_state_disable").at(REF_SLEW, REF_LOAD)
    allowed = max(AGREE_SHARE * measured, AGREE_NS)
    assert abs(table - measured) <= allowed, f"table {table * 1e3:.2f} ps, ngspice {measured * 1e3:.2f} ps"
